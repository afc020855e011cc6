"""Write doc/datasheet.md and its plots from a finished signoff run"""

import argparse
import csv
import itertools
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# run from anywhere: the project's measure package
sys.path.insert(0, str(ROOT))
from measure.im3 import RecordError, read_table  # noqa: E402

EXTRACTED = "extracted gm_main, other blocks schematic"
SCHEMATIC = "schematic"
MODEL = "model"
# figures of the model bench taken on transistors
MODEL_TRANSISTOR_FIGURES = {"im3_tran_dbc"}
# tone amplitude of each two-tone bench, mV peak per tone (50 and 100 mVpp)
TONE_MV = {"im3": 25.0, "im3_big": 50.0}
MODEL_FIGURES = ["im3_dbc", "im3_tran_dbc", "im3_err_db", "gain_db", "noise_nv", "fc_mhz", "rej60_db", "rej100_db"]
MODEL_CURVES = {"response": ("freq_hz", "gain_db"), "im3_vs_amplitude": ("tone_mv", "im3_dbc"),
                "vctr_sweep": ("vctr", "fc_mhz", "gain80_db"), "noise": ("freq_hz", "vn_nv")}
TUNE_LINE = re.compile(r"^tune: V_ctr (\S+) V, code (\S+), centre (\S+) Hz after (\S+) AC runs\s*$", re.M)
COLOURS = ["black", "tab:blue", "tab:red", "tab:green", "tab:purple"]


# reading the run

def folder_name(where):
    """The folder signoff gives a run, from its place in values.csv ("ss_cold temp=80" -> ss_cold_temp_80)."""
    return re.sub(r"[^\w.+-]", "_", where)


def finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise RecordError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise RecordError(f"{what}: {text!r} is not finite")
    return value


def read_values(path):
    """values.csv as {(row, where): [values]} and {row: unit}; fails on a missing file or a garbled line."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path}: the first line is not row,where,value,unit,netlist")
    values, units = {}, {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not line[0] or not line[1]:
            raise RecordError(f"{path}, line {number}: not five fields with a row and a place: {line}")
        row, where, text, unit, _ = line
        values.setdefault((row, where), []).append(finite(text, f"{path}, line {number}"))
        units[row] = unit
    if not values:
        raise RecordError(f"{path} holds no figure")
    return values, units


def read_tune(path):
    """The centring search's result from a filter bench's log: V_ctr (V), code, centre (Hz), AC runs."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    found = TUNE_LINE.findall(text)
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} lines of the centring search's result, not one")
    vctr, code, centre, runs = (finite(word, path) for word in found[0])
    if code not in range(8) or runs != int(runs) or runs < 1 or not 0.3 <= vctr <= 1.1:
        raise RecordError(f"{path}: the search's result {found[0]} is out of range")
    return {"vctr": vctr, "code": int(code), "centre": centre, "runs": int(runs)}


def read_gain_curve(path):
    """The ac bench's response (frequency in Hz, gain in dB), frequency rising."""
    data = read_table(path, 2, exact=True)
    if len(data) < 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: fewer than three points, or frequency does not rise")
    return data[:, 0], data[:, 1]


def read_noise(path):
    """The noise bench's density: frequency (Hz) and source-referred noise (nV/rtHz)."""
    data = read_table(path, 4, exact=True)
    if len(data) < 3 or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 0] != data[:, 2]):
        raise RecordError(f"{path}: frequency does not rise, or its two frequency columns differ")
    if np.any(data[:, 1] <= 0):
        raise RecordError(f"{path}: a noise density is not positive")
    return data[:, 0], data[:, 1] * 1e9


def read_trim(path):
    """The trim bench's codes 0 to 7 with their kQ and 80 MHz gain (dB)."""
    data = read_table(path, 3, exact=True)
    if len(data) != 8 or list(data[:, 0]) != list(range(8)):
        raise RecordError(f"{path}: the codes are not 0 to 7 in order")
    return data[:, 1], data[:, 2]


def read_model(path):
    """The model bench's model.json, every figure and curve checked present and finite."""
    try:
        model = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    try:
        for key in ("vctr", "code"):
            finite(str(model[key]), f"{path}: {key}")
        for key in MODEL_FIGURES:
            model["figures"][key] = finite(str(model["figures"][key]), f"{path}: figures.{key}")
        for curve, keys in MODEL_CURVES.items():
            arrays = [np.array(model[curve][key], dtype=float) for key in keys]
            if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < 2 or arrays[0].ndim != 1:
                raise RecordError(f"{path}: the curve {curve} has unequal or too few points")
            if not all(np.all(np.isfinite(array)) for array in arrays) or np.any(np.diff(arrays[0]) <= 0):
                raise RecordError(f"{path}: the curve {curve} is not finite or its abscissa does not rise")
            model[curve] = dict(zip(keys, arrays))
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: a key is missing or garbled ({error!r})") from error
    return model


def tune_target(path):
    """The trim's gain target (dB) from the search's include: 20 log10 of a product of numbers."""
    match = re.search(r"^let tune_target = 20\*log10\(([\d.]+(?:[*/][\d.]+)*)\)\s*$", pathlib.Path(path).read_text(), re.M)
    if not match:
        raise RecordError(f"{path}: no tune_target = 20*log10(...) of plain numbers")
    words = re.split(r"([*/])", match.group(1))
    ratio = float(words[0])
    for operator, word in zip(words[1::2], words[2::2]):
        ratio = ratio * float(word) if operator == "*" else ratio / float(word)
    return 20 * math.log10(ratio)


def marking(bench, cells_text, figure=""):
    """Which netlist a figure comes from: the model, or the cells a bench's run simulated."""
    if bench == "model" and figure not in MODEL_TRANSISTOR_FIGURES:
        return MODEL
    if re.search(r"^\* gm_main, extracted by Magic\s*$", cells_text, re.M):
        return EXTRACTED
    if bench == "model" or not re.search(r"^\.subckt \S+", cells_text, re.M | re.I):
        raise RecordError(f"the cells of bench {bench} name no cell, nor gm_main extracted")
    return SCHEMATIC


# measurements

def margin(value, low=None, high=None):
    """How far a value is inside its limits (negative outside)."""
    return min(math.inf if low is None else value - low, math.inf if high is None else high - value)


def worst(values, low=None, high=None):
    """The index of the value nearest to or furthest beyond its limits (the first of equals)."""
    if not values or low is None and high is None:
        raise RecordError("no values, or no limit to judge them by")
    margins = [margin(value, low, high) for value in values]
    return margins.index(min(margins))


def edges_3db(frequency, gain_db):
    """The first rising and the last falling crossing of 3 dB below the peak, linearly interpolated."""
    level = np.max(gain_db) - 3
    above = gain_db >= level
    if above[0] or above[-1]:
        raise RecordError("the curve is not 3 dB below its peak at both ends")
    rise = np.argmax(above)
    fall = len(above) - 1 - np.argmax(above[::-1])

    def cross(a, b):
        return frequency[a] + (level - gain_db[a]) * (frequency[b] - frequency[a]) / (gain_db[b] - gain_db[a])

    return cross(rise - 1, rise), cross(fall, fall + 1)


def at(frequency, values, point):
    """A curve's value at one frequency inside it, linearly interpolated."""
    if not frequency[0] <= point <= frequency[-1]:
        raise RecordError(f"the curve does not reach {point:g}")
    return float(np.interp(point, frequency, values))


# the configuration

class Row:
    def __init__(self, entry, corners, typical, locked):
        self.name, self.about = entry["name"], entry.get("about", entry["name"])
        self.bench, self.quantity = entry["figure"].split(".", 1)
        self.low, self.high, self.unit = entry.get("min"), entry.get("max"), entry.get("unit", "")
        self.samples, self.stretch, self.locked = entry.get("samples", 0), entry.get("stretch", False), locked
        # samples run at the typical corner unless the row names its corners
        self.corners = entry.get("corners", [typical] if self.samples else corners)
        conditions = sorted((name.lower(), value if isinstance(value, list) else [value]) for name, value in entry.get("at", {}).items())
        self.conditions = [name for name, _ in conditions]
        self.places = [" ".join([corner, *(f"{name}={value}" for name, value in zip(self.conditions, combination))])
                       for corner in self.corners for combination in itertools.product(*(values for _, values in conditions))]

    def wheres(self):
        """Every place values.csv must hold this row: each corner and condition, and each sample."""
        if self.samples:
            return [f"{place} sample {seed}" for place in self.places for seed in range(1, self.samples + 1)]
        return list(self.places)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


def load_config(path):
    """The corners and rows of a signoff configuration and its include (the locked rows)."""
    config = tomllib.loads(pathlib.Path(path).read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
    entries = locked.get("corner", []) + config.get("corner", [])
    if not entries:
        raise RecordError(f"{path} names no corner")
    corners = [corner["name"] for corner in entries]
    typical = [corner["name"] for corner in entries
               if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
    rows = [Row(entry, corners, (typical or corners)[0], True) for entry in locked.get("spec", [])]
    rows += [Row(entry, corners, (typical or corners)[0], False) for entry in config.get("spec", [])]
    return corners, rows


def read_pending(path):
    """signoff/pending: {spec row: reason} and the other open parts as (name, reason)."""
    rows, parts = {}, []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.strip().partition(" ")
            if ":spec:" in name:
                rows[name.split(":spec:", 1)[1]] = reason.strip()
            else:
                parts.append((name, reason.strip()))
    return rows, parts


def check_rows(rows, values, units, pending):
    """Every row at every place it must be measured, in its unit; a row missing only where signoff/pending lists it."""
    known = {(row.name, where) for row in rows for where in row.wheres()}
    if stray := sorted(set(values) - known):
        raise RecordError(f"values.csv holds {stray[0][0]} at {stray[0][1]}, which the configuration does not ask for")
    for row in rows:
        if row.name in units and units[row.name] != row.unit:
            raise RecordError(f"values.csv gives {row.name} in {units[row.name]!r}, the configuration in {row.unit!r}")
        missing = [where for where in row.wheres() if (row.name, where) not in values]
        if missing and row.name not in pending:
            raise RecordError(f"values.csv has no {row.name} at {missing[0]}, and signoff/pending does not list it")


# the document

def number(value):
    return f"{value:.4g}"


def cell(text):
    """Text for a table cell."""
    return text.replace("|", "\\|")


class Run:
    """A finished run folder, read and checked once."""

    def __init__(self, folder, config, pending_path, commit):
        self.folder, self.commit = pathlib.Path(folder), commit
        self.corners, self.rows = load_config(config)
        self.pending, self.open_parts = read_pending(pending_path)
        self.values, units = read_values(self.folder / "spec" / "values.csv")
        check_rows(self.rows, self.values, units, self.pending)
        self.marks = {}
        for row in self.rows:
            for where in row.wheres():
                if (row.name, where) in self.values:
                    cells = "" if row.bench == "model" and row.quantity not in MODEL_TRANSISTOR_FIGURES else self.cells(row.bench, where)
                    self.marks[row.name, where] = marking(row.bench, cells, row.quantity)
        self.models = {corner: read_model(path) for corner in self.corners
                       if (path := self.path("model", corner, "model.json", must=self.has_bench("model", corner)))}

    def has_bench(self, bench, where):
        return any(row.bench == bench and (row.name, where) in self.values for row in self.rows)

    def path(self, bench, where, name, must=True):
        """A file a bench's run wrote; a run that gave a row must have it."""
        path = self.folder / "spec" / bench / folder_name(where) / name
        if must and not path.is_file():
            raise RecordError(f"{path} is missing")
        return path if path.is_file() else None

    def cells(self, bench, where):
        return self.path(bench, where, "cells.spice").read_text()


def value_text(run, row, where):
    found = run.values.get((row.name, where))
    if found is None:
        return "no figure"
    return number(found[worst(found, row.low, row.high)])


def row_status(run, row):
    found = [value for where in row.wheres() for value in run.values.get((row.name, where), [])]
    if len(found) < len(row.wheres()):
        status = "no figure" if not found else "incomplete"
    else:
        status = "met" if min(margin(value, row.low, row.high) for value in found) >= 0 else "missed"
    status += " (stretch)" * row.stretch
    return status + " (pending)" * (row.name in run.pending)


def row_marks(run, row):
    return ", ".join(sorted({run.marks[row.name, where] for where in row.wheres() if (row.name, where) in run.marks})) or "no run"


def corner_table(run, rows):
    corners = run.corners
    lines = ["| row | what it measures | limit | unit | " + " | ".join(corners) + " | status | from | bench |",
             "|---" * (7 + len(corners)) + "|"]
    for row in rows:
        cells = []
        for corner in corners:
            places = [place for place in row.places if place.split(" ")[0] == corner]
            texts = [value_text(run, row, place) + "".join(f" at {part}" for part in place.split(" ")[1:]) for place in places]
            cells.append("; ".join(texts) or "-")
        lines.append(f"| {row.name} | {cell(row.about)} | {row.limit()} | {row.unit} | " + " | ".join(cells)
                     + f" | {row_status(run, row)} | {row_marks(run, row)} | {row.bench} |")
    return lines


def sample_table(run, rows):
    count = max(row.samples for row in rows)
    lines = ["| row | limit | unit | place | " + " | ".join(f"sample {seed}" for seed in range(1, count + 1))
             + " | worst | status | from | bench |", "|---" * (8 + count) + "|"]
    for row in rows:
        for place in row.places:
            wheres = [f"{place} sample {seed}" for seed in range(1, row.samples + 1)]
            found = [value for where in wheres for value in run.values.get((row.name, where), [])]
            texts = [value_text(run, row, where) for where in wheres] + [""] * (count - row.samples)
            worst_text = number(found[worst(found, row.low, row.high)]) if found else "no figure"
            lines.append(f"| {row.name} | {row.limit()} | {row.unit} | {place} | " + " | ".join(texts)
                         + f" | {worst_text} | {row_status(run, row)} | {row_marks(run, row)} | {row.bench} |")
    return lines


def tune_table(run):
    """The search's result in every run of the ac bench, and of the im3 bench's samples."""
    lines = ["| bench | corner | V_ctr (V) | code | centre (MHz) | AC runs |", "|---" * 6 + "|"]
    seen = []
    for row in run.rows:
        if row.bench in ("ac", "im3") and (row.bench == "ac") != bool(row.samples):
            seen += [(row.bench, where) for where in row.wheres() if (row.name, where) in run.values and (row.bench, where) not in seen]
    if not seen:
        raise RecordError("no run of the ac bench to give the search's results")
    for bench, where in seen:
        tune = read_tune(run.path(bench, where, "run.log"))
        lines.append(f"| {bench} | {where} | {tune['vctr']:.3f} | {tune['code']} | {tune['centre'] / 1e6:.3f} | {tune['runs']} |")
    return lines


def pins_table(readme):
    """The pins table of README.md."""
    section = re.search(r"^## Pins\n\n((?:\|.*\n)+)", pathlib.Path(readme).read_text(), re.M)
    if not section:
        raise RecordError(f"{readme} has no pins table under '## Pins'")
    return section.group(1).rstrip("\n").split("\n")


# plots

def axes(title, xlabel, ylabel, columns=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(1, columns, figsize=(6, 3.5), squeeze=False)
    figure.suptitle(title, fontsize=9)
    for one in axis[0]:
        one.set_xlabel(xlabel)
        one.grid(True, alpha=0.3)
    axis[0][0].set_ylabel(ylabel)
    return figure, axis[0][0] if columns == 1 else axis[0]


def save(figure, path):
    import matplotlib.pyplot as plt

    if figure.axes[0].get_legend_handles_labels()[0]:
        figure.axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_response(run, path):
    figure, axis = axes("response after centring and trim", "frequency (MHz)", "gain (dB)")
    lines = ["| corner | lower -3 dB edge (MHz) | upper -3 dB edge (MHz) | centre (MHz) | -3 dB width (MHz) | gain at 80 MHz (dB) |",
             "|---" * 6 + "|"]
    for corner, colour in zip(run.corners, COLOURS):
        frequency, gain = read_gain_curve(run.path("ac", corner, "ac_response.txt"))
        low, high = edges_3db(frequency, gain)
        lines.append(f"| {corner} | {low / 1e6:.2f} | {high / 1e6:.2f} | {(low + high) / 2e6:.2f} | {(high - low) / 1e6:.2f} "
                     f"| {at(frequency, gain, 80e6):.2f} |")
        axis.plot(frequency / 1e6, gain, color=colour, label=f"{corner}, transistors")
        if corner in run.models:
            model = run.models[corner]["response"]
            axis.plot(model["freq_hz"] / 1e6, model["gain_db"], color=colour, linestyle="--", label=f"{corner}, model")
    axis.axvspan(78, 82, color="green", alpha=0.1)
    for edge in (60, 100):
        axis.axvline(edge, color="grey", linestyle=":")
    save(figure, path)
    return lines


def plot_im3(run, path):
    figure, axis = axes("IM3 against tone amplitude, tones at 79 and 81 MHz", "amplitude per tone (mV peak)", "IM3 (dBc)")
    for corner, colour in zip(run.corners, COLOURS):
        if corner in run.models:
            model = run.models[corner]["im3_vs_amplitude"]
            axis.plot(model["tone_mv"], model["im3_dbc"], color=colour, linestyle="--", label=f"{corner}, model")
        points = [(TONE_MV[row.bench], value) for row in run.rows if row.bench in TONE_MV and row.quantity == "im3_dbc"
                  and not row.samples for value in run.values.get((row.name, corner), [])]
        if not points:
            raise RecordError(f"no IM3 figure of the im3 or im3_big bench at {corner}")
        axis.plot(*zip(*sorted(set(points))), "o", color=colour, label=f"{corner}, transistors")
    samples = [(TONE_MV[row.bench], value) for row in run.rows if row.bench in TONE_MV and row.quantity == "im3_dbc"
               and row.samples for where in row.wheres() for value in run.values.get((row.name, where), [])]
    if samples:
        axis.plot(*zip(*samples), "x", color="grey", label="mismatch samples")
    axis.axhline(-40, color="grey", linestyle=":")
    save(figure, path)


def plot_tuning(run, path):
    figure, axis = axes("model: centre frequency against V_ctr", "V_ctr (V)", "centre (MHz)")
    for corner, colour in zip(run.corners, COLOURS):
        if corner in run.models:
            sweep = run.models[corner]["vctr_sweep"]
            axis.plot(sweep["vctr"], sweep["fc_mhz"], color=colour, label=f"{corner}, model")
        tune = read_tune(run.path("ac", corner, "run.log"))
        axis.plot([tune["vctr"]], [tune["centre"] / 1e6], "o", color=colour, label=f"{corner}, ac bench's search")
    axis.axhline(80, color="grey", linestyle=":")
    save(figure, path)


def plot_noise(run, path):
    figure, axis = axes("noise referred to the 1 kOhm source", "frequency (MHz)", "noise (nV/rtHz)")
    for corner, colour in zip(run.corners, COLOURS):
        frequency, density = read_noise(run.path("noise", corner, "noise_density.txt"))
        axis.plot(frequency / 1e6, density, color=colour, label=f"{corner}, transistors")
        if corner in run.models:
            model = run.models[corner]["noise"]
            axis.plot(model["freq_hz"] / 1e6, model["vn_nv"], color=colour, linestyle="--", label=f"{corner}, model")
    axis.plot([80], [180], "v", color="grey", label="limit at 80 MHz")
    axis.set_yscale("log")
    save(figure, path)


def plot_trim(run, path, target):
    figure, (axis, gain_axis) = axes("trim codes at each corner's centred V_ctr", "code", "kQ", columns=2)
    for corner, colour in zip(run.corners, COLOURS):
        kq, gain = read_trim(run.path("trim", corner, "trim_codes.txt"))
        chosen = read_tune(run.path("trim", corner, "run.log"))["code"]
        axis.plot(range(8), kq, "o-", color=colour, label=corner)
        gain_axis.plot(range(8), gain, "o-", color=colour)
        for one, curve in ((axis, kq), (gain_axis, gain)):
            one.plot([chosen], [curve[chosen]], "s", color=colour, markersize=10, fillstyle="none")
    axis.axhspan(0.85, 1.2, color="green", alpha=0.1)
    gain_axis.axhline(target, color="grey", linestyle=":")
    gain_axis.set_ylabel("gain at 80 MHz (dB)")
    save(figure, path)


# the datasheet

def write(run, output, plots, display):
    """Write the datasheet and its plots; display is how the run folder is named in the text."""
    plots.mkdir(parents=True, exist_ok=True)
    relative = os.path.relpath(plots, output.parent)
    layout = plots / "gm_main_layout.png"
    if not layout.is_file():
        raise RecordError(f"{layout} is missing (tools/plot_layout.py draws it)")
    target = tune_target(ROOT / "benches" / "tune.inc")
    corners = ", ".join(run.corners)

    def dashed(what):
        if not run.models:
            return "; the run holds no `model.json`, so no model curve is drawn"
        return f"; the model's {what} at {', '.join(run.models)} (bench model, `model.json`; {MODEL}), dashed"
    response_lines = plot_response(run, plots / "datasheet_response.png")
    plot_im3(run, plots / "datasheet_im3.png")
    plot_noise(run, plots / "datasheet_noise.png")
    plot_trim(run, plots / "datasheet_trim.png", target)
    if run.models:
        plot_tuning(run, plots / "datasheet_tuning.png")
    idd = [row for row in run.rows if row.name == "idd"]
    current = f" It draws {value_text(run, idd[0], 'tt')} mA from the supply at tt after power-up." if idd else ""

    text = [
        "# HACIF datasheet",
        "",
        f"Generated by `tools/datasheet.py` from the signoff run in `{display}` (commit {run.commit})"
        + (" and from the filter's Python model (the `model` bench of that run)" if run.models else
           ", which holds no run of the filter's Python model") + "; do not edit it by hand.",
        "",
        "## What HACIF is",
        "",
        "HACIF is an 80 MHz IF band-pass filter for the IF strip of a heterodyne transceiver in IHP SG13G2, "
        "built from sg13_lv devices at 1.2 V. You use it in place of an off-chip SAW filter and its 50-ohm "
        "driver: you feed it from the mixer (a 1 kOhm differential source) and load each output with 0.5 pF. "
        "It is a fourth-order Gm-C filter of two gyrator-C resonators coupled by a negative transconductance. "
        "You tune its centre with V_ctr and set its Q with a 3-bit trim code. Each transconductor has two "
        "pseudo-differential wings whose G''m have opposite signs, so that their third-order terms cancel at "
        f"the output.{current} With calen high (calibration) the input and coupling cells are cut, each "
        "resonator oscillates at its own frequency and gives a clock (r1clk, r2clk), and a 10-bit DAC sets V_ctr "
        "from a code; the tuning logic that counts the clocks and chooses the code is not part of this release, "
        "so every filter figure below is taken in manual mode (calen low) except those of the cal and cal_tone benches, which run one calibration transient each.",
        "",
        "## Pins",
        "",
        *pins_table(ROOT / "README.md"),
        "",
        "## Results",
        "",
        f"Every figure below comes from the run in `{display}` on commit {run.commit}. A figure's run is the bench "
        "named in its line at the corner of its column; a figure measured under a changed condition (such as "
        "another temperature) names it beside the value, and a dash marks a corner at which the row is not taken. "
        f"The column \"from\" names the netlists: \"{EXTRACTED}\" for the filter's benches (gm_main's extracted "
        f"netlist in every instance, the other blocks from their SPICE), \"{SCHEMATIC}\" for benches of blocks alone, "
        f"and \"{MODEL}\" for the Python model. Where a row was measured more than once in a run, the worst value is "
        "shown.",
        "",
        "### Rows of the specification",
        "",
        *corner_table(run, [row for row in run.rows if row.locked and not row.samples]),
        "",
        "### Rows of the project",
        "",
        *corner_table(run, [row for row in run.rows if not row.locked and not row.samples]),
        "",
    ]
    sampled = [row for row in run.rows if row.samples]
    if sampled:
        text += ["### Mismatch samples", "",
                 "These rows run over fixed-seed mismatch samples at the corners shown; the worst sample judges the row.", "",
                 *sample_table(run, sampled), ""]
    if run.models:
        text += ["### The model against the transistors", "",
                 "The `model` bench writes these figures at each corner it ran. All come from the model except "
                 f"im3_tran_dbc, the transistors' IM3 ({EXTRACTED}) that the model is compared with.", "",
                 "| corner | V_ctr (V) | code | " + " | ".join(MODEL_FIGURES) + " |", "|---" * (3 + len(MODEL_FIGURES)) + "|"]
        for corner, model in run.models.items():
            text.append(f"| {corner} | {float(model['vctr']):.3f} | {model['code']} | "
                        + " | ".join(number(model["figures"][key]) for key in MODEL_FIGURES) + " |")
        text.append("")
    text += [
        "## Centring V_ctr and choosing the trim code",
        "",
        "You centre the filter and set its Q once for your process, supply and temperature, as every filter bench "
        "does before it measures (`benches/tune.inc`):",
        "",
        "1. Set code 3 and V_ctr 0.70 V. Sweep the AC response over 50 to 110 MHz, and take the centre as the "
        "midpoint of the two edges 3 dB below the peak. Move V_ctr by the centre's error over the slope of the last "
        "two steps, within 0.40 to 1.00 V, until the centre is within 0.05 MHz of 80 MHz. When an edge lies outside "
        "the sweep, sweep 10 to 300 MHz at the same V_ctr.",
        f"2. At that V_ctr, measure the 80 MHz gain at each of the eight codes, and keep the code whose gain is nearest "
        f"20 log10(gin / 2J) = {target:.2f} dB (a lower code on a tie within 0.01 dB).",
        "3. Centre again with that code, as in step 1.",
        "",
        f"The search took these V_ctr and codes in the run (`run.log` of each bench's run, commit {run.commit}; "
        f"{EXTRACTED}):",
        "",
        *tune_table(run),
        "",
        "## Curves",
        "",
        f"Each plot is made from the run in `{display}` on commit {run.commit}.",
        "",
        f"![response]({relative}/datasheet_response.png)",
        "",
        f"The response over 40 to 120 MHz after the search at {corners} (bench ac, `ac_response.txt` of each corner's "
        f"run; {EXTRACTED}), solid{dashed('response')}. "
        "The shaded band is 78 to 82 MHz; the dotted lines mark 60 and 100 MHz. The edges below are read from the "
        "same curves:",
        "",
        *response_lines,
        "",
        f"![IM3]({relative}/datasheet_im3.png)",
        "",
        f"IM3 against the amplitude of each tone: the dots are the transistors at {corners} (bench im3 at 25 mV "
        f"peak per tone, 50 mVpp, and bench im3_big at 50 mV, 100 mVpp; {EXTRACTED})"
        + ", the crosses the im3 bench's mismatch samples" * any(row.samples and row.bench in TONE_MV for row in run.rows)
        + f"{dashed('IM3')}. The dotted line is the -40 dBc limit.",
        "",
    ]
    if run.models:
        text += [f"![tuning]({relative}/datasheet_tuning.png)", "",
                 f"The model's centre frequency against V_ctr at {', '.join(run.models)} (bench model, `model.json`; "
                 f"{MODEL}); the dots are the V_ctr and centre that the ac bench's search found at {corners} "
                 f"({EXTRACTED}).", ""]
    else:
        text += ["The run holds no `model.json`, so the model's tuning curve is not drawn.", ""]
    text += [
        f"![noise]({relative}/datasheet_noise.png)",
        "",
        f"Noise referred to the 1 kOhm differential source over 40 to 120 MHz (bench noise, `.noise` written to "
        f"`noise_density.txt`; {EXTRACTED}), solid{dashed('density')}. "
        "The triangle marks the 180 nV/rtHz limit at 80 MHz.",
        "",
        f"![trim]({relative}/datasheet_trim.png)",
        "",
        f"kQ (left) and the 80 MHz gain (right) at each code, at each corner's centred V_ctr (bench trim, "
        f"`trim_codes.txt`; {EXTRACTED}). The squares mark the code the search chose; the shaded band is the "
        f"kq row's 0.85 to 1.2 and the dotted line the {target:.2f} dB gain target.",
        "",
        "## Layout",
        "",
        f"![gm_main layout]({relative}/gm_main_layout.png)",
        "",
        "gm_main as drawn by `layout/gm_main.py` (plotted by `tools/plot_layout.py` from the GDS); its extracted "
        "netlist stands in every gm_main instance of the filter benches above.",
        "",
        "## Open items",
        "",
        "These rows and parts are listed in `signoff/pending`:",
        "",
        *[f"- {name}: {reason}" for name, reason in sorted(run.pending.items())],
        *[f"- {name}: {reason}" for name, reason in run.open_parts],
        "",
    ]
    output.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/hacif", help="the finished signoff run folder")
    parser.add_argument("--commit", required=True, help="the commit the run was made on")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "hacif.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    try:
        run = Run(args.run, args.config, args.pending, args.commit)
        write(run, pathlib.Path(args.out), pathlib.Path(args.plots), args.run)
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} and its plots in {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
