"""Calibration SAR cases (benches/cal_sar.inc) on a toy DAC and two oscillator lines"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
WINDOW = 10e-6


def expected(f1a, f2a, s1, s2, target, lsb=1e-3, va=0.5):
    """The logic's SAR by brute force: the largest code whose summed count is below the target."""
    def counts(code):
        v = 0.3 + lsb * code
        return math.floor(2 * WINDOW * (f1a + s1 * (v - va))) + math.floor(2 * WINDOW * (f2a + s2 * (v - va)))
    below = [code for code in range(1024) if counts(code) < target]
    return max(below) if below else 0


def run(tmp_path, f1a, f2a, s1, s2, target, lsb="1m"):
    """Runs the SAR include on the toy; returns the selected code and its V_ctr."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = (CASES / "cal_sar_toy.sp").read_text()
    for name, value in (("f1a", f1a), ("f2a", f2a), ("cal_s1", s1), ("cal_s2", s2), ("cal_target", target)):
        text, count = re.subn(rf"^let {name} = \S+$", f"let {name} = {value}", text, flags=re.MULTILINE)
        assert count == 1, name
    text = text.replace(".param lsb=1m", f".param lsb={lsb}")
    text = text.replace("../../benches/cal_sar.inc", str(CASES.parent.parent / "benches" / "cal_sar.inc"))
    deck = tmp_path / "toy.sp"
    deck.write_text(text)
    # cal_sar.inc includes cal_bits.inc beside it; ngspice resolves it from the include's folder
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120).stdout
    code = re.search(r"^cal_code\s*=\s*(\S+)", out, re.MULTILINE)
    vctr = re.search(r"^cal_vctr_v\s*=\s*(\S+)", out, re.MULTILINE)
    assert code and vctr, out[-2000:]
    return int(round(float(code.group(1)))), float(vctr.group(1))


def test_equal_lines(tmp_path):
    print("equal resonators, 80 MHz at code 299.88: the code below, 299")
    code, vctr = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200)
    assert code == expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3200) == 299
    assert abs(vctr - 0.599) < 1e-6


def test_unequal_lines_both_orders(tmp_path):
    print("resonators 1 MHz apart, then swapped: the same code, set by their mean")
    first, _ = run(tmp_path, 69.5123e6, 70.5123e6, 100e6, 100e6, 3200)
    second, _ = run(tmp_path, 70.5123e6, 69.5123e6, 100e6, 100e6, 3200)
    assert first == second == expected(69.5123e6, 70.5123e6, 100e6, 100e6, 3200) == 299


def test_unequal_slopes(tmp_path):
    print("slopes of 80 and 100 MHz/V: the code the brute force gives, not the one of two equal 100 MHz/V lines")
    code, _ = run(tmp_path, 70.0123e6, 70.0123e6, 80e6, 100e6, 3180)
    assert code == expected(70.0123e6, 70.0123e6, 80e6, 100e6, 3180)
    assert code != expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3180)


def test_target_beyond_the_range(tmp_path):
    print("a target above the top code's count: every bit kept, code 1023; below code 0's: code 0")
    top, _ = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 9000)
    bottom, _ = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 1000)
    assert (top, bottom) == (1023, 0)


def test_half_lsb_dac(tmp_path):
    print("a DAC of half the step: twice the code for the same V_ctr")
    code, vctr = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200, lsb="0.5m")
    assert code == expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3200, lsb=0.5e-3) == 599
    assert abs(vctr - 0.5995) < 1e-6
