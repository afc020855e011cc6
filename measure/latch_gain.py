"""Gain of the check tone in windows of a start-up record, each against a reference window"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.im3 import RecordError, read_record, tone_gain_db  # noqa: E402


def window_gains(output, source, frequency, reference, checks):
    """The reference window's tone gain, each check window's, and the largest difference, in dB."""
    if not checks:
        raise RecordError("no check window")
    reference_db = tone_gain_db(output, source, frequency, *reference)
    check_db = [tone_gain_db(output, source, frequency, *window) for window in checks]
    return reference_db, check_db, max(abs(gain - reference_db) for gain in check_db)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="where the deck wrote latch_out.txt and latch_in.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=80e6)
    parser.add_argument("--reference", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--check", type=float, nargs=2, action="append", default=[], metavar=("START", "STOP"))
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        output = read_record(os.path.join(folder, "latch_out.txt"))
        source = read_record(os.path.join(folder, "latch_in.txt"))
        reference_db, check_db, error_db = window_gains(output, source, args.frequency, args.reference, args.check)
    except RecordError as error:
        print(f"latch_gain: {error}", file=sys.stderr)
        return 1
    print(f"gain_ref_db = {reference_db:.3f}")
    print(f"gain_tone_db = {min(check_db):.3f}")
    print(f"gain_err_db = {error_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
