"""Check-tone gain cases for the forced-latch benches"""

import math

import numpy as np
import pytest

from measure import latch_gain

F = 80e6
REFERENCE = (1.1e-6, 1.5e-6)
CHECKS = [(2.4e-6, 2.8e-6), (3.7e-6, 4.1e-6)]


def records(late_gain, early_gain=0.02, ringing=0.0):
    """Source and output records of a 100 mV tone whose gain steps from early_gain to late_gain at
    2 us, with an optional slow ring at 55 MHz on the output."""
    time = np.arange(0, 4.1e-6 + 1e-13, 200e-12)
    source = 0.1 * np.sin(2 * math.pi * F * time)
    gain = np.where(time < 2e-6, early_gain, late_gain)
    output = gain * 0.1 * np.sin(2 * math.pi * F * time + 0.7) + ringing * np.cos(2 * math.pi * 55e6 * time)
    return (time, output), (time, source)


def write(folder, output, source):
    np.savetxt(folder / "latch_out.txt", np.column_stack(output))
    np.savetxt(folder / "latch_in.txt", np.column_stack(source))


def test_known_gains():
    print("a gain of 0.02 (-33.98 dB) falling to 0.01: 6.02 dB down in both checks")
    reference, checks, error = latch_gain.window_gains(*records(0.01), F, REFERENCE, CHECKS)
    assert abs(reference - 20 * math.log10(0.02)) < 0.02
    assert all(abs(gain - 20 * math.log10(0.01)) < 0.02 for gain in checks)
    assert abs(error - 20 * math.log10(2)) < 0.02


@pytest.mark.parametrize("late_gain", [0.01, 0.04])
def test_rise_and_fall_both_count(late_gain):
    print(f"a gain that moves to {late_gain} from 0.02 counts as 6.02 dB, up or down")
    _, _, error = latch_gain.window_gains(*records(late_gain), F, REFERENCE, CHECKS)
    assert abs(error - 20 * math.log10(2)) < 0.02


def test_worse_check_reported():
    print("checks at 0.02 and 0.04: the worse, 6.02 dB, is reported whichever comes first")
    output, source = records(0.04)
    first = latch_gain.window_gains(output, source, F, REFERENCE, [CHECKS[0], REFERENCE])[2]
    second = latch_gain.window_gains(output, source, F, REFERENCE, [REFERENCE, CHECKS[0]])[2]
    assert abs(first - 20 * math.log10(2)) < 0.02 and abs(second - first) < 1e-9


def test_ring_far_from_the_tone_rejected():
    print("a 55 MHz ring ten times the output tone moves the 80 MHz gain by under 0.1 dB")
    _, _, error = latch_gain.window_gains(*records(0.02, ringing=0.02), F, REFERENCE, CHECKS)
    assert error < 0.1


def test_command(tmp_path, capsys):
    print("the command prints the three figures")
    write(tmp_path, *records(0.01))
    argv = ["--folder", str(tmp_path), "--reference", "1.1e-6", "1.5e-6", "--check", "2.4e-6", "2.8e-6"]
    assert latch_gain.main(argv) == 0
    out = capsys.readouterr().out
    assert "gain_err_db = 6.021" in out and "gain_ref_db = -33.979" in out


def test_missing_record_fails(tmp_path):
    print("a missing source record fails")
    output, source = records(0.01)
    np.savetxt(tmp_path / "latch_out.txt", np.column_stack(output))
    assert latch_gain.main(["--folder", str(tmp_path), "--reference", "1.1e-6", "1.5e-6", "--check", "2.4e-6", "2.8e-6"]) == 1


def test_garbled_record_fails(tmp_path):
    print("a garbled output record fails")
    write(tmp_path, *records(0.01))
    (tmp_path / "latch_out.txt").write_text("0 0.1\n1e-9 nan-ish\n")
    assert latch_gain.main(["--folder", str(tmp_path), "--reference", "1.1e-6", "1.5e-6", "--check", "2.4e-6", "2.8e-6"]) == 1


def test_window_past_the_record_fails(tmp_path):
    print("a check window past the record's end fails")
    write(tmp_path, *records(0.01))
    assert latch_gain.main(["--folder", str(tmp_path), "--reference", "1.1e-6", "1.5e-6", "--check", "4.0e-6", "4.4e-6"]) == 1


def test_no_check_fails():
    print("no check window fails")
    with pytest.raises(latch_gain.RecordError):
        latch_gain.window_gains(*records(0.01), F, REFERENCE, [])
