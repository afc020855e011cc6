"""gm_main layout: both halves' wings interleaved common-centroid, written to build/gds/gm_main.gds."""

import os
import sys

import gdstk

# kit layers (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PSD, NWELL = (14, 0), (31, 0)
TEXT3 = (30, 25)

GRID = 0.005
CNT, CNT_SP, CNT_ENC = 0.16, 0.18, 0.07   # Cnt.a, Cnt.b, Cnt.c
CNT_GATE = 0.11                           # Cnt.f
SD = CNT_ENC + CNT + CNT_GATE             # diffusion from the island's edge to its gate
ACT_SP = 0.21                             # Act.b
STRAP = 0.21                              # Metal1 over a contact column, wide enough for Via1 (V1.c)
VIA = 0.19                                # Via1 and Via2
BUS, BUS_PITCH = 0.28, 0.56               # Metal2 buses (M2.a, M2.b)
TRUNK, TRUNK_PITCH = 0.30, 0.62           # Metal3 trunks
GATE_PAD = 0.30                           # poly and Metal1 over a gate contact (Cnt.d, M1.d)
GATE_CNT_Y = 0.40                         # gate contact centre above the island, clear of the straps (M1.b)

PORTS = ["inp", "inn", "outp", "outn", "vctr", "vbp", "vcmfb", "vdd", "vss"]


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Cell:
    """The top cell, with Metal2 bus pieces and Metal3 trunks gathered by net."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.buses = {}  # net -> list of (y, x_min, x_max)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, a):
        x, y = snap(x), snap(y)
        self.rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def via1(self, x, y, net):
        self.square(VIA1, x, y, VIA)
        self.buses.setdefault(net, []).append((y, x, x))

    def contacts(self, x, y0, y1):
        """A column of contacts centred on x between y0 and y1 (the enclosing layer's edges)."""
        n = max(1, int((y1 - y0 - 2 * CNT_ENC + CNT_SP) / (CNT + CNT_SP) + 1e-6))
        span = n * CNT + (n - 1) * CNT_SP
        yc = snap((y0 + y1) / 2 - span / 2 + CNT / 2)
        for i in range(n):
            self.square(CONT, x, yc + i * (CNT + CNT_SP), CNT)


def finger_row(top, fingers, x0, y0, kind):
    """One row of fingers, each its own island, bottoms at y0.

    fingers: (w, l, gate, left, right) in um and nets. Source and drain buses go below the row,
    gate buses above it, each net on its own track, joined by Via1 to the finger's Metal1.
    """
    sd_nets = []
    g_nets = []
    for _, _, g, a, b in fingers:
        for n in (a, b):
            if n not in sd_nets:
                sd_nets.append(n)
        if g not in g_nets:
            g_nets.append(g)
    bus_y = {n: y0 - 0.6 - i * BUS_PITCH for i, n in enumerate(sd_nets)}
    wmax = max(f[0] for f in fingers)
    gate_y = {n: y0 + wmax + GATE_CNT_Y + 0.45 + i * BUS_PITCH for i, n in enumerate(g_nets)}
    x = x0
    for w, l, g, a, b in fingers:
        xg = x + SD + l / 2
        top.rect(ACTIV, x, y0, x + 2 * SD + l, y0 + w)
        # gate: poly across the island, a contact pad above it, Metal1 up to its bus
        yc = y0 + w + GATE_CNT_Y
        top.rect(GATPOLY, xg - l / 2, y0 - 0.18, xg + l / 2, yc)  # Gat.c end cap below
        top.square(GATPOLY, xg, yc, GATE_PAD)
        top.square(CONT, xg, yc, CNT)
        top.rect(METAL1, xg - GATE_PAD / 2, yc - GATE_PAD / 2, xg + GATE_PAD / 2, gate_y[g] + 0.15)
        top.via1(xg, gate_y[g], g)
        # source and drain: contact columns under a Metal1 strap down to the net's bus
        for xs, n in ((x + CNT_ENC + CNT / 2, a), (x + 2 * SD + l - CNT_ENC - CNT / 2, b)):
            top.contacts(xs, y0, y0 + w)
            top.rect(METAL1, xs - STRAP / 2, bus_y[n] - 0.15, xs + STRAP / 2, y0 + w - 0.02)
            top.via1(xs, bus_y[n], n)
        x += 2 * SD + l + ACT_SP
    if kind == "p":
        top.rect(PSD, x0 - 0.31, y0 - 0.31, x - ACT_SP + 0.31, y0 + wmax + GATE_CNT_Y + 0.31)


def tap_strip(top, x0, x1, y, net, kind):
    """A substrate (p) or NWell (n) tap strip along a row, its Metal1 joined to a Metal2 bus."""
    h = CNT + 2 * CNT_ENC
    top.rect(ACTIV, x0, y - h / 2, x1, y + h / 2)
    if kind == "p":
        top.rect(PSD, x0 - 0.1, y - h / 2 - 0.1, x1 + 0.1, y + h / 2 + 0.1)
    top.rect(METAL1, x0, y - h / 2, x1, y + h / 2)
    n = int((x1 - x0 - 2 * CNT_ENC + CNT_SP) / (CNT + CNT_SP))
    span = n * CNT + (n - 1) * CNT_SP
    xc = snap((x0 + x1) / 2 - span / 2 + CNT / 2)
    for i in range(n):
        top.square(CONT, xc + i * (CNT + CNT_SP), y, CNT)
        if i % 3 == 1:
            top.via1(xc + i * (CNT + CNT_SP), y, net)


def half_rows():
    """Rows of fingers, bottom to top. A is the half on inp (drives outn), B the half on inn.

    Each main device is two fingers a half in ABBA order about the row's centre; the replicas
    (rp on inp, rn on inn, half size) take one finger each, inside the end dummies; the V_ctr
    fingers sit in the middle of their row. Left-wing rows (M1 and M3, M2) are the outer rows and right-wing
    rows (M7 and M9, M8) the inner ones, so that both wings are centred on the same point.
    """
    gate_in = {"A": "inp", "B": "inn", "rp": "inp", "rn": "inn"}
    gate_inx = {"A": "inn", "B": "inp", "rp": "inn", "rn": "inp"}
    out = {"A": "outn", "B": "outp", "rp": "ff", "rn": "ff"}
    widths = {  # (finger width, L): main halves in two fingers, replicas (half size) in one
        "m1": (0.6, 0.5), "m3": (7.5, 0.5), "m2": (5.5, 0.13),
        "m7": (4.25, 0.13), "m9": (4.25, 0.13), "m8": (2.65, 0.13),
    }

    def f(dev, h, flip):
        w, l = widths[dev]
        g = {"m1": gate_in, "m2": gate_in, "m7": gate_in, "m8": gate_in, "m9": gate_inx}.get(dev)
        gate = "vctr" if dev == "m3" else g[h]
        s, d = {
            "m1": ("vss", "n1" + h), "m3": ("vss", "n1" + h), "m2": ("n1" + h, out[h]),
            "m7": ("vss", "n2" + h), "m9": ("vss", "n2" + h), "m8": ("n2" + h, out[h]),
        }[dev]
        return (w, l, gate, d, s) if flip else (w, l, gate, s, d)

    def row(seq):
        """seq: (device, half) left to right; the right half of the row is mirrored."""
        n = len(seq)
        fs = [f(d, h, i >= n / 2) for i, (d, h) in enumerate(seq)]
        dummy = lambda x: (x[0], x[1], "vss", "vss", "vss")
        return [dummy(fs[0])] + fs + [dummy(fs[-1])]

    abba = lambda d: [(d, "A"), (d, "B"), (d, "B"), (d, "A")]
    r13 = row([("m3", "rp"), ("m1", "rp"), ("m1", "A"), ("m1", "B")] + abba("m3")
              + [("m1", "B"), ("m1", "A"), ("m1", "rn"), ("m3", "rn")])
    r79 = row([("m9", "rp"), ("m7", "rp"), ("m7", "A"), ("m7", "B")] + abba("m9")
              + [("m7", "B"), ("m7", "A"), ("m7", "rn"), ("m9", "rn")])
    r8 = row([("m8", "rp")] + abba("m8") + [("m8", "rn")])
    r2 = row([("m2", "rp")] + abba("m2") + [("m2", "rn")])
    return [r13, r79, r8, r2]


def load_rows():
    """PMOS rows: mop and mon ABBA about the diode md (L 0.25 um); mcp and mcn ABBA about the
    fixed part mdo (L 0.5 um). Dummies on vdd."""
    def row(fs):
        dummy = lambda x: (x[0], x[1], "vdd", "vdd", "vdd")
        return [dummy(fs[0])] + fs + [dummy(fs[-1])]
    mop = lambda flip: (5.85, 0.25, "ff", *(("outp", "vdd") if flip else ("vdd", "outp")))
    mon = lambda flip: (5.85, 0.25, "ff", *(("outn", "vdd") if flip else ("vdd", "outn")))
    mcp = lambda flip: (4.0, 0.5, "vcmfb", *(("outp", "vdd") if flip else ("vdd", "outp")))
    mcn = lambda flip: (4.0, 0.5, "vcmfb", *(("outn", "vdd") if flip else ("vdd", "outn")))
    r25 = row([mop(0), mon(0), (10.0, 0.25, "ff", "vdd", "ff"), mon(1), mop(1)])
    r50 = row([mcp(0), mcn(0), (14.0, 0.5, "vbp", "vdd", "ff"), mcn(1), mcp(1)])
    return [r25, r50]


def n_sd(fs):
    """Source and drain buses under a row."""
    return len({n for f in fs for n in f[3:5]})


def row_top(fs):
    """Height of a row from its islands' bottom to the top of its gate buses."""
    return max(f[0] for f in fs) + GATE_CNT_Y + 0.45 + len({f[2] for f in fs}) * BUS_PITCH


def row_width(fs):
    return sum(2 * SD + f[1] for f in fs) + ACT_SP * (len(fs) - 1)


def stack(top, rows, y, width, gaps, net, tap):
    """Rows stacked up from y, each gap above the last, each row over a tap strip (p: substrate
    under NMOS, n: NWell under PMOS), one more strip on top; returns the top."""
    for fs, gap in zip(rows, gaps):
        y += gap
        y_row = y + 1.1 + n_sd(fs) * BUS_PITCH
        tap_strip(top, 0.0, width, y + 0.35, net, tap)
        finger_row(top, fs, (width - row_width(fs)) / 2, y_row, "n" if tap == "p" else "p")
        y = y_row + row_top(fs) + 0.3
    tap_strip(top, 0.0, width, y + 0.35, net, tap)
    return y + 0.7


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = Cell("gm_main")
    nrows = half_rows()
    prows = load_rows()
    width = max(row_width(r) for r in nrows + prows)
    # NMOS rows; one extra gap evens the wings' row centres
    # (left wing: rows 0 and 3, right wing: rows 1 and 2)
    centres = []
    y = 0.0
    for fs in nrows:
        y_row = y + 1.1 + n_sd(fs) * BUS_PITCH
        centres.append(y_row + max(f[0] for f in fs) / 2)
        y = y_row + row_top(fs) + 0.3
    delta = centres[1] + centres[2] - centres[0] - centres[3]
    gaps = [0.0, max(0.0, -delta), 0.0, max(0.0, delta)]
    y = stack(top, nrows, 0.0, width, gaps, "vss", "p")
    # PMOS rows in one NWell, each above an NWell tap strip
    y_nw = y + 1.0
    y = stack(top, prows, y_nw + 0.3, width, [0.0] * len(prows), "vdd", "n")
    top.rect(NWELL, -0.5, y_nw, width + 0.5, y + 0.3)
    # Metal2 buses out to a Metal3 trunk a net, left of the rows
    nets = sorted(top.buses, key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
    for k, net in enumerate(nets):
        xt = -1.2 - k * TRUNK_PITCH
        rows = {}
        for yb, xa, xb in top.buses[net]:
            lo, hi = rows.get(round(yb, 4), (xa, xb))
            rows[round(yb, 4)] = (min(lo, xa), max(hi, xb))
        for yb, (xa, xb) in rows.items():
            top.rect(METAL2, xt - 0.2, yb - BUS / 2, xb + 0.2, yb + BUS / 2)
            top.square(VIA2, xt, yb, VIA)
        ys = sorted(rows)
        top.rect(METAL3, xt - TRUNK / 2, min(ys[0] - 0.2, ys[-1] - 0.4), xt + TRUNK / 2, ys[-1] + 0.2)  # M3.d
        if net in PORTS:
            top.cell.add(gdstk.Label(net, (xt, (ys[0] + ys[-1]) / 2), layer=TEXT3[0], texttype=TEXT3[1]))
    lib.add(top.cell)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_main.gds"
    build(out)
    print(f"wrote {out}")
