"""Two-tone IM3 extraction from a transient record"""

import argparse
import math
import os
import sys

import numpy as np


class RecordError(ValueError):
    """The record cannot give a figure."""


def read_table(path, width, exact=False):
    """Read an ngspice wrdata file into an array of its first `width` columns (all of them, and
    exactly `width`, where `exact`), failing on a missing, empty, short or non-finite file."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not rows:
        raise RecordError(f"{path} is empty")
    try:
        data = np.array([[float(word) for word in (row if exact else row[:width])] for row in rows])
    except (ValueError, IndexError) as error:
        raise RecordError(f"{path}: a line is not {width} numbers ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise RecordError(f"{path}: a line is not {width} numbers")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: the file holds a value that is not finite")
    return data


def read_record(path):
    """Read an ngspice wrdata file: time in the first column, the signal in the second."""
    data = read_table(path, 2)
    time, signal = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise on every line")
    return time, signal


def read_response(path):
    """Read an ngspice wrdata file of a complex AC vector: frequency, real part, imaginary part.

    Returns the frequencies and the gain magnitudes.
    """
    data = read_table(path, 3, exact=True)
    return data[:, 0], np.hypot(data[:, 1], data[:, 2])


def response_db(frequencies, gains, frequency):
    """The gain in dB at one frequency of an AC response, which must hold that frequency."""
    near = np.abs(frequencies - frequency) <= 1e-6 * frequency
    if not np.any(near):
        raise RecordError(f"the AC response has no point at {frequency:g} Hz")
    gain = gains[near][0]
    if gain <= 0:
        raise RecordError(f"the AC gain at {frequency:g} Hz is zero")
    return 20 * math.log10(gain)


def tone_phasor(time, signal, frequency):
    """Complex amplitude of one tone, by projection on a Hann-windowed uniform resampling of the window."""
    count = len(time)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    phase = np.exp(-2j * math.pi * frequency * (time - time[0]))
    return 2 * np.sum(signal * window * phase) / np.sum(window)


def tone_gain_db(output, source, frequency, start, stop):
    """Gain in dB of one tone from the source record to the output record over start to stop.

    Each record is a (time, signal) pair, resampled to 64 points a period of the tone and projected on the tone.
    """
    for record in (output, source):
        if record[0][0] > start + 1e-15 or record[0][-1] < stop - 1e-15:
            raise RecordError(f"a record does not span {start:g} to {stop:g} s")
    count = int(round((stop - start) * 64 * frequency))
    if count < 64:
        raise RecordError(f"{start:g} to {stop:g} s is shorter than a period of {frequency:g} Hz")
    grid = start + (stop - start) * np.arange(count) / count
    amplitudes = [tone_amplitude(grid, np.interp(grid, *record), frequency) for record in (output, source)]
    if amplitudes[1] <= 0:
        raise RecordError(f"the source holds no tone at {frequency:g} Hz")
    return 20 * math.log10(max(amplitudes[0] / amplitudes[1], 1e-12))


def worst_gain_error(tone_db, ac_db):
    """The largest |tone gain - small-signal gain| over the tones, in dB."""
    if not tone_db or set(tone_db) != set(ac_db):
        raise RecordError("the tone gains and the AC gains are not taken at the same frequencies")
    return max(abs(tone_db[frequency] - ac_db[frequency]) for frequency in tone_db)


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
    return window_phasors(time, signal, line_frequencies(f1, f2), window, f2 - f1, settle)


def window_phasors(time, signal, frequencies, window, spacing, settle=0.0):
    """Complex amplitudes of the named lines over the last `window` seconds, which must hold a
    whole number of periods of `spacing` (every line a multiple of it) and start at or after `settle`."""
    periods = window * spacing
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise RecordError(f"a {window:g} s window is not a whole number of {spacing:g} Hz periods")
    end = time[-1]
    start = end - window
    if start < settle - 1e-15 or start < time[0] - 1e-15:
        raise RecordError(f"the record ends at {end:g} s, too short for {window:g} s after {settle:g} s")
    top = max(frequencies.values())
    steps = np.diff(time[time >= start])
    if len(steps) < 8 or steps.max() > 1 / (8 * top):
        raise RecordError(f"the record is too coarse for {top:g} Hz")
    count = int(round(window * 16 * top))
    grid = start + window * np.arange(count) / count
    uniform = np.interp(grid, time, signal)
    return {name: tone_phasor(grid, uniform, frequency) for name, frequency in frequencies.items()}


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
    data = read_table(path, 3)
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
    parser.add_argument("--gains", action="store_true",
                        help="also compare each tone's gain, from im3_in.txt (the source) beside the record, "
                             "with the small-signal gain in im3_ac.txt there")
    parser.add_argument("--source", help="record at the stage's input: the figure is then the stage's own IM3")
    parser.add_argument("--transfer", help="the stage's AC transfer at the four lines (with --source)")
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "im3.txt")
    try:
        if bool(args.source) != bool(args.transfer):
            raise RecordError("--source and --transfer go together")
        time, signal = read_record(path)
        value, amplitudes = im3(time, signal, args.f1, args.f2, args.window, args.settle)
        if args.gains:
            folder = os.path.dirname(path)
            source = read_record(os.path.join(folder, "im3_in.txt"))
            response = read_response(os.path.join(folder, "im3_ac.txt"))
            stop = time[-1]
            tone_db = {f: tone_gain_db((time, signal), source, f, stop - args.window, stop) for f in (args.f1, args.f2)}
            ac_db = {f: response_db(*response, f) for f in (args.f1, args.f2)}
            error_db = worst_gain_error(tone_db, ac_db)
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
    if args.gains:
        for f in (args.f1, args.f2):
            print(f"tone{f / 1e6:.0f}_db = {tone_db[f]:.3f}")
            print(f"ac{f / 1e6:.0f}_db = {ac_db[f]:.3f}")
        print(f"tone_gain_err_db = {error_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
