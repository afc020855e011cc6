"""Closed-resonator IM3 and common-mode beat cases"""

import math
import pathlib

import numpy as np
import pytest

from measure import resonator_im3 as closed
from measure.im3 import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
F1, F2 = 79e6, 81e6
F0 = 80e6


def band_pass(q, frequencies):
    """A parallel resonator's response, unity at F0."""
    return 1 / (1 + 1j * q * (frequencies / F0 - F0 / frequencies))


def write_response(path, q, start=70e6, stop=90e6, count=401):
    frequencies = np.linspace(start, stop, count)
    response = band_pass(q, frequencies)
    np.savetxt(path, np.column_stack([frequencies, response.real, response.imag]))
    return path


def record(lines, offset=0.0, duration=1.5e-6, step=100e-12):
    """A record of the given {frequency: amplitude} lines about an offset."""
    time = step * np.arange(round(duration / step) + 1)
    return time, offset + sum(a * np.cos(2 * math.pi * f * time + 0.7) for f, a in lines.items())


def write(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]))
    return path


@pytest.mark.parametrize("q", [15.0, 30.0])
def test_resonance_known(q):
    print(f"band-pass of Q {q:g}: centre and Q from its -3 dB edges")
    frequencies = np.linspace(70e6, 90e6, 401)
    centre, found, peak = closed.resonance(frequencies, abs(band_pass(q, frequencies)))
    # edge midpoint of a parallel resonator: F0 sqrt(1 + 1/(4 Q^2)); edge spacing F0 / Q
    midpoint = F0 * math.sqrt(1 + 1 / (4 * q * q))
    assert abs(centre - midpoint) < 5e3
    assert abs(found - midpoint / (F0 / q)) < 0.02 * q / 15
    assert abs(peak - 1) < 1e-3


def test_edge_outside_fails():
    print("a response narrower than the resonance fails")
    frequencies = np.linspace(79e6, 81e6, 41)
    with pytest.raises(RecordError):
        closed.resonance(frequencies, abs(band_pass(15, frequencies)))


@pytest.mark.parametrize("q", [15.0, 30.0])
def test_in_phase_sum_known(q):
    print(f"in-phase sum at 77 MHz, Q {q:g}: 2Q times the response there")
    frequencies = np.linspace(70e6, 90e6, 4001)
    gains = abs(band_pass(q, frequencies))
    expected = 20 * math.log10(2 * q * abs(band_pass(q, np.array([77e6]))[0]))
    assert abs(closed.in_phase_sum_db(frequencies, gains, 77e6, q) - expected) < 0.01


def test_in_phase_sum_outside_fails():
    print("a product outside the response fails")
    frequencies = np.linspace(78e6, 90e6, 401)
    with pytest.raises(RecordError):
        closed.in_phase_sum_db(frequencies, abs(band_pass(15, frequencies)), 77e6, 15)


def phasors(lower_dbc, upper_dbc):
    return {"f1": 1.0, "f2": 2.0, "lower": 10 ** (lower_dbc / 20), "upper": 2 * 10 ** (upper_dbc / 20)}


@pytest.mark.parametrize("first, second", [((-50, -60), (-62, -52)), ((-62, -52), (-50, -60))])
def test_referred_im3_worst(first, second):
    print(f"nodes {first} and {second} dBc: each node's worse sideband, and the worst referred")
    nodes, cell = closed.referred_im3({"a": phasors(*first), "b": phasors(*second)}, {"lower": 20.0, "upper": 26.0})
    assert abs(nodes["a"] - max(first)) < 1e-9 and abs(nodes["b"] - max(second)) < 1e-9
    # -50 - 20 = -70 against -52 - 26 = -78: the lower sideband's node wins
    assert abs(cell - -70.0) < 1e-9


@pytest.mark.parametrize("lower, upper", [(-70.0, -80.0), (-80.0, -70.0)])
def test_referred_im3_sideband_sums(lower, upper):
    print(f"one node at {lower} / {upper} dBc, sums 30 / 20 dB: each sideband less its own sum")
    _, cell = closed.referred_im3({"a": phasors(lower, upper)}, {"lower": 30.0, "upper": 20.0})
    assert abs(cell - max(lower - 30, upper - 20)) < 1e-9


def test_referred_im3_missing_tone_fails():
    print("a node record with no tone fails")
    with pytest.raises(RecordError):
        closed.referred_im3({"a": {"f1": 0.0, "f2": 1.0, "lower": 1e-3, "upper": 1e-3}}, {"lower": 0, "upper": 0})


@pytest.mark.parametrize("low, high", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_beat_amplitudes_known(low, high):
    print(f"common mode with {low:g} V at 2 MHz and {high:g} V at 160 MHz over a 0.5 V level")
    time, signal = record({F2 - F1: low, F1 + F2: high, F1: 2e-3, 2 * F1: 1e-3}, offset=0.5)
    beats = closed.beat_amplitudes(time, signal, F1, F2, 1e-6, 0.5e-6)
    assert abs(beats["difference"] - low) < 0.01 * low
    assert abs(beats["sum"] - high) < 0.01 * high


def test_beat_short_record_fails():
    print("a record shorter than settling plus window fails")
    time, signal = record({F2 - F1: 1e-3}, duration=1.2e-6)
    with pytest.raises(RecordError):
        closed.beat_amplitudes(time, signal, F1, F2, 1e-6, 0.5e-6)


def write_run(folder, im3_dbc=-50.0, q=15.0):
    """A closed-resonator run's files: both nodes with 31.5 mV tones and products at im3_dbc."""
    write_response(folder / "res_ac.txt", q)
    product = 31.5e-3 * 10 ** (im3_dbc / 20)
    for node in ("a", "b"):
        write(folder / f"im3_{node}.txt", *record({F1: 31.5e-3, F2: 31.5e-3, 2 * F1 - F2: product, 2 * F2 - F1: product}))
        write(folder / f"cm_{node}.txt", *record({F2 - F1: 0.2e-3, F1 + F2: 0.1e-3}, offset=0.55))


def test_command_prints_figures(tmp_path, capsys):
    print("products at -50 dBc in a Q 15 resonator refer to -50 dBc less the in-phase sum")
    write_run(tmp_path)
    assert closed.main(["--folder", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    frequencies = np.linspace(70e6, 90e6, 401)
    gains = abs(band_pass(15, frequencies))
    _, q, _ = closed.resonance(frequencies, gains)
    sums = [closed.in_phase_sum_db(frequencies, gains, f, q) for f in (2 * F1 - F2, 2 * F2 - F1)]
    assert abs(float(out["im3_dbc"]) - -50.0) < 0.05
    assert abs(float(out["im3_cell_dbc"]) - (-50.0 - min(sums))) < 0.05
    assert abs(float(out["res_q"]) - 15) < 0.1
    assert abs(float(out["beat2_a_mv"]) - 0.2) < 0.005 and abs(float(out["beat160_b_mv"]) - 0.1) < 0.005


def test_command_missing_beat_record_fails(tmp_path):
    print("a missing common-mode record fails")
    write_run(tmp_path)
    (tmp_path / "cm_b.txt").unlink()
    assert closed.main(["--folder", str(tmp_path)]) == 1


def test_command_garbled_response_fails(tmp_path):
    print("a garbled AC response fails")
    write_run(tmp_path)
    (tmp_path / "res_ac.txt").write_text((CASES / "garbled_record.txt").read_text())
    assert closed.main(["--folder", str(tmp_path)]) == 1
