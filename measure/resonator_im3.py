"""Two-tone IM3 of a closed resonator, referred to one of its cells, and its common-mode beat"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.im3 import (  # noqa: E402
    RecordError,
    line_frequencies,
    line_phasors,
    read_record,
    read_response,
    window_phasors,
)


def resonance(frequencies, gains):
    """Centre (midpoint of the -3 dB edges), Q (centre over edge spacing) and peak of a band-pass
    magnitude response; both edges must lie inside the sweep."""
    if len(frequencies) < 3 or np.any(np.diff(frequencies) <= 0):
        raise RecordError("the response needs three or more rising frequencies")
    top = int(np.argmax(gains))
    peak = gains[top]
    level = peak / math.sqrt(2)
    below = np.nonzero(gains[:top] < level)[0]
    above = np.nonzero(gains[top:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise RecordError("a -3 dB edge lies outside the response")
    low, high = below[-1], top + above[0]
    f_low = np.interp(level, gains[low:low + 2], frequencies[low:low + 2])
    f_high = np.interp(-level, -gains[high - 1:high + 1], frequencies[high - 1:high + 1])
    centre = (f_low + f_high) / 2
    return centre, centre / (f_high - f_low), peak


def in_phase_sum_db(frequencies, gains, frequency, q):
    """Gain in dB from one cell's IM3 to its resonator's: 2Q for two cells in phase at the
    centre, times the response at the product against its peak."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise RecordError(f"the response does not reach {frequency:g} Hz")
    if q <= 0:
        raise RecordError("Q must be positive")
    return 20 * math.log10(2 * q * np.interp(frequency, frequencies, gains) / gains.max())


def referred_im3(phasors, sums):
    """Each node's worse sideband in dBc, and the worst over nodes and sidebands of a sideband's
    IM3 less its in-phase sum (the cell IM3 that gives the node's products)."""
    nodes, cell = {}, -math.inf
    for name, lines in phasors.items():
        amplitudes = {line: abs(value) for line, value in lines.items()}
        if min(amplitudes["f1"], amplitudes["f2"]) <= 0:
            raise RecordError(f"{name}: a tone is missing from the record")
        lower = 20 * math.log10(max(amplitudes["lower"] / amplitudes["f1"], 1e-12))
        upper = 20 * math.log10(max(amplitudes["upper"] / amplitudes["f2"], 1e-12))
        nodes[name] = max(lower, upper)
        cell = max(cell, lower - sums["lower"], upper - sums["upper"])
    return nodes, cell


def beat_amplitudes(time, signal, f1, f2, window, settle=0.0):
    """Amplitudes of the difference (f2 - f1) and sum (f1 + f2) lines of a common-mode record."""
    level = signal - np.mean(signal[time >= time[-1] - window])
    lines = window_phasors(time, level, {"difference": f2 - f1, "sum": f1 + f2}, window, f2 - f1, settle)
    return {name: abs(value) for name, value in lines.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--nodes", nargs="+", default=["a", "b"], help="node names: im3_NAME.txt, cm_NAME.txt")
    parser.add_argument("--folder", default=folder)
    parser.add_argument("--response", default="res_ac.txt", help="AC response from the input to a node")
    parser.add_argument("--f1", type=float, default=79e6)
    parser.add_argument("--f2", type=float, default=81e6)
    parser.add_argument("--window", type=float, default=1e-6)
    parser.add_argument("--settle", type=float, default=0.5e-6)
    args = parser.parse_args(argv)
    lines = line_frequencies(args.f1, args.f2)
    try:
        frequencies, gains = read_response(os.path.join(args.folder, args.response))
        centre, q, _ = resonance(frequencies, gains)
        sums = {side: in_phase_sum_db(frequencies, gains, lines[side], q) for side in ("lower", "upper")}
        phasors, beats = {}, {}
        for node in args.nodes:
            record = read_record(os.path.join(args.folder, f"im3_{node}.txt"))
            phasors[node] = line_phasors(*record, args.f1, args.f2, args.window, args.settle)
            common = read_record(os.path.join(args.folder, f"cm_{node}.txt"))
            beats[node] = beat_amplitudes(*common, args.f1, args.f2, args.window, args.settle)
        nodes, cell = referred_im3(phasors, sums)
    except RecordError as error:
        print(f"resonator_im3: {error}", file=sys.stderr)
        return 1
    print(f"res_fc_mhz = {centre / 1e6:.4f}")
    print(f"res_q = {q:.3f}")
    for side in ("lower", "upper"):
        print(f"in_phase_{side}_db = {sums[side]:.3f}")
    for node in args.nodes:
        tone = (abs(phasors[node]["f1"]) + abs(phasors[node]["f2"])) / 2
        print(f"tone_{node}_mv = {tone * 1e3:.4f}")
        print(f"im3_{node}_dbc = {nodes[node]:.2f}")
        print(f"beat2_{node}_mv = {beats[node]['difference'] * 1e3:.4f}")
        print(f"beat160_{node}_mv = {beats[node]['sum'] * 1e3:.4f}")
    print(f"im3_dbc = {max(nodes.values()):.2f}")
    print(f"im3_cell_dbc = {cell:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
