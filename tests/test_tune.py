"""Centring search cases on a toy band-pass that V_ctr does not move"""

import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def search(tmp_path, fres):
    """Runs benches/tune.inc on the toy with its centre at fres; returns the printed error and the AC runs."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = tmp_path / "toy.sp"
    deck.write_text((CASES / "tune_toy.sp").read_text().replace(".param fres=200meg", f".param fres={fres}")
                    .replace("../../benches/tune.inc", str(CASES.parent.parent / "benches" / "tune.inc")))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120).stdout
    error = re.search(r"search_err_mhz\s*=\s*(\S+)", out)
    runs = re.search(r"after (\d+) AC runs", out)
    assert error and runs, out[-2000:]
    return float(error.group(1)), int(runs.group(1))


def test_edge_beyond_the_narrow_sweep(tmp_path):
    print("a centre at 200 MHz: the wide sweep finds it, V_ctr ends at a limit, the error is its own")
    error, runs = search(tmp_path, "200meg")
    assert 100 < error < 200 and runs <= 30


def test_no_edges_anywhere(tmp_path):
    print("a centre at 500 MHz, beyond the wide sweep: the search reports 1000 MHz, never 80 MHz")
    error, runs = search(tmp_path, "500meg")
    assert error == 1000 and runs <= 30


def test_centred_toy(tmp_path):
    print("a centre at 80.1 MHz that V_ctr cannot move: the search ends on its 30th AC run, 0.1 MHz off")
    error, runs = search(tmp_path, "80meg")
    assert 0.05 < error < 0.2 and runs == 30
