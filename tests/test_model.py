"""Known-answer cases of the filter model"""

import math
import os

import numpy as np
import pytest

from model import blocks, netlist
from model import hacif_model as model

GRID = np.arange(40e6, 120e6 + 1, 0.25e6)
SWEEP = np.arange(-0.4, 0.4 + 1e-9, 1e-3)
CASES = os.path.join(os.path.dirname(__file__), "cases")


def one_stage(cells, conductance=1e-3, load=1e-3):
    """Source node x into node y through `cells` (each a (g1, curve) pair), y loaded by a conductance."""
    network = model.Network(GRID, ("x", "y"), "x", "y", conductance)
    network.one_port("y", np.full(len(GRID), load, dtype=complex))
    for position, (g1, curve) in enumerate(cells):
        zero = np.zeros(len(GRID), dtype=complex)
        network.two_port("x", 1, "y", 1, zero, zero, np.full(len(GRID), g1, dtype=complex), zero)
        network.nonlinear(f"cell{position}", "x", 1, "y", 1, (SWEEP, curve))
    return network


def test_pure_cubic_cell_matches_closed_form():
    print("one cubic cell against 20 log(3/4 g3 A^2 / g1)")
    g1, g3, amplitude = 1e-3, 0.1, 25e-3
    network = one_stage([(g1, g1 * SWEEP + g3 * SWEEP ** 3)])
    expected = 20 * math.log10(0.75 * g3 * amplitude ** 2 / g1)
    assert network.im3(amplitude, 79e6, 81e6) == pytest.approx(expected, abs=0.01)
    # twice the cubic is 6 dB more
    double = one_stage([(g1, g1 * SWEEP + 2 * g3 * SWEEP ** 3)])
    assert double.im3(amplitude, 79e6, 81e6) - expected == pytest.approx(6.02, abs=0.01)


def test_fifth_order_fit_over_peak_range_only():
    print("g1 v + g5 v^5: the fit over the two-tone peak stays within 1 dB of 25/8 g5 A^5")
    g1, g5, amplitude = 1e-3, 50.0, 20e-3
    network = one_stage([(g1, g1 * SWEEP + g5 * SWEEP ** 5)])
    expected = 20 * math.log10(25 / 8 * g5 * amplitude ** 4 / g1)
    assert abs(network.im3(amplitude, 79e6, 81e6) - expected) < 1.0
    # the whole sweep would make a false cubic far too large
    wide = model.fit_cubic(SWEEP, g1 * SWEEP + g5 * SWEEP ** 5, 0.3)
    assert 20 * math.log10(0.75 * wide[3] * amplitude ** 2 / g1) - expected > 20


def test_four_equal_cells_add_twelve_db():
    print("four equal cells in phase against one: +12.0 dB")
    g1, g3, amplitude = 1e-3, 0.05, 25e-3
    one = one_stage([(g1, g1 * SWEEP + g3 * SWEEP ** 3)])
    four = one_stage([(g1 / 4, g1 / 4 * SWEEP + g3 * SWEEP ** 3)] * 4)
    difference = four.im3(amplitude, 79e6, 81e6) - one.im3(amplitude, 79e6, 81e6)
    assert difference == pytest.approx(20 * math.log10(4), abs=0.01)
    assert difference == pytest.approx(12.0, abs=0.05)


def test_negres_alone_matches_closed_form():
    print("negres on a tank node against its closed form")
    conductance, gn, c3, capacitance, amplitude = 0.2e-3, 0.1e-3, -0.02, 2e-12, 25e-3
    network = model.Network(GRID, ("n",), "n", "n", conductance)
    omega = 2 * math.pi * GRID
    network.one_port("n", -gn + 1j * omega * capacitance)
    network.nonlinear("negres", "n", 1, "n", 1, (SWEEP, -gn * SWEEP + c3 * SWEEP ** 3))

    def node(f):
        return conductance / (conductance - gn + 2j * math.pi * f * capacitance)

    x1, x2 = node(79e6) * amplitude, node(81e6) * amplitude
    lower = -0.75 * c3 * x1 ** 2 * np.conj(x2) / (conductance - gn + 2j * math.pi * 77e6 * capacitance)
    upper = -0.75 * c3 * x2 ** 2 * np.conj(x1) / (conductance - gn + 2j * math.pi * 83e6 * capacitance)
    expected = 20 * math.log10(max(abs(lower) / abs(x1), abs(upper) / abs(x2)))
    assert network.im3(amplitude, 79e6, 81e6) == pytest.approx(expected, abs=0.01)


def test_gyrator_resonates_at_gm_over_c():
    print("a gyrator-C tank peaks at gm / (2 pi C)")
    gm, capacitance = 1.6e-3, 3.2e-12
    network = model.Network(GRID, ("a", "b"), "a", "a", 40e-6)
    omega = 2 * math.pi * GRID
    zero = np.zeros(len(GRID), dtype=complex)
    for node in ("a", "b"):
        network.one_port(node, 1j * omega * capacitance)
    network.two_port("b", 1, "a", 1, zero, zero, np.full(len(GRID), -gm, dtype=complex), zero)
    network.two_port("a", -1, "b", 1, zero, zero, np.full(len(GRID), -gm, dtype=complex), zero)
    gain = 20 * np.log10(np.abs(network.response()))
    assert model.shape(GRID, gain)["fc_mhz"] == pytest.approx(gm / (2 * math.pi * capacitance) / 1e6, abs=0.1)


def test_noise_of_a_resistor_divider():
    print("the source's thermal noise through a 1:1 divider, referred back to the source")
    network = model.Network(GRID, ("x",), "x", "x", 1e-3)
    network.one_port("x", np.full(len(GRID), 1e-3, dtype=complex))
    density = math.sqrt(4 * model.BOLTZMANN * 300.15 * 1000)
    assert network.input_noise(80e6, 27) == pytest.approx(density, rel=1e-6)
    # a second, equal noise current doubles the power
    network.noise_current("resistor", {"x": 1.0}, GRID[::10], np.full(len(GRID[::10]), 4 * model.BOLTZMANN * 300.15 * 1e-3))
    assert network.input_noise(80e6, 27) == pytest.approx(density * math.sqrt(2), rel=1e-6)


def test_edges_of_a_known_band():
    print("centre and width of a band with edges at 76 and 84 MHz, in both orders of the shoulders")
    gain = -3 * ((GRID - 80e6) / 4e6) ** 2
    shape = model.shape(GRID, gain)
    assert shape["fc_mhz"] == pytest.approx(80, abs=0.01)
    assert shape["bw_mhz"] == pytest.approx(8, abs=0.02)
    skewed = np.where(GRID < 80e6, -3 * ((GRID - 80e6) / 2e6) ** 2, -3 * ((GRID - 80e6) / 6e6) ** 2)
    assert model.shape(GRID, skewed)["fc_mhz"] == pytest.approx(82, abs=0.01)
    flipped = np.where(GRID < 80e6, -3 * ((GRID - 80e6) / 6e6) ** 2, -3 * ((GRID - 80e6) / 2e6) ** 2)
    assert model.shape(GRID, flipped)["fc_mhz"] == pytest.approx(78, abs=0.01)
    with pytest.raises(model.ModelError):
        model.shape(GRID, -((GRID - 80e6) / 100e6) ** 2)


def test_fit_needs_points_within_the_span():
    print("a fit with too few points, or past the sweep's end, fails")
    with pytest.raises(model.ModelError):
        model.fit_cubic(SWEEP, SWEEP, 0.002)
    with pytest.raises(model.ModelError):
        model.fit_cubic(SWEEP, SWEEP, 0.5)


def test_netlist_gives_the_coupled_resonators():
    print("the filter's cells and their signs from src/hacif.sp")
    parts = blocks.elements()
    cells = {(part.cell, part.node_in, part.sign_in, part.node_out, part.sign_out) for part in parts if part.kind == "two_port"}
    assert cells == {
        ("gm_in", "g", 1, "a1", 1), ("gm_main", "b1", 1, "a1", 1), ("gm_main", "a1", -1, "b1", 1),
        ("gm_main", "b2", 1, "a2", 1), ("gm_main", "a2", -1, "b2", 1), ("gm_cpl", "a1", 1, "a2", 1),
        ("gm_cpl", "a2", -1, "a1", 1)}
    assert sorted(part.node_in for part in parts if part.cell == "negres") == ["a1", "a2", "b1", "b2"]
    with pytest.raises(netlist.NetlistError):
        netlist.pair_of("xdut.xcore.a1p", "xdut.xcore.b1n")


def test_garbled_block_results_fail(tmp_path):
    print("a missing, garbled or short block result fails")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(str(tmp_path / "missing.txt"), ["i(va)"], True)
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(os.path.join(CASES, "garbled_record.txt"), ["i(va)"], False)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency i(vb) i(vb)\n 4e7 1 2\n 5e7 1 2\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(str(wrong), ["i(va)"], True)
    short = tmp_path / "short.txt"
    short.write_text(" frequency i(va) i(va)\n 4e7 1\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(str(short), ["i(va)"], True)
    with pytest.raises(blocks.BlockError):
        blocks.results(str(tmp_path), blocks.elements())
    with pytest.raises(blocks.BlockError):
        blocks.parse_points("op point found\nv(vctr) = nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.parse_tune("tune: nothing found")


def test_block_result_reads_back(tmp_path):
    print("a well-formed wrdata file reads back as complex columns")
    good = tmp_path / "good.txt"
    good.write_text(" frequency i(va) i(va) i(vb) i(vb)\n 4e7 1 2 3 4\n 5e7 5 6 7 8\n")
    scale, columns = blocks.read_columns(str(good), ["i(va)", "i(vb)"], True)
    assert list(scale) == [4e7, 5e7]
    assert columns["i(vb)"][1] == 7 + 8j


def test_common_mode_beat_in_the_static_limit():
    print("a square term into a resistive common mode, mixed back by the cell: the composite cubic's closed form")
    g1, q2, k, conductance, amplitude = 1e-3, 2e-3, 5e-3, 1e-4, 25e-3
    network = model.Network(GRID, ("x", "y"), "x", "y", 1e-3)
    network.one_port("y", np.full(len(GRID), 1e-3, dtype=complex))
    zero = np.zeros(len(GRID), dtype=complex)
    network.two_port("x", 1, "y", 1, zero, zero, np.full(len(GRID), g1, dtype=complex), zero)
    common = network.common_mode([2e6, 80e6, 158e6, 162e6], ("x", "y"))
    common.ports(["x", "y"], np.tile(np.diag([1.0, conductance]).astype(complex), (4, 1, 1)))
    beat = dict(carriers={"i": ("x", 1)}, squares=[("i", (SWEEP, q2 * SWEEP ** 2), q2)], mixes=[("i", k, "y")], cm_out="y")
    network.nonlinear("cell", "x", 1, "y", 1, (SWEEP, g1 * SWEEP), beat)
    # the common mode at y is -q2 v^2 / G, so the cell's current is g1 v - (k q2 / G) v^3
    expected = 20 * math.log10(0.75 * k * q2 / conductance * amplitude ** 2 / g1)
    assert network.im3(amplitude, 79e6, 81e6) == pytest.approx(expected, abs=0.01)
    assert network.sidebands[0] == pytest.approx(network.sidebands[1], abs=0.01)
    # a common mode with a phase makes the sidebands differ: one sees the beat's conjugate
    lagging = np.tile(np.diag([1.0, conductance]).astype(complex), (4, 1, 1))
    lagging[:, 1, 1] = conductance * (1 + 1j)
    common.matrix[:] = 0
    common.ports(["x", "y"], lagging)
    network.im3(amplitude, 79e6, 81e6)
    assert abs(network.sidebands[0] - network.sidebands[1]) > 1
