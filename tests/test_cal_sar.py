"""Calibration SAR cases (benches/cal_sar.inc) on a toy DAC and two oscillator lines"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
WINDOW = 10e-6


def expected(f1a, f2a, s1, s2, target, lsb=1e-3, va=0.47, code_a=185):
    """The logic's SAR by brute force: the largest code whose summed count is below the target, each
    code's V_ctr the toy DAC's output less the drop of the first window."""
    drop = 0.3 + lsb * code_a - va

    def counts(code):
        v = 0.3 + lsb * code - drop
        return math.floor(2 * WINDOW * (f1a + s1 * (v - va))) + math.floor(2 * WINDOW * (f2a + s2 * (v - va)))
    below = [code for code in range(1024) if counts(code) < target]
    return max(below) if below else 0


def run(tmp_path, f1a, f2a, s1, s2, target, lsb="1m", va=0.47, code_a=185, cmoff=0, stale=False):
    """Runs the SAR include on the toy; returns its printed figures by name. stale: the bit sources
    keep the calibration transient's step from code a to code a + 50 as their waveform, and every
    operating point goes straight to ngspice's transient operating point, which takes each source's
    waveform at time 0 rather than its dc value."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = (CASES / "cal_sar_toy.sp").read_text()
    values = (("f1a", f1a), ("f2a", f2a), ("cal_s1", s1), ("cal_s2", s2), ("cal_target", target),
              ("cal_va", va), ("cal_code_a", code_a))
    for name, value in values:
        text, count = re.subn(rf"^let {name} = \S+$", f"let {name} = {value}", text, flags=re.MULTILINE)
        assert count == 1, name
    if stale:
        a, b = code_a, code_a + 50
        steps = [f"alter @vds{k}[pwl] = [ 0 {a >> k & 1} 0.84u {a >> k & 1} 0.841u {b >> k & 1} ]"
                 for k in range(10)]
        mark = ("* (a case may leave the calibration transient's code step on the bit sources "
                "here)\n")
        assert mark in text
        text = text.replace(mark, "\n".join(steps + ["optran 0 0 0 100n 10u 0"]) + "\n")
    text = text.replace(".param lsb=1m", f".param lsb={lsb}").replace(".param cmoff=0", f".param cmoff={cmoff}")
    text = text.replace("../../benches/cal_sar.inc", str(CASES.parent.parent / "benches" / "cal_sar.inc"))
    deck = tmp_path / "toy.sp"
    deck.write_text(text)
    # cal_sar.inc includes cal_bits.inc and state.inc beside it; ngspice resolves them from the include's folder
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120).stdout
    names = ("cal_code", "cal_vdac_v", "cal_vcal_v", "cal_drop", "cal_sar_ok", "cal_state_cm_mv")
    figures = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", out, re.MULTILINE)
        assert found, out[-2000:]
        figures[name] = float(found.group(1))
    figures["cal_code"] = int(round(figures["cal_code"]))
    return figures


def test_equal_lines(tmp_path):
    print("equal resonators, 80 MHz at a calibration V_ctr of 0.569877 V: DAC code 284.877, so 284")
    got = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200)
    assert got["cal_code"] == expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3200) == 284
    assert abs(got["cal_vdac_v"] - 0.584) < 1e-6 and abs(got["cal_vcal_v"] - 0.569) < 1e-6
    assert abs(got["cal_drop"] - 0.015) < 1e-9 and got["cal_sar_ok"] == 1 and got["cal_state_cm_mv"] < 1e-6


def test_drop_moves_the_code(tmp_path):
    print("the same oscillator line read with no drop in the first window: each code's V_ctr 15 mV higher, code 269")
    got = run(tmp_path, 71.5123e6, 71.5123e6, 100e6, 100e6, 3200, va=0.485)
    assert got["cal_code"] == expected(71.5123e6, 71.5123e6, 100e6, 100e6, 3200, va=0.485) == 269
    assert abs(got["cal_drop"]) < 1e-9 and got["cal_sar_ok"] == 1


def test_unequal_lines_both_orders(tmp_path):
    print("resonators 1 MHz apart, then swapped: the same code, set by their mean")
    first = run(tmp_path, 69.5123e6, 70.5123e6, 100e6, 100e6, 3200)["cal_code"]
    second = run(tmp_path, 70.5123e6, 69.5123e6, 100e6, 100e6, 3200)["cal_code"]
    assert first == second == expected(69.5123e6, 70.5123e6, 100e6, 100e6, 3200) == 284


def test_unequal_slopes(tmp_path):
    print("slopes of 80 and 100 MHz/V: the code the brute force gives, not the one of two equal 100 MHz/V lines")
    code = run(tmp_path, 70.0123e6, 70.0123e6, 80e6, 100e6, 3180)["cal_code"]
    assert code == expected(70.0123e6, 70.0123e6, 80e6, 100e6, 3180)
    assert code != expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3180)


def test_target_beyond_the_range(tmp_path):
    print("a target above the top code's count: every bit kept, code 1023; below code 0's: code 0")
    top = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 9000)["cal_code"]
    bottom = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 1000)["cal_code"]
    assert (top, bottom) == (1023, 0)


def test_half_lsb_dac(tmp_path):
    print("a DAC of half the step, the first window's code doubled: twice the code for the same V_ctr")
    got = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200, lsb="0.5m", code_a=370)
    code = got["cal_code"]
    assert code == expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3200, lsb=0.5e-3, code_a=370) == 569
    assert abs(got["cal_vcal_v"] - 0.5695) < 1e-6


def test_garbled_first_window(tmp_path):
    print("a first window read as 0 V (a failed measure): a drop of 485 mV, and no valid code")
    got = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200, va=0)
    assert abs(got["cal_drop"] - 0.485) < 1e-9 and got["cal_sar_ok"] == 0


def test_operating_point_off_state(tmp_path):
    print("resonator 1 at 300 mV from vcm in the SAR's operating points: the state figure shows it")
    got = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200, cmoff=0.3)
    assert abs(got["cal_state_cm_mv"] - 300) < 1e-6


def test_transient_operating_point_after_the_step(tmp_path):
    print("the code step left on the bit sources and every op through the transient operating point:")
    print("each trial still reads its own code, 284, not code a's output at every trial (code 1023)")
    got = run(tmp_path, 70.0123e6, 70.0123e6, 100e6, 100e6, 3200, stale=True)
    assert got["cal_code"] == expected(70.0123e6, 70.0123e6, 100e6, 100e6, 3200) == 284
    assert abs(got["cal_vdac_v"] - 0.584) < 1e-6 and got["cal_sar_ok"] == 1
