"""HACIF block benches: each block of the filter alone at the filter's operating point"""

import math
import os
import re
import subprocess

import numpy as np

from model import netlist

# cells with a differential input and output; one-ports on one differential node
TWO_PORTS = ("gm_main", "gm_in", "gm_cpl")
ONE_PORTS = ("negres", "cmfb")
# one-ports whose current is fitted by a cubic
NONLINEAR = TWO_PORTS + ("negres",)
# kit devices with no noise of their own at the node
NOISELESS = ("cap_cmim", "cparasitic")

# AC grid: 40 to 120 MHz in 0.25 MHz steps holds 60, 77, 79, 80, 81, 83 and 100 MHz exactly
AC_POINTS, AC_START, AC_STOP = 321, 40e6, 120e6
NOISE_POINTS = 33
# differential DC sweep for the cubic fits: wide enough for 100 mV tones at the nodes and more
SWEEP_MAX, SWEEP_STEP = 0.6, 2e-3


class BlockError(RuntimeError):
    """A block bench did not give its result."""


class Element:
    """One instance of the filter as the model sees it.

    kind is "two_port" (input node and sign, output node and sign), "one_port" (its node) or
    "side" (a kit device with one or two terminals on sides of differential nodes).
    """

    def __init__(self, path, nets, cell, params):
        self.path, self.nets, self.cell, self.params = path, nets, cell, params
        self.key = re.sub(r"[^a-z0-9]", "", path.lower().replace("xdut.xcore.", ""))
        if cell in TWO_PORTS:
            self.kind = "two_port"
            self.node_in, self.sign_in = netlist.pair_of(nets[0], nets[1])
            self.node_out, self.sign_out = netlist.pair_of(nets[2], nets[3])
        elif cell in ONE_PORTS:
            self.kind = "one_port"
            self.node_in, self.sign_in = netlist.pair_of(nets[0], nets[1])
            self.node_out, self.sign_out = self.node_in, self.sign_in
        else:
            self.kind = "side"
            self.sides = [netlist.side_of(net) for net in nets]


def elements():
    """The filter's elements that touch its differential nodes; others (bias, wire on bias nets) are left out."""
    found = []
    for path, nets, cell, params, _ in netlist.filter_instances():
        touches = [net for net in nets if netlist.side_of(net)]
        if not touches:
            continue
        element = Element(path, nets, cell, params)
        if element.kind == "side":
            count = sum(side is not None for side in element.sides)
            if count > 2 or (count == 2 and len(nets) > 3):
                raise netlist.NetlistError(f"{path} ({cell}) touches {count} node sides: the model has no such element")
        found.append(element)
    return found


def dc_of(net, point, vdd, code):
    """DC voltage of a net at an operating point printed by the filter bench."""
    if net == "0":
        return 0.0
    if net == "vdd":
        return vdd
    match = re.fullmatch(r"q([0-2])", net)
    if match:
        return vdd * ((code >> int(match.group(1))) & 1)
    if net not in point:
        raise BlockError(f"the filter bench printed no operating point for net {net}")
    return point[net]


def held_name(net):
    return "h_" + re.sub(r"[^a-z0-9]", "_", net.lower())


def deck(point, vdd, code, header, cells, with_dc=True, with_noise=True):
    """The block bench at one operating point, as ngspice text, and the elements it measures."""
    parts = elements()
    lines = ["* HACIF model: each block alone at the filter's operating point",
             f".include {header}", f".include {cells}", "",
             "vsw sw 0 dc 0 ac 1", "vso so 0 dc 0 ac 1"]
    held = {}

    def hold(net):
        if net in ("0",):
            return "0"
        name = held_name(net)
        if name not in held:
            held[name] = dc_of(net, point, vdd, code)
        return name

    def driven(port, net, source, gain):
        # a port at its DC, moved by the sweep source through a series source whose current is read
        lines.append(f"e{port} {port}x 0 {source} 0 {gain}")
        lines.append(f"v{port} {port} {port}x dc {dc_of(net, point, vdd, code):.9g}")
        return port

    def fixed(port, net):
        lines.append(f"v{port} {port} 0 dc {dc_of(net, point, vdd, code):.9g}")
        return port

    currents = []
    noise_outputs = []
    for element in parts:
        key = element.key
        if element.kind == "two_port":
            for copy, (source_in, source_out) in (("i", ("sw", None)), ("o", (None, "so"))):
                ports = []
                for index, net in enumerate(element.nets[:4]):
                    port = f"{key}{copy}{'ipinopon'[2 * index:2 * index + 2]}"
                    source = source_in if index < 2 else source_out
                    gain = 0.5 if index % 2 == 0 else -0.5
                    ports.append(driven(port, net, source, gain) if source else fixed(port, net))
                rest = [hold(net) for net in element.nets[4:]]
                lines.append(f"x{key}{copy} {' '.join(ports + rest)} {element.cell} {element.params}".rstrip())
                currents += [f"i(v{port})" for port in ports]
            noise_outputs.append((key, f"v{key}iop", f"v{key}ion"))
        elif element.kind == "one_port":
            ports = [driven(f"{key}p", element.nets[0], "sw", 0.5), driven(f"{key}n", element.nets[1], "sw", -0.5)]
            rest = [hold(net) for net in element.nets[2:]]
            lines.append(f"x{key} {' '.join(ports + rest)} {element.cell} {element.params}".rstrip())
            currents += [f"i(v{port})" for port in ports]
            noise_outputs.append((key, f"v{key}p", f"v{key}n"))
        else:
            # drive the first terminal on a node side, hold the rest at their DC
            first = next(index for index, side in enumerate(element.sides) if side)
            nets = []
            for index, net in enumerate(element.nets):
                if index == first:
                    nets.append(driven(f"{key}t", net, "sw", 1))
                elif element.sides[index]:
                    nets.append(fixed(f"{key}h{index}", net))
                else:
                    nets.append(hold(net))
            lines.append(f"x{key} {' '.join(nets)} {element.cell} {element.params}".rstrip())
            currents.append(f"i(v{key}t)")
            if element.cell not in NOISELESS:
                noise_outputs.append((key, f"v{key}t", None))
    for name, value in held.items():
        lines.append(f"v{name} {name} 0 dc {value:.9g}")

    # noise outputs: half the difference of the port currents, as a voltage
    for key, plus, minus in noise_outputs:
        if minus:
            lines.append(f"hz{key}p nz{key} nm{key} {plus} 0.5")
            lines.append(f"hz{key}n nm{key} 0 {minus} -0.5")
        else:
            lines.append(f"hz{key} nz{key} 0 {plus} 1")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}", f"wrdata blocks_ac.txt {' '.join(currents)}"]
    if with_dc:
        swept = [name for name in currents if not re.search(r"o(ip|in)\)$", name)]
        swept = [name for name in swept if any(name.startswith(f"i(v{e.key}") for e in parts if e.cell in NONLINEAR)]
        control += [f"dc vsw {-SWEEP_MAX:g} {SWEEP_MAX:g} {SWEEP_STEP:g}", f"wrdata blocks_dc.txt {' '.join(swept)}"]
    if with_noise:
        for key, _, _ in noise_outputs:
            control += [f"noise v(nz{key}) vsw lin {NOISE_POINTS} {AC_START:g} {AC_STOP:g}", "setplot previous",
                        f"wrdata noise_{key}.txt onoise_spectrum"]
    control += ["echo \"blocks done\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", parts


def run(deck_text, folder, name):
    """Run one deck with ngspice in `folder`; the log's text, or BlockError."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"ngspice on {name}.sp did not finish: {error}") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice on {name}.sp exited with {result.returncode} (see {name}.log)")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BlockError(f"ngspice on {name}.sp: {line.strip()}")
    return log


def read_columns(path, names, complex_values):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: scale and named vectors."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise BlockError(f"{path} holds no data")
    width = 2 if complex_values else 1
    expected = [name.lower() for name in names for _ in range(width)]
    if [word.lower() for word in rows[0][1:]] != expected:
        raise BlockError(f"{path}: its columns are not the vectors asked for")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise BlockError(f"{path}: a line is not numbers ({error})") from error
    if data.ndim != 2 or data.shape[1] != 1 + width * len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a line has the wrong count of numbers or a value that is not finite")
    scale = data[:, 0]
    columns = {}
    for index, name in enumerate(names):
        if complex_values:
            columns[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            columns[name.lower()] = data[:, 1 + index]
    return scale, columns


def port_current(columns, port):
    """Current into a block's port, from the current ngspice gives through the port's source."""
    return -columns[f"i(v{port})"]


def results(folder, parts, with_dc=True, with_noise=True):
    """Each element's measured admittances, DC curve and noise, from a finished block bench."""
    out = {}
    names = []
    for element in parts:
        if element.kind == "two_port":
            names += [f"i(v{element.key}{copy}{port})" for copy in "io" for port in ("ip", "in", "op", "on")]
        elif element.kind == "one_port":
            names += [f"i(v{element.key}{side})" for side in "pn"]
        else:
            names.append(f"i(v{element.key}t)")
    frequency, ac = read_columns(os.path.join(folder, "blocks_ac.txt"), names, True)
    if len(frequency) != AC_POINTS or abs(frequency[0] - AC_START) > 1 or abs(frequency[-1] - AC_STOP) > 1:
        raise BlockError("blocks_ac.txt does not span the AC grid")
    if with_dc:
        swept = [name for name in names if not re.search(r"o(ip|in)\)$", name)]
        swept = [name for name in swept if any(name.startswith(f"i(v{e.key}") for e in parts if e.cell in NONLINEAR)]
        sweep, dc = read_columns(os.path.join(folder, "blocks_dc.txt"), swept, False)
        expected = int(round(2 * SWEEP_MAX / SWEEP_STEP)) + 1
        if len(sweep) != expected:
            raise BlockError(f"blocks_dc.txt has {len(sweep)} points, not {expected}")
    for element in parts:
        key = element.key
        entry = {"element": element}
        if element.kind == "two_port":
            def differential(copy, port):
                return (port_current(ac, f"{key}{copy}{port}p") - port_current(ac, f"{key}{copy}{port}n")) / 2
            entry["y11"] = differential("i", "i")
            entry["y21"] = differential("i", "o")
            entry["y12"] = differential("o", "i")
            entry["y22"] = differential("o", "o")
        elif element.kind == "one_port":
            entry["y"] = (port_current(ac, f"{key}p") - port_current(ac, f"{key}n")) / 2
        else:
            entry["y"] = port_current(ac, f"{key}t")
        if with_dc and element.cell in NONLINEAR:
            port = f"{key}io" if element.kind == "two_port" else key
            current = (-dc[f"i(v{port}p)"] + dc[f"i(v{port}n)"]) / 2
            entry["curve"] = (sweep, current)
        if with_noise and not (element.kind == "side" and element.cell in NOISELESS):
            noise_frequency, density = read_noise(os.path.join(folder, f"noise_{key}.txt"))
            entry["noise"] = (noise_frequency, density ** 2)
        out[key] = entry
    return frequency, out


def read_noise(path):
    """A noise density written by wrdata: frequency and density."""
    scale, columns = read_columns(path, ["onoise_spectrum"], False)
    if len(scale) != NOISE_POINTS:
        raise BlockError(f"{path} has {len(scale)} points, not {NOISE_POINTS}")
    density = columns["onoise_spectrum"]
    if np.any(density < 0):
        raise BlockError(f"{path} holds a negative density")
    return scale, density


def parse_points(log):
    """The operating points printed by the filter bench: label -> {net: volts}."""
    points = {}
    current = None
    for line in log.splitlines():
        match = re.match(r"\s*op point (\S+)", line)
        if match:
            label = match.group(1)
            if label != "found":
                try:
                    label = f"{float(label):.3f}"
                except ValueError as error:
                    raise BlockError(f"an operating point label is not a number: {line}") from error
            current = points.setdefault(label, {})
            continue
        match = re.match(r"\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if match and current is not None:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BlockError(f"an operating point is not a number: {line}") from error
            if not math.isfinite(value):
                raise BlockError(f"an operating point is not finite: {line}")
            current[match.group(1)] = value
    return points


def parse_tune(log):
    """V_ctr and code found by the filter bench's search."""
    match = re.search(r"tune: V_ctr (\S+) V, code (\S+), centre (\S+) Hz", log)
    if not match:
        raise BlockError("the filter bench printed no search result")
    try:
        return float(match.group(1)), int(round(float(match.group(2)))), float(match.group(3))
    except ValueError as error:
        raise BlockError(f"the search result is not numbers: {match.group(0)}") from error
