"""HACIF model bench: block benches, the model, and the filter's own two tones at the same point"""

import json
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import im3 as im3_record  # noqa: E402
from model import blocks, netlist  # noqa: E402
from model import hacif_model as model  # noqa: E402

TONES = (79e6, 81e6)
TONE = 25e-3
AMPLITUDES = (25e-3, 37.5e-3, 50e-3, 62.5e-3, 75e-3, 87.5e-3, 100e-3)
WINDOW, SETTLE = 1e-6, 0.5e-6


def environment():
    """The run's folder, header, netlist, supply and temperature from signoff."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"not set: {' '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise blocks.BlockError(f"{name} names no file: {env[name]}")
    return env, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])


def filter_deck(header, cells):
    """The filter bench (model/filter.sp) with its includes inlined, on the cells signoff gives."""
    body = netlist.inline(os.path.join(netlist.ROOT, "model", "filter.sp"))
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {cells}\n{rest}\n"


def block_bench(folder, point, vdd, code, env, name, kind="dm", full=True):
    """Run one block bench in its own folder; the folder and the elements it measured."""
    text, parts = blocks.deck(point, vdd, code, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], kind,
                              with_dc=full, with_noise=full)
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    # the dm benches run many analyses over one circuit, each with its own operating point, so they
    # start from a first one; the common-mode and tone benches run one or two, and the common-mode
    # netlist's 2607 guesses cost more a Newton iteration than they save (doc/notes/time_step.md)
    run = blocks.run_guided if kind == "dm" else blocks.run
    log = run(text, sub, "blocks")
    if "blocks done" not in log:
        raise blocks.BlockError(f"the block bench {name} stopped before its end")
    return sub, parts


def figure(name, value):
    if not math.isfinite(value):
        raise model.ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main():
    env, vdd, temperature = environment()
    folder = env["SIGNOFF_DIR"]

    # the filter's search, response, operating points and two tones
    print("model: filter bench (search, response, operating points, two tones)", flush=True)
    log = blocks.run(filter_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), folder, "filter")
    if "model two-tone record written" not in log:
        raise blocks.BlockError("the filter bench stopped before its two-tone record")
    vctr, code, _ = blocks.parse_tune(log)
    points = blocks.parse_points(log)
    if "found" not in points or len(points) < 8:
        raise blocks.BlockError(f"the filter bench printed {len(points)} operating points, not 8")

    # blocks at the found point, then at each V_ctr of the sweep (admittances only)
    print(f"model: block benches at V_ctr {vctr:.4f} V, code {code}", flush=True)
    sub, parts = block_bench(folder, points["found"], vdd, code, env, "blocks_found")
    frequency, found = blocks.results(sub, parts)
    sub, parts = block_bench(folder, points["found"], vdd, code, env, "blocks_common", "cm")
    common_grid, common = blocks.cm_results(sub, parts)
    sub, parts = block_bench(folder, points["found"], vdd, code, env, "blocks_tone", "tone")
    fast = blocks.tone_results(sub, parts)
    network = model.filter_network(frequency, found, common=(common_grid, common, fast))
    gain_db = 20 * np.log10(np.abs(network.response()))
    shape = model.shape(frequency, gain_db)
    value, shares = network.im3(TONE, *TONES, shares=True)
    sidebands = network.sidebands
    static = model.filter_network(frequency, found).im3(TONE, *TONES)
    # the amplitude sweep ends where a node's two-tone peak leaves the DC curves
    sweep_im3 = []
    for amplitude in AMPLITUDES:
        try:
            sweep_im3.append(network.im3(amplitude, *TONES))
        except model.SpanError as error:
            print(f"model: IM3 against amplitude stops below {amplitude * 1e3:g} mV: {error}")
            break
    if len(sweep_im3) < 2:
        raise model.ModelError("the IM3 against amplitude has fewer than two points")
    noise_frequency = np.linspace(blocks.AC_START, blocks.AC_STOP, blocks.NOISE_POINTS)
    noise = [network.input_noise(f, temperature) * 1e9 for f in noise_frequency]
    tuning = {"vctr": [], "fc_mhz": [], "gain80_db": []}
    for label in sorted(label for label in points if label != "found"):
        print(f"model: block benches at V_ctr {label} V", flush=True)
        sub, parts = block_bench(folder, points[label], vdd, code, env, f"blocks_{label}", full=False)
        grid, entries = blocks.results(sub, parts, with_dc=False, with_noise=False)
        response = 20 * np.log10(np.abs(model.filter_network(grid, entries, False, False).response()))
        # a V_ctr whose band leaves the grid has no centre, and no point on the curve
        try:
            centre = model.shape(grid, response)["fc_mhz"]
        except model.ModelError:
            print(f"model: no centre within 40 to 120 MHz at V_ctr {label} V")
            continue
        tuning["vctr"].append(float(label))
        tuning["fc_mhz"].append(centre)
        tuning["gain80_db"].append(float(response[int(np.argmin(np.abs(grid - 80e6)))]))

    # the transistors at the same point
    time, signal = im3_record.read_record(os.path.join(folder, "model_im3.txt"))
    transistor_im3, lines = im3_record.im3(time, signal, *TONES, WINDOW, SETTLE)
    ac_frequency, ac_gain = im3_record.read_response(os.path.join(folder, "model_ac.txt"))
    transistor_shape = model.shape(ac_frequency, 20 * np.log10(ac_gain))

    main_cells = [name for name, entry in found.items() if entry["element"].cell == "gm_main"]
    print(f"model: products at the output, dBc: {', '.join(f'{k} {v:.1f}' for k, v in shares.items())}")
    figure("vctr", vctr)
    figure("code", code)
    figure("im3_dbc", value)
    figure("im3_tran_dbc", transistor_im3)
    figure("im3_tran_lower_dbc", 20 * math.log10(lines["lower"] / lines["f1"]))
    figure("im3_tran_upper_dbc", 20 * math.log10(lines["upper"] / lines["f2"]))
    figure("im3_err_db", abs(value - transistor_im3))
    figure("im3_lower_dbc", sidebands[0])
    figure("im3_upper_dbc", sidebands[1])
    figure("im3_static_dbc", static)
    figure("im3_main_one_dbc", max(shares[name] for name in main_cells))
    figure("im3_main_sum_dbc", network.im3(TONE, *TONES, only=main_cells))
    figure("gain_db", shape["gain_db"])
    figure("gain_err_db", abs(shape["gain_db"] - transistor_shape["gain_db"]))
    figure("fc_mhz", shape["fc_mhz"])
    figure("fc_err_mhz", abs(shape["fc_mhz"] - transistor_shape["fc_mhz"]))
    figure("ripple_db", shape["ripple_db"])
    figure("rej60_db", shape["rej60_db"])
    figure("rej100_db", shape["rej100_db"])
    figure("noise_nv", network.input_noise(80e6, temperature) * 1e9)
    if len(sweep_im3) > AMPLITUDES.index(50e-3):
        figure("im3_100mv_dbc", sweep_im3[AMPLITUDES.index(50e-3)])

    record = {
        "corner": env["SIGNOFF_CORNER"], "vctr": vctr, "code": code,
        "figures": {"im3_dbc": value, "im3_tran_dbc": transistor_im3, "im3_err_db": abs(value - transistor_im3),
                    "im3_static_dbc": static,
                    "gain_db": shape["gain_db"], "noise_nv": network.input_noise(80e6, temperature) * 1e9,
                    "fc_mhz": shape["fc_mhz"], "rej60_db": shape["rej60_db"], "rej100_db": shape["rej100_db"],
                    "ripple_db": shape["ripple_db"]},
        "shares_dbc": shares,
        "response": {"freq_hz": frequency.tolist(), "gain_db": gain_db.tolist()},
        "response_tran": {"freq_hz": ac_frequency.tolist(), "gain_db": (20 * np.log10(ac_gain)).tolist()},
        "im3_vs_amplitude": {"tone_mv": [a * 1e3 for a in AMPLITUDES[:len(sweep_im3)]], "im3_dbc": sweep_im3},
        "vctr_sweep": tuning,
        "noise": {"freq_hz": noise_frequency.tolist(), "vn_nv": noise},
    }
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print("model: wrote model.json")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, model.ModelError, netlist.NetlistError, im3_record.RecordError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
