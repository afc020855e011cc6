"""Datasheet generator cases"""

import math
import pathlib
import shutil

import numpy as np
import pytest

from tools import datasheet

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent
EXTRACTED_CELLS = "* The cells of bench ac\n* gm_main, extracted by Magic\n.subckt gm_main inp inn\n.ends\n* gm_in\n.subckt gm_in a b\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench bias_dc\n* bias\n.subckt bias ibias vbp\n.ends\n"


def test_folder_names_as_signoff_makes_them():
    print("a run's place in values.csv gives its folder")
    assert datasheet.folder_name("ss_cold temp=80") == "ss_cold_temp_80"
    assert datasheet.folder_name("tt sample 3") == "tt_sample_3"
    assert datasheet.folder_name("ff_hot") == "ff_hot"


def test_values_read():
    print("values.csv: every row and place, values as numbers")
    values, units = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["im3_mismatch", "tt sample 2"] == [-46.8]
    assert values["centre_hot", "ss_cold temp=80"] == [0.0021]
    assert units["noise"] == "nV/rtHz" and units["trim_reach_lo"] == ""
    assert len(values) == 14


@pytest.mark.parametrize("line", ["gain,tt,1.49,dB", "gain,tt,nan,dB,schematic", "gain,tt,inf,dB,schematic",
                                  "gain,tt,1.4x,dB,schematic", ",tt,1.49,dB,schematic"])
def test_garbled_values_fail(tmp_path, line):
    print(f"a garbled line fails: {line}")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,104.7,nV/rtHz,schematic\n" + line + "\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(path)


def test_missing_or_headless_values_fail(tmp_path):
    print("a missing values.csv, one without its header, and one without figures fail")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("gain,tt,1.49,dB,schematic\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(tmp_path / "values.csv")


def test_tune_line_read():
    print("the search's echo: V_ctr, code, centre, runs")
    tune = datasheet.read_tune(CASES / "tune_log.txt")
    assert tune == {"vctr": 0.576392, "code": 4, "centre": 79.9972e6, "runs": 14}


@pytest.mark.parametrize("text", ["search_err_mhz = 0.002\n",
                                  "tune: V_ctr 0.5 V, code 4, centre 8e7 Hz after 14 AC runs\n" * 2,
                                  "tune: V_ctr 0.5 V, code 9, centre 8e7 Hz after 14 AC runs\n",
                                  "tune: V_ctr nan V, code 4, centre 8e7 Hz after 14 AC runs\n",
                                  "tune: V_ctr 0.5 V, code 4, centre 8e7 Hz after 1.5 AC runs\n"])
def test_tune_line_missing_or_garbled_fails(tmp_path, text):
    print(f"no single, sound search result fails: {text.strip()[:60]}")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(datasheet.RecordError):
        datasheet.read_tune(tmp_path / "run.log")


def test_margin_signs():
    print("inside the limits is positive, beyond them negative")
    assert datasheet.margin(-45, high=-40) == 5
    assert datasheet.margin(-35, high=-40) == -5
    assert datasheet.margin(20, low=24) == -4
    assert datasheet.margin(5.5, 0, 6) == 0.5


@pytest.mark.parametrize("values, low, high, expected", [
    ([-51.8, -45.0], None, -40, -45.0), ([-45.0, -51.8], None, -40, -45.0),
    ([32.7, 28.5], 24, None, 28.5), ([28.5, 32.7], 24, None, 28.5),
    ([1.5, 5.5], 0, 6, 5.5), ([5.5, 1.5], 0, 6, 5.5),
    ([0.4, 3.0], 0, 6, 0.4), ([3.0, 0.4], 0, 6, 0.4),
    ([-0.2, 6.5], 0, 6, 6.5), ([6.5, -0.2], 0, 6, 6.5),
])
def test_worst_in_both_orders(values, low, high, expected):
    print(f"the worst of {values} within {low}..{high} is {expected}")
    assert values[datasheet.worst(values, low, high)] == expected


def test_worst_without_values_or_limits_fails():
    print("nothing to judge, or no limit to judge by, fails")
    with pytest.raises(datasheet.RecordError):
        datasheet.worst([], None, 1)
    with pytest.raises(datasheet.RecordError):
        datasheet.worst([1.0, 2.0])


@pytest.mark.parametrize("below, above", [(2.0, 5.0), (5.0, 2.0)])
def test_edges_of_an_uneven_peak(below, above):
    print(f"a peak at 80 MHz, 3 dB half-widths {below} and {above} MHz")
    frequency = np.linspace(40e6, 120e6, 801)
    width = np.where(frequency < 80e6, below, above) * 1e6 / math.sqrt(10**0.3 - 1)
    gain = 1.5 - 10 * np.log10(1 + ((frequency - 80e6) / width) ** 2)
    low, high = datasheet.edges_3db(frequency, gain)
    assert abs(low - (80e6 - below * 1e6)) < 0.01e6
    assert abs(high - (80e6 + above * 1e6)) < 0.01e6


def test_edges_take_the_outer_crossings():
    print("a dip in the band: the first rise and the last fall")
    frequency = np.arange(70e6, 91e6, 1e6)
    gain = np.full(len(frequency), -10.0)
    gain[5:16] = 0.0
    gain[10] = -4.0
    low, high = datasheet.edges_3db(frequency, gain)
    assert abs(low - (74e6 + 0.7e6)) < 1 and abs(high - (85e6 + 0.3e6)) < 1


def test_edges_of_a_curve_without_both_fail():
    print("a curve that never falls 3 dB on one side fails")
    frequency = np.linspace(40e6, 120e6, 81)
    with pytest.raises(datasheet.RecordError):
        datasheet.edges_3db(frequency, -np.abs(frequency - 40e6) / 1e6)


def test_value_at_a_frequency():
    print("interpolated inside the curve, outside it fails")
    frequency = np.array([70e6, 80e6, 90e6])
    assert datasheet.at(frequency, np.array([0.0, 2.0, 1.0]), 75e6) == 1.0
    with pytest.raises(datasheet.RecordError):
        datasheet.at(frequency, np.array([0.0, 2.0, 1.0]), 95e6)


def test_gain_curve_read(tmp_path):
    print("the ac bench's response: frequency and dB")
    path = tmp_path / "ac_response.txt"
    path.write_text(" 4.0e+07 -4.77e+01 \n 4.025e+07 -4.75e+01 \n 4.05e+07 -4.73e+01 \n")
    frequency, gain = datasheet.read_gain_curve(path)
    assert list(frequency) == [40e6, 40.25e6, 40.5e6] and gain[1] == -47.5


def test_gain_curve_garbled_or_missing_fails(tmp_path):
    print("a garbled record and a missing one fail")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_gain_curve(CASES / "garbled_record.txt")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_gain_curve(tmp_path / "ac_response.txt")


def test_noise_read_in_nanovolts(tmp_path):
    print("the .noise record: inoise in V/rtHz becomes nV/rtHz")
    path = tmp_path / "noise_density.txt"
    path.write_text(" 4.0e+07 5.75e-09 4.0e+07 2.8e-09 \n 6.0e+07 1.2e-07 6.0e+07 3.1e-09 \n 8.0e+07 1.05e-07 8.0e+07 3.3e-09 \n")
    frequency, density = datasheet.read_noise(path)
    assert list(frequency) == [40e6, 60e6, 80e6]
    assert np.allclose(density, [5.75, 120.0, 105.0])


GAIN_LINES = " 4.0e+07 -4.7e+01 \n {} -4.6e+01 \n 4.2e+07 -4.5e+01 \n"
NOISE_LINES = " 4.0e+07 {} {} 2.8e-09 \n 6.0e+07 1.2e-07 6.0e+07 3.1e-09 \n 8.0e+07 1.0e-07 8.0e+07 3.3e-09 \n"


@pytest.mark.parametrize("reader, text, why", [
    ("read_gain_curve", GAIN_LINES.format("3.9e+07"), "falling frequency"),
    ("read_gain_curve", GAIN_LINES.format("4.1e+07 0"), "a complex line"),
    ("read_noise", NOISE_LINES.format("5.7e-09", "4.1e+07"), "unequal frequency columns"),
    ("read_noise", NOISE_LINES.format("5.7e-09", ""), "a short line"),
    ("read_noise", NOISE_LINES.format("-5.7e-09", "4.0e+07"), "a negative density"),
])
def test_unsound_curve_fails(tmp_path, reader, text, why):
    print(f"{reader}: {why} fails")
    (tmp_path / "curve.txt").write_text(text)
    with pytest.raises(datasheet.RecordError):
        getattr(datasheet, reader)(tmp_path / "curve.txt")


def test_trim_read(tmp_path):
    print("the trim bench's eight codes")
    path = tmp_path / "trim_codes.txt"
    path.write_text("".join(f"{code} {0.8 + 0.05 * code:g} {1.0 + 0.2 * code:g}\n" for code in range(8)))
    kq, gain = datasheet.read_trim(path)
    assert kq[0] == 0.8 and abs(kq[7] - 1.15) < 1e-12 and abs(gain[7] - 2.4) < 1e-12


@pytest.mark.parametrize("codes", [[0, 1, 2, 3, 4, 5, 6], [1, 0, 2, 3, 4, 5, 6, 7]])
def test_trim_codes_out_of_order_fail(tmp_path, codes):
    print(f"codes {codes} fail")
    (tmp_path / "trim_codes.txt").write_text("".join(f"{code} 0.9 1.5\n" for code in codes))
    with pytest.raises(datasheet.RecordError):
        datasheet.read_trim(tmp_path / "trim_codes.txt")


def test_model_read():
    print("the hand-made model.json reads, curves as arrays")
    model = datasheet.read_model(CASES / "model_dev.json")
    assert model["figures"]["im3_err_db"] == 1.7
    assert len(model["noise"]["freq_hz"]) == len(model["noise"]["vn_nv"]) > 2
    assert model["vctr_sweep"]["vctr"][0] == 0.40


@pytest.mark.parametrize("change", ["drop a figure", "unequal curve", "nan figure", "not json"])
def test_model_garbled_fails(tmp_path, change):
    print(f"a model.json with {change} fails")
    text = (CASES / "model_dev.json").read_text()
    text = {"drop a figure": text.replace('"rej100_db": 28.0', '"rej_100": 28.0'),
            "unequal curve": text.replace('"vn_nv": [', '"vn_nv": [1.0, '),
            "nan figure": text.replace('"noise_nv": 110.0', '"noise_nv": NaN'),
            "not json": text[:-20]}[change]
    (tmp_path / "model.json").write_text(text)
    with pytest.raises(datasheet.RecordError):
        datasheet.read_model(tmp_path / "model.json")


def test_marking_of_each_netlist():
    print("extracted gm_main, schematic blocks alone, the model, the model's transistor figure")
    assert datasheet.marking("ac", EXTRACTED_CELLS) == datasheet.EXTRACTED
    assert datasheet.marking("bias_dc", SCHEMATIC_CELLS) == datasheet.SCHEMATIC
    assert datasheet.marking("model", EXTRACTED_CELLS, "im3_err_db") == datasheet.MODEL
    assert datasheet.marking("model", EXTRACTED_CELLS, "im3_tran_dbc") == datasheet.EXTRACTED
    with pytest.raises(datasheet.RecordError):
        datasheet.marking("ac", "* The cells of bench ac\n")


def test_gain_target_of_the_search(tmp_path):
    print("20 log10(0.168*15/2) from the project's tune.inc; a garbled line fails")
    assert abs(datasheet.tune_target(ROOT / "benches" / "tune.inc") - 20 * math.log10(1.26)) < 1e-9
    (tmp_path / "tune.inc").write_text("let tune_target = 20*log10(gin/2)\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.tune_target(tmp_path / "tune.inc")


def test_places_of_each_row():
    print("corners, a condition and samples (at the typical corner) give signoff's places")
    _, rows = datasheet.load_config(CASES / "datasheet.toml")
    rows = {row.name: row for row in rows}
    assert rows["gain"].wheres() == ["ss_cold", "tt"]
    assert rows["centre_hot"].wheres() == ["ss_cold temp=80"]
    assert rows["im3_mismatch"].wheres() == ["tt sample 1", "tt sample 2"]
    assert rows["model_im3"].wheres() == ["tt"]


def test_every_row_present_unless_pending():
    print("a row missing from values.csv fails unless pending; a row the configuration lacks, or another unit, fails")
    _, rows = datasheet.load_config(CASES / "datasheet.toml")
    values, units = datasheet.read_values(CASES / "datasheet_values.csv")
    datasheet.check_rows(rows, values, units, {})
    partial = {key: value for key, value in values.items() if key != ("noise", "ss_cold")}
    with pytest.raises(datasheet.RecordError):
        datasheet.check_rows(rows, partial, units, {})
    datasheet.check_rows(rows, partial, units, {"noise": "not met yet"})
    with pytest.raises(datasheet.RecordError):
        datasheet.check_rows(rows, values | {("gain", "tt temp=0"): [1.0]}, units, {})
    with pytest.raises(datasheet.RecordError):
        datasheet.check_rows(rows, values, units | {"noise": "uV/rtHz"}, {})


# a whole run folder, made by hand

def make_run(folder):
    """A run folder of the small configuration, its curves made from known shapes."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    tune = (CASES / "tune_log.txt").read_text()
    places = {"ac": ["tt", "ss_cold", "ss_cold temp=80"], "im3": ["tt", "ss_cold", "tt sample 1", "tt sample 2"],
              "im3_big": ["tt", "ss_cold"], "noise": ["tt", "ss_cold"], "trim": ["tt", "ss_cold"], "model": ["tt"]}
    frequency = np.linspace(40e6, 120e6, 321)
    for bench, wheres in places.items():
        for where in wheres:
            run = spec / bench / datasheet.folder_name(where)
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(EXTRACTED_CELLS)
            (run / "run.log").write_text(tune)
            gain = 1.5 - 10 * np.log10(1 + ((frequency - 80e6) / 3.4e6) ** 2)
            np.savetxt(run / "ac_response.txt", np.column_stack([frequency, gain]))
            density = 1e-7 * np.ones(len(frequency))
            np.savetxt(run / "noise_density.txt", np.column_stack([frequency, density, frequency, density / 2]))
            np.savetxt(run / "trim_codes.txt", np.column_stack([range(8), 0.8 + 0.05 * np.arange(8), 1 + 0.2 * np.arange(8)]))
    shutil.copy(CASES / "model_dev.json", spec / "model" / "tt" / "model.json")
    return folder


def generate(tmp_path, run):
    plots = tmp_path / "plots"
    plots.mkdir(exist_ok=True)
    shutil.copy(ROOT / "doc" / "plots" / "gm_main_layout.png", plots)
    pending = tmp_path / "pending"
    if not pending.exists():
        pending.write_text("datasheet  not built yet\n")
    return datasheet.main(["--run", str(run), "--commit", "abc1234", "--config", str(CASES / "datasheet.toml"),
                           "--pending", str(pending), "--out", str(tmp_path / "datasheet.md"), "--plots", str(plots)])


def test_whole_datasheet(tmp_path):
    print("a whole hand-made run gives the datasheet, its figures and marks, and its plots")
    assert generate(tmp_path, make_run(tmp_path / "run")) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.startswith("# HACIF datasheet\n\nGenerated by `tools/datasheet.py`")
    assert "commit abc1234) and from the filter's Python model" in text
    assert "| gain | gain at 80 MHz | 0 to 6 | dB | 1.93 | 1.49 | met |" in text
    assert "| im3_100mv | IM3 at 50 mV per tone | at most -40 | dBc | -33.7 | -39.9 | missed (stretch) |" in text
    assert "| centre_hot | \\|centre - 80 MHz\\| at 80 C |" in text and "| 0.0021 at temp=80 | - |" in text
    assert "| model_im3 |" in text and f"| met | {datasheet.MODEL} | model |" in text
    assert f"| {datasheet.EXTRACTED} | ac |" in text
    assert "| im3_mismatch | at most -40 | dBc | tt | -47.5 | -46.8 | -46.8 | met |" in text
    assert "| ac | tt | 0.576 | 4 | 79.997 | 14 |" in text and "| im3 | tt sample 2 | 0.576 | 4 |" in text
    # the edges of the known peak 3 dB down: 80 +- 3.39 MHz
    assert "| tt | 76.61 | 83.39 | 80.00 | 6.78 | 1.50 |" in text
    for name in ("response", "im3", "tuning", "noise", "trim"):
        assert (tmp_path / "plots" / f"datasheet_{name}.png").stat().st_size > 5000
    assert "- datasheet: not built yet" in text


def test_missing_row_fails(tmp_path):
    print("a row missing from values.csv fails the datasheet")
    run = make_run(tmp_path / "run")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("noise,ss_cold")))
    assert generate(tmp_path, run) == 1
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("file", ["ac/ss_cold/ac_response.txt", "noise/tt/noise_density.txt", "trim/ss_cold/trim_codes.txt",
                                  "model/tt/model.json", "im3/tt_sample_2/run.log", "ac/ss_cold_temp_80/cells.spice"])
def test_missing_file_fails(tmp_path, file):
    print(f"a run without {file} fails the datasheet")
    run = make_run(tmp_path / "run")
    (run / "spec" / file).unlink()
    assert generate(tmp_path, run) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_non_finite_curve_fails(tmp_path):
    print("a nan in a bench's curve fails the datasheet")
    run = make_run(tmp_path / "run")
    path = run / "spec" / "noise" / "ss_cold" / "noise_density.txt"
    lines = path.read_text().splitlines(True)
    lines[5] = " 4.1e+07 nan 4.1e+07 1e-9\n"
    path.write_text("".join(lines))
    assert generate(tmp_path, run) == 1


def test_pending_model_left_out(tmp_path):
    print("without the model's row and file, listed as pending, the datasheet says so and draws no model curve")
    run = make_run(tmp_path / "run")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("model_im3")))
    shutil.rmtree(run / "spec" / "model")
    (tmp_path / "pending").write_text("hacif:spec:model_im3  the model is not built yet\n")
    assert generate(tmp_path, run) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| model_im3 | model against transistors | at most 3 | dB | - | no figure | no figure (pending) | no run | model |" in text
    assert "no model curve is drawn" in text and "The model against the transistors" not in text
    assert "which holds no run of the filter's Python model" in text
    assert not (tmp_path / "plots" / "datasheet_tuning.png").exists()
