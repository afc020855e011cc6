"""Two-tone IM3 extraction from a transient record"""

import argparse
import math
import os
import sys

import numpy as np


class RecordError(ValueError):
    """The record cannot give a figure."""


def read_record(path):
    """Read an ngspice wrdata file: time in the first column, the signal in the second."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not rows:
        raise RecordError(f"{path} is empty")
    try:
        data = np.array([[float(word) for word in row[:2]] for row in rows])
    except (ValueError, IndexError) as error:
        raise RecordError(f"{path}: a line is not two numbers ({error})") from error
    if data.ndim != 2 or data.shape[1] != 2:
        raise RecordError(f"{path}: a line is not two numbers")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: the record holds a value that is not finite")
    time, signal = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise on every line")
    return time, signal


def tone_phasor(time, signal, frequency):
    """Complex amplitude of one tone, by projection on a Hann-windowed uniform resampling of the window."""
    count = len(time)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    phase = np.exp(-2j * math.pi * frequency * (time - time[0]))
    return 2 * np.sum(signal * window * phase) / np.sum(window)


def tone_amplitude(time, signal, frequency):
    """Amplitude of one tone (see tone_phasor)."""
    return abs(tone_phasor(time, signal, frequency))


def line_phasors(time, signal, f1, f2, window, settle=0.0):
    """Complex amplitudes of the tones and the two third-order products over the last `window` seconds.

    The window must start at or after `settle`, and hold a whole number of periods of the tone
    spacing, so that the four lines fall on bins. Records of one run share the window's start,
    so their phasors can be compared.
    """
    if f2 <= f1 or f1 <= 0:
        raise RecordError("the tones must satisfy 0 < f1 < f2")
    spacing = f2 - f1
    periods = window * spacing
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise RecordError(f"a {window:g} s window is not a whole number of {spacing:g} Hz periods")
    end = time[-1]
    start = end - window
    if start < settle - 1e-15 or start < time[0] - 1e-15:
        raise RecordError(f"the record ends at {end:g} s, too short for {window:g} s after {settle:g} s")
    steps = np.diff(time[time >= start])
    if len(steps) < 8 or steps.max() > 1 / (8 * (2 * f2 - f1)):
        raise RecordError("the record is too coarse for the upper product")
    count = int(round(window * 16 * (2 * f2 - f1)))
    grid = start + window * np.arange(count) / count
    uniform = np.interp(grid, time, signal)
    return {name: tone_phasor(grid, uniform, frequency) for name, frequency in line_frequencies(f1, f2).items()}


def line_frequencies(f1, f2):
    """The two tones and their third-order products, by name."""
    return {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}


def worse_sideband(amplitudes):
    """IM3 in dBc of the worse sideband against its neighbouring tone, from line amplitudes."""
    if min(amplitudes["f1"], amplitudes["f2"]) <= 0:
        raise RecordError("a tone is missing from the record")
    worse = max(amplitudes["lower"] / amplitudes["f1"], amplitudes["upper"] / amplitudes["f2"])
    return 20 * math.log10(max(worse, 1e-12))


def im3(time, signal, f1, f2, window, settle=0.0):
    """IM3 in dBc of the worse sideband against its neighbouring tone, over the last `window` seconds."""
    amplitudes = {name: abs(value) for name, value in line_phasors(time, signal, f1, f2, window, settle).items()}
    return worse_sideband(amplitudes), amplitudes


def read_transfer(path, frequencies):
    """Read an ngspice wrdata file of a complex AC transfer (frequency, real, imaginary) at the given lines."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        data = np.array([[float(word) for word in row[:3]] for row in rows])
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    except (ValueError, IndexError) as error:
        raise RecordError(f"{path}: a line is not three numbers ({error})") from error
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: not a table of frequency, real and imaginary parts")
    transfer = {}
    for name, frequency in frequencies.items():
        row = np.argmin(abs(data[:, 0] - frequency))
        if abs(data[row, 0] - frequency) > 1e3:
            raise RecordError(f"{path} has no line at {frequency:g} Hz")
        transfer[name] = complex(data[row, 1], data[row, 2])
    return transfer


def own_im3(output, source, transfer, f1, f2, window, settle=0.0):
    """IM3 of a stage alone: the output's products less the source's products carried by its transfer.

    output and source are (time, signal) records of one run; transfer maps each line's name to the
    stage's complex small-signal gain there.
    """
    out = line_phasors(*output, f1, f2, window, settle)
    into = line_phasors(*source, f1, f2, window, settle)
    own = {name: abs(out[name] - transfer[name] * into[name]) for name in ("lower", "upper")}
    own.update(f1=abs(out["f1"]), f2=abs(out["f2"]))
    return worse_sideband(own)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/im3.txt)")
    parser.add_argument("--f1", type=float, default=79e6)
    parser.add_argument("--f2", type=float, default=81e6)
    parser.add_argument("--window", type=float, default=1e-6)
    parser.add_argument("--settle", type=float, default=0.5e-6)
    parser.add_argument("--name", default="im3_dbc")
    parser.add_argument("--source", help="record at the stage's input: the figure is then the stage's own IM3")
    parser.add_argument("--transfer", help="the stage's AC transfer at the four lines (with --source)")
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "im3.txt")
    try:
        if bool(args.source) != bool(args.transfer):
            raise RecordError("--source and --transfer go together")
        time, signal = read_record(path)
        value, amplitudes = im3(time, signal, args.f1, args.f2, args.window, args.settle)
        if args.source:
            source = read_record(args.source)
            transfer = read_transfer(args.transfer, line_frequencies(args.f1, args.f2))
            source_value, _ = im3(*source, args.f1, args.f2, args.window, args.settle)
            own = own_im3((time, signal), source, transfer, args.f1, args.f2, args.window, args.settle)
    except RecordError as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    tone = (amplitudes["f1"] + amplitudes["f2"]) / 2
    print(f"tone_mv = {tone * 1e3:.4f}")
    if args.source:
        print(f"{args.name}_source = {source_value:.2f}")
        print(f"{args.name}_output = {value:.2f}")
        value = own
    print(f"{args.name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
