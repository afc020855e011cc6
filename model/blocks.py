"""HACIF block benches: each block of the filter alone at the filter's operating point"""

import math
import os
import re
import subprocess

import numpy as np

from model import netlist

# cells with a differential input and output; one-ports on one differential node (calosc and sq
# are off in normal mode, so only their admittance counts)
TWO_PORTS = ("gm_main", "gm_in", "gm_cpl")
ONE_PORTS = ("negres", "cmfb", "calosc", "sq", "sq_load")
# one-ports whose current is fitted by a cubic
NONLINEAR = TWO_PORTS + ("negres",)
# kit devices with no noise of their own at the node
NOISELESS = ("cap_cmim", "cparasitic")

# AC grid: 40 to 120 MHz in 0.25 MHz steps holds 60, 77, 79, 80, 81, 83 and 100 MHz exactly
AC_POINTS, AC_START, AC_STOP = 321, 40e6, 120e6
NOISE_POINTS = 33
# differential DC sweep for the cubic fits: wide enough for 100 mV tones at the nodes, and for
# a filter whose nodes swing several times as far
SWEEP_MAX, SWEEP_STEP = 1.0, 2e-3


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
            self.control = nets[6]
        elif cell in ONE_PORTS:
            self.kind = "one_port"
            self.node_in, self.sign_in = netlist.pair_of(nets[0], nets[1])
            self.node_out, self.sign_out = self.node_in, self.sign_in
            self.control = nets[3] if cell == "cmfb" else None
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


# nets that sit low in normal mode: calen, and the resonator clocks of the limiting amplifiers
LOW_NETS = re.compile(r"(^|\.)(calen|r[12]clk)$")


def dc_of(net, point, vdd, code):
    """DC voltage of a net at an operating point printed by the filter bench."""
    if net == "0" or LOW_NETS.search(net):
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


# nets of each block with a source of their own, whose current is read: the differential
# ports and the CMFB control net
OWN_NETS = {"two_port": (0, 1, 2, 3, 6), "negres": (0, 1), "cmfb": (0, 1, 3), "calosc": (0, 1), "sq": (0, 1), "sq_load": (0, 1)}
# single tone for the common-mode current at twice the tone: 80 MHz, 40 mV peak differential,
# 200 ns at most 100 ps a step, read over the last 100 ns
TONE_FREQUENCY, TONE_AMPLITUDE, TONE_STOP, TONE_STEP, TONE_WINDOW = 80e6, 40e-3, 200e-9, 100e-12, 100e-9
# common-mode offset for the mixing terms
MIX_OFFSET = 5e-3
# common-mode frequencies: the tone spacing, the band centre (mixing terms), twice each tone;
# two AC runs (each computes its own operating point, which is most of this bench's time)
CM_FREQUENCIES = (2e6, 80e6, 158e6, 162e6)
CM_RUNS = ((3, 2e6, 158e6), (1, 162e6, 162e6))
# mixing copies of a two-port: differential drive at its input (i) or output (o), common-mode
# shift at its input, output or control net
CARRIERS = {"i": (0, 1), "o": (2, 3)}
SHIFTS = {"i": (0, 1), "o": (2, 3), "c": (6,)}


def own_nets(element):
    return OWN_NETS["two_port" if element.kind == "two_port" else element.cell]


def copies(element, kind):
    """The copies of an element in a bench of `kind` ("dm" or "cm"): suffix -> (drives, offsets).

    drives maps a net's position to (source, gain); offsets to a DC shift in volts.
    """
    def differential(ports):
        return {ports[0]: ("sw", 0.5), ports[1]: ("sw", -0.5)}

    differential_in = differential((0, 1))
    if kind == "tone":
        if element.cell not in NONLINEAR:
            return {}
        return {"i": (differential_in, {}), "o": (differential((2, 3)), {})} if element.kind == "two_port" else {"i": (differential_in, {})}
    if kind == "dm":
        if element.kind == "two_port":
            return {"i": (differential_in, {}), "o": (differential((2, 3)), {})}
        return {"i": (differential_in, {})}
    common = {"c": ({0: ("sc", 1), 1: ("sc", 1)}, {})}
    if element.kind == "two_port":
        common.update({"co": ({2: ("sc", 1), 3: ("sc", 1)}, {}), "cc": ({6: ("sc", 1)}, {})})
        for carrier, driven_ports in CARRIERS.items():
            for shift, shifted in SHIFTS.items():
                for sign, suffix in ((1, "p"), (-1, "m")):
                    common[f"k{carrier}{shift}{suffix}"] = (differential(driven_ports),
                                                            {port: sign * MIX_OFFSET for port in shifted})
    elif element.cell == "negres":
        for sign, suffix in ((1, "p"), (-1, "m")):
            common["k" + suffix] = (differential_in, {0: sign * MIX_OFFSET, 1: sign * MIX_OFFSET})
    elif element.cell == "cmfb":
        common["cc"] = ({3: ("sc", 1)}, {})
    return common


def current_names(element, kind):
    """The vectors a bench of `kind` reads for one element."""
    if element.kind == "side":
        return [] if kind == "tone" else [f"i(v{element.key}t)"]
    return [f"i(v{element.key}{suffix}{index})" for suffix in copies(element, kind) for index in own_nets(element)]


def swept_names(element):
    """The vectors of the DC sweep: the driven copies' own nets."""
    if element.cell not in NONLINEAR:
        return []
    return [f"i(v{element.key}{suffix}{index})" for suffix in copies(element, "dm") for index in own_nets(element)]


def deck(point, vdd, code, header, cells, kind="dm", with_dc=True, with_noise=True):
    """A block bench at one operating point, as ngspice text, and the elements it measures.

    kind "dm" measures the differential admittances on the 40 to 120 MHz grid, with the DC
    curves and noise; kind "cm" the common-mode admittances on the common-mode grid and the
    mixing copies (differential admittance at a shifted common mode).
    """
    parts = elements()
    sweep = f"sin(0 {TONE_AMPLITUDE:g} {TONE_FREQUENCY:g})" if kind == "tone" else "ac 1"
    lines = [f"* HACIF model: each block alone at the filter's operating point ({kind})",
             f".include {header}", f".include {cells}", "",
             f"vsw sw 0 dc 0 {sweep}", "vsc sc 0 dc 0 ac 1"]
    held = {}

    def hold(net):
        if net == "0":
            return "0"
        name = held_name(net)
        if name not in held:
            held[name] = dc_of(net, point, vdd, code)
        return name

    def source(port, net, drive, offset):
        # a net at its DC through a series source whose current is read, moved by a drive if any
        level = dc_of(net, point, vdd, code) + offset
        if drive:
            lines.append(f"e{port} {port}x 0 {drive[0]} 0 {drive[1]}")
            lines.append(f"v{port} {port} {port}x dc {level:.9g}")
        else:
            lines.append(f"v{port} {port} 0 dc {level:.9g}")
        return port

    noise_outputs = []
    names = []
    for element in parts:
        key = element.key
        if element.kind == "side" and kind != "tone":
            # drive the first terminal on a node side, hold the rest at their DC
            first = next(index for index, side in enumerate(element.sides) if side)
            nets = []
            for index, net in enumerate(element.nets):
                if index == first:
                    nets.append(source(f"{key}t", net, ("sw", 1), 0))
                elif element.sides[index]:
                    nets.append(source(f"{key}h{index}", net, None, 0))
                else:
                    nets.append(hold(net))
            lines.append(f"x{key} {' '.join(nets)} {element.cell} {element.params}".rstrip())
            if element.cell not in NOISELESS:
                noise_outputs.append((key, f"v{key}t", None))
        else:
            for suffix, (drives, offsets) in copies(element, kind).items():
                nets = []
                for index, net in enumerate(element.nets):
                    if index in own_nets(element):
                        nets.append(source(f"{key}{suffix}{index}", net, drives.get(index), offsets.get(index, 0)))
                    else:
                        nets.append(hold(net))
                lines.append(f"x{key}{suffix} {' '.join(nets)} {element.cell} {element.params}".rstrip())
            out = (2, 3) if element.kind == "two_port" else (0, 1)
            noise_outputs.append((key, f"v{key}i{out[0]}", f"v{key}i{out[1]}"))
        names += current_names(element, kind)
    for name, value in held.items():
        lines.append(f"v{name} {name} 0 dc {value:.9g}")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    if kind == "dm":
        control += [f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}", f"wrdata blocks_ac.txt {' '.join(names)}"]
    elif kind == "tone":
        control += [f"tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}", f"wrdata blocks_tone.txt {' '.join(names)}"]
    else:
        for position, (points, start, stop) in enumerate(CM_RUNS):
            control += [f"ac lin {points} {start:g} {stop:g}", f"wrdata blocks_cm_{position}.txt {' '.join(names)}"]
    if kind == "dm" and with_dc:
        swept = [name for element in parts for name in swept_names(element)]
        control += [f"dc vsw {-SWEEP_MAX:g} {SWEEP_MAX:g} {SWEEP_STEP:g}", f"wrdata blocks_dc.txt {' '.join(swept)}"]
    if kind == "dm" and with_noise:
        # noise outputs: half the difference of the port currents, as a voltage
        for key, plus, minus in noise_outputs:
            if minus:
                lines.append(f"hz{key}p nz{key} nm{key} {plus} 0.5")
                lines.append(f"hz{key}n nm{key} 0 {minus} -0.5")
            else:
                lines.append(f"hz{key} nz{key} 0 {plus} 1")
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


GUESS_LINE = re.compile(r"^(\S+) = (\S+)$")


def run_guided(deck_text, folder, name):
    """Run one block deck after a first operating point of the same circuit, whose node voltages
    start every later analysis as `.nodeset` lines; the log's text, or BlockError.

    Each ngspice analysis finds its own operating point, from zero: the dm bench's op, AC, DC
    sweep and 27 noise runs took about 430 Newton iterations each at tt. From the first run's
    node voltages they take a few, and the results read the same (doc/notes/time_step.md). The
    guesses carry seven digits, as ngspice prints them: with nine, the dm bench's first operating
    point at tt took 2091 iterations and source stepping, against 5 with four to eight.
    """
    head, control = deck_text.split(".control", 1)
    probe = head + ".control\nset width=400\nop\nprint all\necho \"guess done\"\n.endc\n.end\n"
    log = run(probe, folder, f"{name}_guess")
    if "guess done" not in log:
        raise BlockError(f"the operating point of {name}.sp stopped before its end")
    guesses = []
    for line in log.splitlines():
        match = GUESS_LINE.match(line.strip())
        if match and "#" not in match.group(1) and match.group(1) != "TEMP":
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BlockError(f"{name}_guess.log: {line.strip()} is not a node voltage") from error
            guesses.append(f".nodeset v({match.group(1)})={value:.7g}")
    if not guesses:
        raise BlockError(f"{name}_guess.log holds no node voltage")
    return run(head + "\n".join(guesses) + "\n.control" + control, folder, name)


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
    """Each element's differential admittances, DC curves and noise, from a finished dm bench."""
    names = [name for element in parts for name in current_names(element, "dm")]
    frequency, ac = read_columns(os.path.join(folder, "blocks_ac.txt"), names, True)
    if len(frequency) != AC_POINTS or abs(frequency[0] - AC_START) > 1 or abs(frequency[-1] - AC_STOP) > 1:
        raise BlockError("blocks_ac.txt does not span the AC grid")
    if with_dc:
        swept = [name for element in parts for name in swept_names(element)]
        sweep, dc = read_columns(os.path.join(folder, "blocks_dc.txt"), swept, False)
        expected = int(round(2 * SWEEP_MAX / SWEEP_STEP)) + 1
        if len(sweep) != expected:
            raise BlockError(f"blocks_dc.txt has {len(sweep)} points, not {expected}")
    out = {}
    for element in parts:
        key = element.key
        entry = {"element": element}

        def differential(columns, suffix, first):
            return (port_current(columns, f"{key}{suffix}{first}") - port_current(columns, f"{key}{suffix}{first + 1}")) / 2

        if element.kind == "two_port":
            entry.update(y11=differential(ac, "i", 0), y21=differential(ac, "i", 2),
                         y12=differential(ac, "o", 0), y22=differential(ac, "o", 2))
        elif element.kind == "one_port":
            entry["y"] = differential(ac, "i", 0)
        else:
            entry["y"] = port_current(ac, f"{key}t")
        if with_dc and element.cell in NONLINEAR:
            out_port = 2 if element.kind == "two_port" else 0
            plus = port_current(dc, f"{key}i{out_port}")
            minus = port_current(dc, f"{key}i{out_port + 1}")
            entry["curve"] = (sweep, (plus - minus) / 2)
            entry["cm_curve"] = (sweep, (plus + minus) / 2)
            if element.kind == "two_port":
                # the common-mode current at the output against the output's own differential voltage
                entry["cm_curve_out"] = (sweep, (port_current(dc, f"{key}o2") + port_current(dc, f"{key}o3")) / 2)
        if with_noise and not (element.kind == "side" and element.cell in NOISELESS):
            noise_frequency, density = read_noise(os.path.join(folder, f"noise_{key}.txt"))
            entry["noise"] = (noise_frequency, density ** 2)
        out[key] = entry
    return frequency, out


def cm_results(folder, parts):
    """Each element's common-mode admittances and mixing terms, from a finished cm bench.

    cm_y is a matrix over the element's common-mode ports (two-ports: input, output, control;
    negres: its node; cmfb: its node and its output; kit devices: the driven terminal), one a
    frequency of CM_FREQUENCIES. k is the change per volt of common mode of the differential
    output current per volt of differential drive: for a two-port keyed by (carrier, shift), the
    drive at its input (i, so y21) or output (o, so y22) and the common mode at its input (i),
    output (o) or control net (c); for negres, of its own admittance with its node's common mode.
    """
    names = [name for element in parts for name in current_names(element, "cm")]
    ac = {}
    scales = []
    for position in range(len(CM_RUNS)):
        scale, columns = read_columns(os.path.join(folder, f"blocks_cm_{position}.txt"), names, True)
        scales += list(scale)
        for name, values in columns.items():
            ac.setdefault(name, []).extend(values)
    if len(scales) != len(CM_FREQUENCIES) or np.max(np.abs(np.array(scales) - CM_FREQUENCIES)) > 1:
        raise BlockError("the common-mode bench's frequencies are not the ones asked for")
    ac = {name: np.array(values) for name, values in ac.items()}
    frequency = np.array(CM_FREQUENCIES)
    out = {}
    for element in parts:
        key = element.key
        if element.kind == "side":
            out[key] = {"cm_y": port_current(ac, f"{key}t")[:, None, None]}
            continue

        def common(suffix, first):
            return (port_current(ac, f"{key}{suffix}{first}") + port_current(ac, f"{key}{suffix}{first + 1}")) / 2

        def differential(suffix, first):
            return (port_current(ac, f"{key}{suffix}{first}") - port_current(ac, f"{key}{suffix}{first + 1}")) / 2

        entry = {}
        if element.kind == "two_port":
            columns = []
            for suffix in ("c", "co", "cc"):
                columns.append([common(suffix, 0), common(suffix, 2), port_current(ac, f"{key}{suffix}6")])
            entry["cm_y"] = np.array(columns).transpose(2, 1, 0)
            entry["k"] = {(carrier, shift): (differential(f"k{carrier}{shift}p", 2) - differential(f"k{carrier}{shift}m", 2)) / (2 * MIX_OFFSET)
                          for carrier in CARRIERS for shift in SHIFTS}
        elif element.cell == "negres":
            entry["cm_y"] = common("c", 0)[:, None, None]
            entry["k"] = (differential("kp", 0) - differential("km", 0)) / (2 * MIX_OFFSET)
        elif element.cell != "cmfb":
            entry["cm_y"] = common("c", 0)[:, None, None]
        else:
            columns = [[common(suffix, 0), port_current(ac, f"{key}{suffix}3")] for suffix in ("c", "cc")]
            entry["cm_y"] = np.array(columns).transpose(2, 1, 0)
        out[key] = entry
    return frequency, out


def tone_results(folder, parts):
    """Each nonlinear element's common-mode current at twice the tone, per volt squared of drive.

    q2 at 2 f: the common-mode output current's phasor at twice the tone over (X^2 / 2), with X
    the drive's phasor, from the input-driven copy (q2_2f) and, for two-ports, the
    output-driven one (q2_2f_out).
    """
    names = [name for element in parts for name in current_names(element, "tone")]
    time, columns = read_columns(os.path.join(folder, "blocks_tone.txt"), names, False)
    if time[-1] < TONE_STOP * (1 - 1e-6) or np.any(np.diff(time) <= 0):
        raise BlockError("blocks_tone.txt does not run to the end of the transient")
    periods = int(round(TONE_WINDOW * TONE_FREQUENCY))
    count = periods * 64
    grid = time[-1] - TONE_WINDOW + TONE_WINDOW * np.arange(count) / count
    if grid[0] < time[0]:
        raise BlockError("blocks_tone.txt is shorter than its window")
    # sin drive: the phasor of A sin(w t) is -j A
    drive = -1j * TONE_AMPLITUDE
    rotation = np.exp(-2j * math.pi * 2 * TONE_FREQUENCY * grid)
    out = {}
    for element in parts:
        if element.cell not in NONLINEAR:
            continue
        key = element.key
        entry = {}
        for suffix, port, name in (("i", 2 if element.kind == "two_port" else 0, "q2_2f"), ("o", 2, "q2_2f_out")):
            if suffix == "o" and element.kind != "two_port":
                continue
            current = (port_current(columns, f"{key}{suffix}{port}") + port_current(columns, f"{key}{suffix}{port + 1}")) / 2
            phasor = 2 * np.mean(np.interp(grid, time, current) * rotation)
            entry[name] = phasor / (drive * drive / 2)
        out[key] = entry
    return out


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
