"""Centring search cases on a toy band-pass that V_ctr does not move"""

import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def search(tmp_path, fres, cmoff=0):
    """Runs benches/tune.inc on the toy with its centre at fres and resonator 1's common mode cmoff
    from vcm; returns the printed error, the AC runs and the worst common mode (mV)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = tmp_path / "toy.sp"
    deck.write_text((CASES / "tune_toy.sp").read_text().replace(".param fres=200meg", f".param fres={fres}")
                    .replace(".param cmoff=0", f".param cmoff={cmoff}")
                    .replace("../../benches/tune.inc", str(CASES.parent.parent / "benches" / "tune.inc")))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120).stdout
    error = re.search(r"^search_err_mhz\s*=\s*(\S+)", out, re.MULTILINE)
    runs = re.search(r"after (\d+) AC runs", out)
    state = re.search(r"^state_cm_mv\s*=\s*(\S+)", out, re.MULTILINE)
    assert error and runs and state, out[-2000:]
    return float(error.group(1)), int(runs.group(1)), float(state.group(1))


def test_edge_beyond_the_narrow_sweep(tmp_path):
    print("a centre at 200 MHz: the wide sweep finds it, V_ctr ends at a limit, the error is its own")
    error, runs, _ = search(tmp_path, "200meg")
    assert 100 < error < 200 and runs <= 30


def test_no_edges_anywhere(tmp_path):
    print("a centre at 500 MHz, beyond the wide sweep: the search reports 1000 MHz, never 80 MHz")
    error, runs, _ = search(tmp_path, "500meg")
    assert error == 1000 and runs <= 30


def test_centred_toy(tmp_path):
    print("a centre at 80.1 MHz that V_ctr cannot move: the search ends on its 30th AC run, 0.1 MHz off")
    error, runs, _ = search(tmp_path, "80meg")
    assert 0.05 < error < 0.2 and runs == 30


def test_state_within_the_bound(tmp_path):
    print("resonator 1 at 40 mV from vcm, under the 50 mV bound: the search runs as on the quiet toy")
    error, runs, state = search(tmp_path, "80meg", cmoff=0.04)
    assert 0.05 < error < 0.2 and runs == 30 and abs(state - 40) < 1e-6


def test_off_the_working_state(tmp_path):
    print("resonator 1 at 300 mV from vcm at every V_ctr: each centring stops on its first run, 1000 MHz;")
    print("the trim's guess (code 3, then the code its gain points to) is off the state, so it reads all eight")
    error, runs, state = search(tmp_path, "80meg", cmoff=0.3)
    assert error == 1000 and runs == 1 + 2 + 8 + 1 and abs(state - 300) < 1e-6
