"""HACIF filter model: coupled gyrator-C resonators, cell cubics and noise

Every node is differential: v is vp - vn and a node current is (ip - in) / 2. The filter's nodes
are the source side of the AC coupling (s), gm_in's input (g), and the resonators' a1, b1, a2
(the output) and b2. At each frequency the node equations are

    s:   (Gs + Ycc) vs_node - Ycc vg                                   = Gs vsource
    g:   (Ycc + Yb + y11_in) vg - Ycc vs_node                          = 0
    a1:  Ya1 va1 + y21_in vg + y21_A1 vb1 - y21_21 va2                 = 0
    b1:  Yb1 vb1 - y21_B1 va1                                          = 0
    a2:  Ya2 va2 + y21_12 va1 + y21_A2 vb2                             = 0
    b2:  Yb2 vb2 - y21_B2 va2                                          = 0

where y21 is each cell's transadmittance (gm with its phase) and the minus signs are the
crossed inputs of gB and g21. Each node's self-admittance Y is the sum of what loads it: the
cells' output and input admittances (output conductance, drain and gate capacitance), negres at
the trim code, the CMFB sense, the node capacitors, the wire and, at a2, the output load. The
reverse terms y12 are kept as well. With C the imaginary part of Y over omega and G its real
part, each resonator is the textbook gyrator-C tank: f0 = gm / (2 pi C), Q = gm / G, and
g12 = g21 = J couples them with kQ = J / G. Nothing here is typed in: every admittance comes
from the block benches (model/blocks.py) at the filter's own operating point, and the
topology and signs from the netlist (model/netlist.py).

Linearity: each cell's differential output current is fitted by a cubic i = c1 v + c2 v^2 +
c3 v^3 over its input's two-tone peak (|X1| + |X2|) and no wider, since a wider fit turns the
fifth-order term into a false cubic near the G''m null. For tones X1 at f1 and X2 at f2 at its
input, the cell's third-order currents are (3/4) c3 X1^2 conj(X2) at 2 f1 - f2 and
(3/4) c3 X2^2 conj(X1) at 2 f2 - f1; each is injected at the cell's own output node and all
are summed as phasors through the network at that frequency.

Common-mode beat: the square terms of each pseudo-differential cell leave a common-mode current
q2 v^2 at its output, from the differential voltage at its input and at its output, at the tone
spacing (2 MHz) and at twice each tone. A second set of node equations, for the common mode of
every node and every CMFB control net, turns these currents into common-mode voltages Vc. A
cell whose y21 (or y22) moves by k per volt of common mode at its input, output or control net
then adds (k/2) (X1 conj(Vc(f2 - f1)) + Vc(2 f1) conj(X2)) at 2 f1 - f2, and the mirror image at
2 f2 - f1, where X is the differential voltage at its input (or output). These products depend
on the tone spacing, which is why the two sidebands differ.

Noise: each block's differential output noise current (from .noise with its input held) is
referred to the output through the network and summed in power with the source's own
thermal noise, then divided by the gain to refer it to the source.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """The model cannot give a figure from what it was given."""


class SpanError(ModelError):
    """A fit reaches past the DC curve it is fitted to."""


def fit_cubic(voltage, current, span):
    """Cubic fit c0..c3 of current against voltage over |voltage| <= span."""
    if not span > 0 or not math.isfinite(span):
        raise ModelError(f"the fit span {span!r} is not a positive number")
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"the DC curve has fewer than 8 points within +-{span * 1e3:.2f} mV")
    if np.max(np.abs(voltage)) < span * (1 - 1e-6):
        raise SpanError(f"the DC curve stops short of +-{span * 1e3:.2f} mV")
    coefficients = np.polyfit(voltage[inside], current[inside], 3)
    return coefficients[::-1]


def third_order(c3, x1, x2):
    """A cubic's currents at 2 f1 - f2 and 2 f2 - f1 for tone phasors x1, x2 at its input."""
    return 0.75 * c3 * x1 * x1 * np.conj(x2), 0.75 * c3 * x2 * x2 * np.conj(x1)


class Equations:
    """Node equations on a frequency grid: one admittance matrix a frequency, solved for node voltages."""

    what = "node equations"

    def __init__(self, frequency, nodes):
        self.frequency = np.asarray(frequency, dtype=float)
        self.nodes = list(nodes)
        self.index = {name: position for position, name in enumerate(self.nodes)}
        self.matrix = np.zeros((len(self.frequency), len(self.nodes), len(self.nodes)), dtype=complex)

    def at(self, frequency):
        """Index of a frequency on the grid, which must hold it."""
        position = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[position] - frequency) > 1e-6 * frequency:
            raise ModelError(f"the {self.what} have no point at {frequency / 1e6:g} MHz")
        return position

    def solve(self, position, currents):
        """Node voltages at one grid point for injected node currents {node: current}."""
        vector = np.zeros(len(self.nodes), dtype=complex)
        for node, value in currents.items():
            vector[self.index[node]] += value
        try:
            return np.linalg.solve(self.matrix[position], vector)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the {self.what} are singular at {self.frequency[position] / 1e6:g} MHz") from error


class Network(Equations):
    """The linear network of differential nodes, one admittance matrix a frequency.

    nodes: names in order; source: the node that the signal source feeds through its own
    conductance; output: the node read.
    """

    def __init__(self, frequency, nodes, source, output, source_conductance):
        super().__init__(frequency, nodes)
        self.source, self.output = source, output
        self.source_conductance = source_conductance
        self.matrix[:, self.index[source], self.index[source]] += source_conductance
        self.cells = []
        self.noise = []
        self.common = None

    def two_port(self, node_in, sign_in, node_out, sign_out, y11, y12, y21, y22):
        """A cell from node_in to node_out; a sign of -1 is a crossed pair of wires."""
        i, o = self.index[node_in], self.index[node_out]
        self.matrix[:, i, i] += y11
        self.matrix[:, i, o] += sign_in * sign_out * np.asarray(y12)
        self.matrix[:, o, i] += sign_out * sign_in * np.asarray(y21)
        self.matrix[:, o, o] += y22

    def one_port(self, node, admittance):
        self.matrix[:, self.index[node], self.index[node]] += admittance

    def side(self, terminals, admittance):
        """A device with one terminal (or two) on single sides of nodes: (node, +1 for p / -1 for n)."""
        y = np.asarray(admittance) / 4
        for node, _ in terminals:
            self.matrix[:, self.index[node], self.index[node]] += y
        if len(terminals) == 2:
            (first, sign_a), (second, sign_b) = terminals
            a, b = self.index[first], self.index[second]
            self.matrix[:, a, b] -= sign_a * sign_b * y
            self.matrix[:, b, a] -= sign_a * sign_b * y

    def nonlinear(self, name, node_in, sign_in, node_out, sign_out, curve, beat=None):
        """A cell's DC curve (differential input voltage, differential output current) for its products.

        beat, where the common mode is modelled: dict(carriers={key: (node, sign)} of its
        differential ports, squares=[(carrier, (voltage, common-mode output current), q2 at twice
        the tones)],
        mixes=[(carrier, k, common-mode node)], cm_out=the common-mode node of its output).
        """
        self.cells.append(dict(name=name, node_in=node_in, sign_in=sign_in, node_out=node_out,
                               sign_out=sign_out, curve=curve, beat=beat))

    def common_mode(self, frequency, nodes):
        """Start the common-mode equations on their own grid and nodes."""
        self.common = CommonMode(frequency, nodes)
        return self.common

    def noise_current(self, name, injection, frequency, density):
        """A noise current of power density `density` (A^2/Hz at `frequency`), injected as
        `injection`: {node: weight} of the differential node currents."""
        self.noise.append(dict(name=name, injection=injection, frequency=np.asarray(frequency), density=np.asarray(density)))

    def transfer(self, position):
        """Node voltages for 1 V of source at one grid point."""
        return self.solve(position, {self.source: self.source_conductance})

    def response(self):
        """Output over source at every grid point."""
        return np.array([self.transfer(k)[self.index[self.output]] for k in range(len(self.frequency))])

    def im3(self, amplitude, f1, f2, shares=False, only=None):
        """IM3 in dBc of the worse sideband against its neighbouring tone, tones of `amplitude` peak at the source.

        With shares, also each cell's own product at the output in dBc (lower sideband); with
        only, the products of the named cells alone.
        """
        k1, k2 = self.at(f1), self.at(f2)
        k_low, k_high = self.at(2 * f1 - f2), self.at(2 * f2 - f1)
        node1, node2 = self.transfer(k1) * amplitude, self.transfer(k2) * amplitude
        low, high = {}, {}
        cells = [cell for cell in self.cells if only is None or cell["name"] in only]
        if not cells:
            raise ModelError("no cell gives products")
        inputs = {}
        for cell in self.cells:
            x1 = cell["sign_in"] * node1[self.index[cell["node_in"]]]
            x2 = cell["sign_in"] * node2[self.index[cell["node_in"]]]
            inputs[cell["name"]] = (x1, x2)
        beat = self.beat(node1, node2, f1, f2) if self.common is not None else None
        for cell in cells:
            x1, x2 = inputs[cell["name"]]
            c = fit_cubic(*cell["curve"], abs(x1) + abs(x2))
            lower, upper = third_order(c[3], x1, x2)
            if beat is not None and cell["beat"] is not None:
                extra_low, extra_high = beat[cell["name"]]
                lower, upper = lower + extra_low, upper + extra_high
            # a current into the cell's output port leaves the node
            low[cell["name"]] = {cell["node_out"]: -cell["sign_out"] * lower}
            high[cell["name"]] = {cell["node_out"]: -cell["sign_out"] * upper}
        out = self.index[self.output]
        tone1, tone2 = abs(node1[out]), abs(node2[out])
        if tone1 <= 0 or tone2 <= 0:
            raise ModelError("a tone does not reach the output")
        sum_low = sum(self.solve(k_low, currents)[out] for currents in low.values())
        sum_high = sum(self.solve(k_high, currents)[out] for currents in high.values())
        self.sidebands = tuple(20 * math.log10(max(abs(s) / tone, 1e-15)) for s, tone in ((sum_low, tone1), (sum_high, tone2)))
        worse = max(abs(sum_low) / tone1, abs(sum_high) / tone2)
        value = 20 * math.log10(max(worse, 1e-15))
        if not shares:
            return value
        parts = {name: 20 * math.log10(max(abs(self.solve(k_low, currents)[out]) / tone1, 1e-15))
                 for name, currents in low.items()}
        return value, parts

    def beat(self, node1, node2, f1, f2):
        """Each cell's products from the common-mode beat, at 2 f1 - f2 and 2 f2 - f1.

        node1, node2: the node voltages at the tones. Every cell's square terms drive the
        common-mode equations together; each cell then mixes the common mode at its own nets
        with the tones at its own ports.
        """
        common = self.common
        spacing, twice1, twice2 = common.at(f2 - f1), common.at(2 * f1), common.at(2 * f2)
        drive = {spacing: {}, twice1: {}, twice2: {}}
        tones = {}
        for cell in self.cells:
            beat = cell["beat"]
            if beat is None:
                continue
            tones[cell["name"]] = {key: (sign * node1[self.index[node]], sign * node2[self.index[node]])
                                   for key, (node, sign) in beat["carriers"].items()}
            for carrier, curve, fast in beat["squares"]:
                x1, x2 = tones[cell["name"]][carrier]
                q2 = fit_cubic(*curve, abs(x1) + abs(x2))[2]
                node = beat["cm_out"]
                # a common-mode current into the cell's output leaves the node; at twice the tones
                # the square term is the one measured there
                for position, value in ((spacing, q2 * x2 * np.conj(x1)), (twice1, fast * x1 * x1 / 2), (twice2, fast * x2 * x2 / 2)):
                    drive[position][node] = drive[position].get(node, 0) - value
        voltage = {position: common.solve(position, currents) for position, currents in drive.items()}
        products = {}
        for cell in self.cells:
            beat = cell["beat"]
            if beat is None:
                continue
            low = high = 0
            for carrier, k, node in beat["mixes"]:
                x1, x2 = tones[cell["name"]][carrier]
                at = common.index[node]
                low += k / 2 * (x1 * np.conj(voltage[spacing][at]) + voltage[twice1][at] * np.conj(x2))
                high += k / 2 * (x2 * voltage[spacing][at] + voltage[twice2][at] * np.conj(x1))
            products[cell["name"]] = (low, high)
        return products

    def output_noise(self, frequency, temperature):
        """Output noise density (V/rtHz) at one frequency, and each source's share of its power."""
        k = self.at(frequency)
        out = self.index[self.output]
        shares = {}
        # the source's own thermal noise
        unit = self.solve(k, {self.source: 1.0})[out]
        shares["source"] = 4 * BOLTZMANN * (temperature + 273.15) * self.source_conductance * abs(unit) ** 2
        for entry in self.noise:
            position = int(np.argmin(np.abs(entry["frequency"] - frequency)))
            if abs(entry["frequency"][position] - frequency) > 1e-6 * frequency:
                raise ModelError(f"the noise of {entry['name']} has no point at {frequency / 1e6:g} MHz")
            gain = self.solve(k, entry["injection"])[out]
            shares[entry["name"]] = entry["density"][position] * abs(gain) ** 2
        return math.sqrt(sum(shares.values())), shares

    def input_noise(self, frequency, temperature):
        """Noise referred to the source (V/rtHz) at one frequency."""
        density, _ = self.output_noise(frequency, temperature)
        gain = abs(self.transfer(self.at(frequency))[self.index[self.output]])
        if gain <= 0:
            raise ModelError("the filter has no gain to refer its noise through")
        return density / gain


class CommonMode(Equations):
    """The common-mode node equations: node common modes (v = (vp + vn) / 2, i = (ip + in) / 2)
    and single-ended control nets, one admittance matrix a frequency."""

    what = "common-mode equations"

    def ports(self, nodes, admittance):
        """A block's admittance matrix (grid, port, port) over its ports on `nodes`."""
        for row, first in enumerate(nodes):
            for column, second in enumerate(nodes):
                self.matrix[:, self.index[first], self.index[second]] += admittance[:, row, column]

    def side(self, nodes, admittance):
        """A kit device with a terminal on one side of one node (or of two): half its admittance counts."""
        y = np.asarray(admittance) / 2
        for node in nodes:
            self.matrix[:, self.index[node], self.index[node]] += y
        if len(nodes) == 2:
            a, b = self.index[nodes[0]], self.index[nodes[1]]
            self.matrix[:, a, b] -= y
            self.matrix[:, b, a] -= y

def edges(frequency, gain_db, drop=3.0):
    """The -drop dB edges of a band-pass response about its peak, by linear interpolation."""
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - drop
    below = np.nonzero(gain_db[:peak] < level)[0]
    above = np.nonzero(gain_db[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise ModelError(f"the response does not fall {drop:g} dB on both sides within the grid")
    low = below[-1]
    high = peak + above[0]

    def cross(a, b):
        return frequency[a] + (level - gain_db[a]) * (frequency[b] - frequency[a]) / (gain_db[b] - gain_db[a])

    return cross(low, low + 1), cross(high - 1, high)


def shape(frequency, gain_db):
    """Centre (midpoint of the -3 dB edges), 80 MHz gain, ripple over 78 to 82 MHz, rejections."""
    lower, upper = edges(frequency, gain_db)

    def at(f):
        position = int(np.argmin(np.abs(frequency - f)))
        if abs(frequency[position] - f) > 1e-6 * f:
            raise ModelError(f"the response has no point at {f / 1e6:g} MHz")
        return gain_db[position]

    band = (frequency >= 78e6 - 1) & (frequency <= 82e6 + 1)
    return dict(fc_mhz=(lower + upper) / 2e6, bw_mhz=(upper - lower) / 1e6, gain_db=at(80e6),
                ripple_db=float(np.max(gain_db[band]) - np.min(gain_db[band])),
                rej60_db=at(80e6) - at(60e6), rej100_db=at(80e6) - at(100e6))


# the filter's nodes, its source and its output
FILTER_NODES = ("s", "g", "a1", "b1", "a2", "b2")
# bench conditions of the specification: a balanced 1 kOhm source, 0.5 pF on each output side
SOURCE_CONDUCTANCE = 1 / 1000
LOAD_CAPACITANCE = 0.5e-12


def filter_network(frequency, blocks, nonlinear=True, noisy=True, common=None):
    """The filter's network from the block benches' results (model/blocks.py: results), and
    with common = (grid, cm_results, tone_results) its common-mode equations for the beat."""
    network = Network(frequency, FILTER_NODES, "s", "a2", SOURCE_CONDUCTANCE)
    network.one_port("a2", 2j * math.pi * network.frequency * LOAD_CAPACITANCE / 2)
    if common is not None:
        grid, measured, _ = common
        controls = sorted({entry["element"].control for entry in blocks.values()
                           if getattr(entry["element"], "control", None)})
        cm = network.common_mode(grid, list(FILTER_NODES) + controls)
        omega = 2 * math.pi * cm.frequency
        # each side of the source is 500 Ohm to a balanced source; each side of a2 carries the load
        cm.ports(["s"], np.full((len(grid), 1, 1), 2 * SOURCE_CONDUCTANCE, dtype=complex))
        cm.ports(["a2"], (1j * omega * LOAD_CAPACITANCE)[:, None, None])
        for key, entry in blocks.items():
            element = entry["element"]
            if key not in measured:
                raise ModelError(f"the common-mode bench has no result for {key}")
            if element.kind == "two_port":
                cm.ports([element.node_in, element.node_out, element.control], measured[key]["cm_y"])
            elif element.cell == "cmfb":
                cm.ports([element.node_in, element.control], measured[key]["cm_y"])
            elif element.kind == "one_port":
                cm.ports([element.node_in], measured[key]["cm_y"])
            else:
                cm.side([side[0] for side in element.sides if side], measured[key]["cm_y"][:, 0, 0])
    for key, entry in blocks.items():
        element = entry["element"]
        if element.kind == "two_port":
            network.two_port(element.node_in, element.sign_in, element.node_out, element.sign_out,
                             entry["y11"], entry["y12"], entry["y21"], entry["y22"])
        elif element.kind == "one_port":
            network.one_port(element.node_in, entry["y"])
        else:
            terminals = [(side[0], 1 if side[1] == "p" else -1) for side in element.sides if side]
            network.side(terminals, entry["y"])
        if nonlinear and "curve" in entry:
            beat = None
            if common is not None:
                mix = common[1][key]
                at = network.common.at(80e6)
                if element.kind == "two_port":
                    carriers = {"i": (element.node_in, element.sign_in), "o": (element.node_out, element.sign_out)}
                    fast = common[2][key]
                    squares = [("i", entry["cm_curve"], fast["q2_2f"]), ("o", entry["cm_curve_out"], fast["q2_2f_out"])]
                    nets = {"i": element.node_in, "o": element.node_out, "c": element.control}
                    mixes = [(carrier, k[at], nets[shift]) for (carrier, shift), k in mix["k"].items()]
                else:
                    carriers = {"i": (element.node_in, element.sign_in)}
                    squares = [("i", entry["cm_curve"], common[2][key]["q2_2f"])]
                    mixes = [("i", mix["k"][at], element.node_in)]
                beat = dict(carriers=carriers, squares=squares, mixes=mixes, cm_out=element.node_out)
            network.nonlinear(key, element.node_in, element.sign_in, element.node_out, element.sign_out,
                              entry["curve"], beat)
        if noisy and "noise" in entry:
            if element.kind == "side":
                # a current through the device from its first terminal: half of it, signed by side, at each node
                injection = {}
                for position, (node, sign) in enumerate(terminals):
                    injection[node] = injection.get(node, 0) + (-1 if position == 0 else 1) * sign / 2
            else:
                injection = {element.node_out: 1.0}
            network.noise_current(key, injection, *entry["noise"])
    return network
