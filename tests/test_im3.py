"""IM3 extractor cases"""

import math
import pathlib

import numpy as np
import pytest

from measure import im3 as extractor

CASES = pathlib.Path(__file__).parent / "cases"
F1, F2 = 79e6, 81e6


def two_tone(lines, duration=1.6e-6, step=50e-12, jitter=False):
    """A record holding the given {frequency: amplitude} lines, on a possibly uneven time grid."""
    time = np.arange(0, duration, step)
    if jitter:
        time = time + np.random.default_rng(5).uniform(0, 0.4 * step, len(time))
        time[0] = 0
    signal = sum(amplitude * np.cos(2 * math.pi * frequency * time + 0.3) for frequency, amplitude in lines.items())
    return time, signal


def write(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]))
    return path


def test_cubic_recovered():
    print("cubic two-tone: closed form against the extractor")
    amplitude, a1, a3 = 0.0315, 1.0, -0.8
    time = np.arange(0, 1.6e-6, 50e-12)
    x = amplitude * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    y = a1 * x + a3 * x**3
    expected = 20 * math.log10(abs(0.75 * a3 * amplitude**2 / (a1 + 2.25 * a3 * amplitude**2)))
    value, _ = extractor.im3(time, y, F1, F2, 1e-6, 0.5e-6)
    assert abs(value - expected) < 0.2


def test_cubic_scales_by_factor_two():
    print("doubling a3 raises IM3 by 6 dB")
    time = np.arange(0, 1.6e-6, 50e-12)
    x = 0.03 * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    low, _ = extractor.im3(time, x - 0.5 * x**3, F1, F2, 1e-6, 0.5e-6)
    high, _ = extractor.im3(time, x - 1.0 * x**3, F1, F2, 1e-6, 0.5e-6)
    assert abs(high - low - 20 * math.log10(2)) < 0.2


@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_worse_sideband(lower, upper):
    print(f"unequal sidebands {lower:g} / {upper:g}: the worse one is reported")
    time, signal = two_tone({F1: 1.0, F2: 1.0, 2 * F1 - F2: lower, 2 * F2 - F1: upper}, jitter=True)
    value, amplitudes = extractor.im3(time, signal, F1, F2, 1e-6, 0.5e-6)
    assert abs(value - 20 * math.log10(3e-3)) < 0.2
    assert abs(amplitudes["lower"] - lower) < 1e-4 and abs(amplitudes["upper"] - upper) < 1e-4


def test_sideband_against_its_own_tone():
    print("each sideband is taken against its neighbouring tone")
    time, signal = two_tone({F1: 0.5, F2: 1.0, 2 * F1 - F2: 1e-3, 2 * F2 - F1: 1e-3})
    value, _ = extractor.im3(time, signal, F1, F2, 1e-6, 0.5e-6)
    assert abs(value - 20 * math.log10(2e-3)) < 0.2


def test_truncated_record_fails(tmp_path):
    print("a record shorter than settling plus window fails")
    time, signal = two_tone({F1: 1.0, F2: 1.0}, duration=1.2e-6)
    path = write(tmp_path / "short.txt", time, signal)
    with pytest.raises(extractor.RecordError):
        extractor.im3(*extractor.read_record(path), F1, F2, 1e-6, 0.5e-6)
    assert extractor.main([str(path)]) == 1


def test_garbled_record_fails():
    print("a garbled record fails")
    with pytest.raises(extractor.RecordError):
        extractor.read_record(CASES / "garbled_record.txt")
    assert extractor.main([str(CASES / "garbled_record.txt")]) == 1


def test_missing_record_fails(tmp_path):
    print("a missing record fails")
    assert extractor.main([str(tmp_path / "absent.txt")]) == 1


def test_command_prints_figure(tmp_path, capsys):
    print("the command prints im3_dbc")
    time, signal = two_tone({F1: 1.0, F2: 1.0, 2 * F1 - F2: 1e-4, 2 * F2 - F1: 1e-4})
    path = write(tmp_path / "im3.txt", time, signal)
    assert extractor.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "im3_dbc = -80.00" in out


def write_response(path, gains):
    """An ngspice wrdata file of a complex AC vector with the given {frequency: complex gain}."""
    np.savetxt(path, [[frequency, gain.real, gain.imag] for frequency, gain in gains.items()])
    return path


def test_tone_gain_known():
    print("a tone at half the source's amplitude, phase shifted, reads -6.02 dB")
    time = np.arange(0, 1.6e-6, 50e-12)
    source = (time, 0.025 * np.cos(2 * math.pi * F1 * time) + 0.025 * np.cos(2 * math.pi * F2 * time))
    output = (time, 0.0125 * np.cos(2 * math.pi * F1 * time + 1.0) + 0.05 * np.cos(2 * math.pi * F2 * time - 0.4))
    assert abs(extractor.tone_gain_db(output, source, F1, 0.5e-6, 1.5e-6) - 20 * math.log10(0.5)) < 0.02
    assert abs(extractor.tone_gain_db(output, source, F2, 0.5e-6, 1.5e-6) - 20 * math.log10(2)) < 0.02


def test_tone_gain_outside_record_fails():
    print("a window outside the record fails")
    time = np.arange(0, 1.0e-6, 50e-12)
    record = (time, np.cos(2 * math.pi * F1 * time))
    with pytest.raises(extractor.RecordError):
        extractor.tone_gain_db(record, record, F1, 0.6e-6, 1.6e-6)


@pytest.mark.parametrize("tone_db", [{F1: 1.5, F2: 2.2}, {F1: 2.2, F2: 1.5}])
def test_worst_gain_error(tone_db):
    print(f"tone gains {tone_db} against 2.0 dB: the worse difference, 0.5 dB, is reported")
    assert abs(extractor.worst_gain_error(tone_db, {F1: 2.0, F2: 2.0}) - 0.5) < 1e-9


def test_worst_gain_error_needs_both():
    print("tone gains and AC gains at different frequencies fail")
    with pytest.raises(extractor.RecordError):
        extractor.worst_gain_error({F1: 1.0}, {F2: 1.0})


def test_response_read(tmp_path):
    print("the AC gain at a tone from real and imaginary parts")
    path = write_response(tmp_path / "ac.txt", {F1: 0.6 + 0.8j, 80e6: 1.0 + 0j, F2: -1.2 + 1.6j})
    response = extractor.read_response(path)
    assert abs(extractor.response_db(*response, F1) - 0.0) < 1e-9
    assert abs(extractor.response_db(*response, F2) - 20 * math.log10(2)) < 1e-9
    with pytest.raises(extractor.RecordError):
        extractor.response_db(*response, 82e6)


def test_garbled_response_fails(tmp_path):
    print("a response line with two numbers fails")
    path = tmp_path / "ac.txt"
    path.write_text("79e6 0.5\n81e6 0.5 0.1\n")
    with pytest.raises(extractor.RecordError):
        extractor.read_response(path)


def gain_case(folder, out_gain, ac_gains):
    """Writes im3.txt, im3_in.txt and im3_ac.txt for tones scaled by out_gain through the filter."""
    time, source = two_tone({F1: 0.025, F2: 0.025})
    output = out_gain * source
    write(folder / "im3.txt", time, output)
    write(folder / "im3_in.txt", time, source)
    write_response(folder / "im3_ac.txt", ac_gains)
    return folder / "im3.txt"


def test_command_tone_gain(tmp_path, capsys):
    print("tones at gain 1.26 against AC gains 1.26 at 79 MHz and 1.0 at 81 MHz: 2.01 dB")
    path = gain_case(tmp_path, 1.26, {F1: 1.26 + 0j, 80e6: 1.1 + 0j, F2: 0 + 1.0j})
    assert extractor.main([str(path), "--gains"]) == 0
    out = capsys.readouterr().out
    assert f"tone_gain_err_db = {20 * math.log10(1.26):.3f}" in out


def test_command_tone_gain_missing_source(tmp_path):
    print("--gains without the source record fails")
    path = gain_case(tmp_path, 1.0, {F1: 1 + 0j, F2: 1 + 0j})
    (tmp_path / "im3_in.txt").unlink()
    assert extractor.main([str(path), "--gains"]) == 1


def test_command_tone_gain_missing_response(tmp_path):
    print("--gains without the AC response fails")
    path = gain_case(tmp_path, 1.0, {F1: 1 + 0j, F2: 1 + 0j})
    (tmp_path / "im3_ac.txt").unlink()
    assert extractor.main([str(path), "--gains"]) == 1

def stage_records(own_lower, own_upper, gain=complex(-0.05, 1.1), source_product=2e-3):
    """A source record with its own products, and a stage output carrying them plus products of its own."""
    time = np.arange(0, 1.6e-6, 50e-12)
    lines = {F1: 0.03, F2: 0.03, 2 * F1 - F2: source_product, 2 * F2 - F1: source_product}
    source = sum(a * np.cos(2 * math.pi * f * time + 0.3) for f, a in lines.items())
    output = sum(abs(gain) * a * np.cos(2 * math.pi * f * time + 0.3 + np.angle(gain)) for f, a in lines.items())
    output = output + own_lower * np.cos(2 * math.pi * (2 * F1 - F2) * time + 1.1)
    output = output + own_upper * np.cos(2 * math.pi * (2 * F2 - F1) * time - 0.7)
    transfer = {name: gain for name in ("f1", "f2", "lower", "upper")}
    return (time, source), (time, output), transfer


@pytest.mark.parametrize("own_lower, own_upper", [(1e-5, 3e-5), (3e-5, 1e-5)])
def test_own_products_recovered(own_lower, own_upper):
    print(f"stage products {own_lower:g} / {own_upper:g} under larger source products: the worse own one")
    source, output, transfer = stage_records(own_lower, own_upper)
    value = extractor.own_im3(output, source, transfer, F1, F2, 1e-6, 0.5e-6)
    expected = 20 * math.log10(3e-5 / (0.03 * abs(transfer["f1"])))
    assert abs(value - expected) < 0.2
    total, _ = extractor.im3(*output, F1, F2, 1e-6, 0.5e-6)
    assert total > value + 20


def test_own_products_need_the_transfer_sign():
    print("a transfer of the wrong sign doubles the source's products instead of removing them")
    source, output, transfer = stage_records(0.0, 0.0)
    right = extractor.own_im3(output, source, transfer, F1, F2, 1e-6, 0.5e-6)
    wrong = extractor.own_im3(output, source, {k: -v for k, v in transfer.items()}, F1, F2, 1e-6, 0.5e-6)
    assert right < -100
    assert abs(wrong - 20 * math.log10(2 * 2e-3 / 0.03)) < 0.2


def test_command_with_source(tmp_path, capsys):
    print("the command prints the stage's own IM3, its output's and its source's")
    source, output, transfer = stage_records(3e-5, 3e-5)
    write(tmp_path / "im3.txt", *output)
    write(tmp_path / "im3_in.txt", *source)
    rows = [[f, transfer["f1"].real, transfer["f1"].imag] for f in (77e6, 79e6, 81e6, 83e6)]
    np.savetxt(tmp_path / "transfer.txt", rows)
    assert extractor.main([str(tmp_path / "im3.txt"), "--source", str(tmp_path / "im3_in.txt"),
                           "--transfer", str(tmp_path / "transfer.txt")]) == 0
    out = capsys.readouterr().out
    assert "im3_dbc_source = -23.52" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert abs(float(figures["im3_dbc"]) - 20 * math.log10(3e-5 / (0.03 * abs(transfer["f1"])))) < 0.1


def test_transfer_missing_a_line_fails(tmp_path):
    print("a transfer without the product's line fails, and so does --source alone")
    source, output, transfer = stage_records(3e-5, 3e-5)
    write(tmp_path / "im3.txt", *output)
    write(tmp_path / "im3_in.txt", *source)
    np.savetxt(tmp_path / "transfer.txt", [[f, 1.0, 0.0] for f in (79e6, 81e6, 83e6)])
    assert extractor.main([str(tmp_path / "im3.txt"), "--source", str(tmp_path / "im3_in.txt"),
                           "--transfer", str(tmp_path / "transfer.txt")]) == 1
    assert extractor.main([str(tmp_path / "im3.txt"), "--source", str(tmp_path / "im3_in.txt")]) == 1
