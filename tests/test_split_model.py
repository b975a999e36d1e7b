import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import split_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
PS = 1e-12
FF = 1e-15


# SYNTHETIC BLOCK FIGURES
def step_wordline():
    """A wordline that steps from 0 to VDD at t = 0."""
    return (np.array([-200 * PS, -1 * PS, 0.0, 1.0]), np.array([0.0, 0.0, VDD, VDD]))


def late_isolation_gate():
    """ISO that stays low until well after SAE's nominal 50% point, so the isolation
    devices stay on through every window."""
    return (np.array([-1.0, 1.0]), np.array([0.0, 0.0]))


def constant_cell(amps, high_amps=0.0, variants=1):
    """A cell that draws a fixed current from the low bitline once the wordline is
    past half of VDD."""
    wl = np.linspace(-0.05, VDD + 0.05, 27)
    bl = np.linspace(VDD - 0.7, VDD + 0.05, 31)  # a shorter span than the model's, for the range test
    on = (wl >= VDD / 2)[:, None] * np.ones(len(bl))
    low = np.array([amps * (1 + 0.01 * k) * on for k in range(variants)])
    high = np.array([high_amps * on for _ in range(variants)])
    return {"wl": wl, "bl": bl, "low": low, "high": high}


def isolation(siemens):
    gate = np.linspace(-0.05, VDD + 0.05, 14)
    level = np.linspace(VDD - 0.7, VDD + 0.05, 16)
    return {"gate": gate, "level": level, "conductance": np.full((len(gate), len(level)), siemens)}


def tables(cell, iso):
    return ({"low": model.Table2(cell["wl"], cell["bl"], cell["low"]),
             "high": model.Table2(cell["wl"], cell["bl"], cell["high"])},
            model.Table2(iso["gate"], iso["level"], iso["conductance"]))


def synthetic_params(caps, amps=30e-6, variants=1, window_sigma=None):
    windows = [(200 + 100 * code) * PS for code in range(8)]
    params = {"vdd": VDD, "temp": 27, "windows": windows, "wordline": step_wordline(),
              "isolation_gate": late_isolation_gate(), "cell": constant_cell(amps, variants=variants),
              "isolation": isolation(1e-2), "caps": caps}
    if window_sigma is not None:
        params["window_sigma"] = window_sigma
    return params


# SPLIT: KNOWN ANSWERS
def test_constant_current_on_a_known_capacitance():
    cell, iso = tables(constant_cell(30e-6), isolation(1e-3))
    so, bl = model.sense_split(VDD, step_wordline(), late_isolation_gate(), cell, iso, [500 * PS], [0],
                               ([40 * FF], [10 * FF]), ([40 * FF], [10 * FF]), 0.0)
    # 30 uA for 500 ps leaves C_B and C_S, the high side untouched
    assert 40 * FF * bl[0] + 10 * FF * so[0] == pytest.approx(30e-6 * 500 * PS, rel=0.002)
    assert so[0] == pytest.approx(0.295, rel=0.005)


def test_sense_node_lags_by_r_c_s_times_the_slope():
    cell, iso = tables(constant_cell(30e-6), isolation(1 / 2000))
    so, bl = model.sense_split(VDD, step_wordline(), late_isolation_gate(), cell, iso, [500 * PS], [0],
                               ([40 * FF], [10 * FF]), ([40 * FF], [10 * FF]), 0.0)
    # Steady lag R C_S dV/dt = 2 kOhm x 10 fF x 0.6 mV/ps = 12 mV
    assert bl[0] - so[0] == pytest.approx(0.012, rel=0.03)
    assert bl[0] == pytest.approx(0.300, rel=0.01)


def test_coupled_sense_nodes_share_the_fall():
    cell, iso = tables(constant_cell(30e-6), isolation(1e-2))
    so, _ = model.sense_split(VDD, step_wordline(), late_isolation_gate(), cell, iso, [500 * PS], [0],
                              ([40 * FF], [10 * FF]), ([40 * FF], [10 * FF]), 20 * FF, step=0.5 * PS)
    # Both sides 50 fF with 20 fF between them: the split grows at I / (50 fF + 2 x 20 fF)
    assert so[0] == pytest.approx(30e-6 * 500 * PS / (90 * FF), rel=0.01)


def test_the_high_cell_current_takes_from_the_split():
    cell, iso = tables(constant_cell(30e-6, high_amps=10e-6), isolation(1e-2))
    so, _ = model.sense_split(VDD, step_wordline(), late_isolation_gate(), cell, iso, [400 * PS], [0],
                              ([40 * FF], [10 * FF]), ([40 * FF], [10 * FF]), 0.0, step=0.5 * PS)
    assert so[0] == pytest.approx(20e-6 * 400 * PS / (50 * FF), rel=0.01)


def test_a_window_before_the_wordline_fails():
    cell, iso = tables(constant_cell(30e-6), isolation(1e-3))
    with pytest.raises(model.ModelError):
        model.sense_split(VDD, step_wordline(), late_isolation_gate(), cell, iso, [-300 * PS], [0],
                          ([40 * FF], [10 * FF]), ([40 * FF], [10 * FF]), 0.0)


def test_a_bitline_beyond_its_table_fails():
    cell, iso = tables(constant_cell(300e-6), isolation(1e-3))
    with pytest.raises(model.ModelError):
        model.sense_split(VDD, step_wordline(), late_isolation_gate(), cell, iso, [900 * PS], [0],
                          ([40 * FF], [10 * FF]), ([40 * FF], [10 * FF]), 0.0)


# STATISTICS
def test_failure_probability_at_known_points():
    assert model.fail_probability(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.fail_probability(10.0, 3.0, 4.0) == pytest.approx(0.02275, rel=1e-3)
    # A negative split fails more often than not
    assert model.fail_probability(-2.0, 1.0) == pytest.approx(0.97725, rel=1e-4)


def test_failure_probability_needs_a_spread():
    with pytest.raises(model.ModelError):
        model.fail_probability(1.0, 0.0, 0.0)


def test_expected_maximum():
    assert model.expected_maximum(1) == pytest.approx(0.0, abs=1e-6)
    assert model.expected_maximum(2) == pytest.approx(1 / math.sqrt(math.pi), rel=1e-4)
    assert 2.80 < model.expected_maximum(256) < 2.85
    assert model.weakest_split(200.0, 10.0) == pytest.approx(200 - 10 * model.expected_maximum(256))


# WORST OF SIDES, POINTS AND CODES
def test_mean_takes_the_weaker_side_in_both_orders():
    heavy, light = 60 * FF, 40 * FF
    for bl, blb in ((heavy, light), (light, heavy)):
        caps = {"bl": bl, "blb": blb, "so_bl": 10 * FF, "so_blb": 10 * FF, "so_x": 0.0}
        figures = model.point_figures(synthetic_params(caps), step=0.5 * PS)
        expected = 30e-6 * 200 * PS / (heavy + 10 * FF) * 1e3
        assert figures["mean_mv"][0] == pytest.approx(expected, rel=0.01)
        assert figures["bitline_mv"][0] == pytest.approx(expected, rel=0.01)
        assert figures["reading_side"] == ("bl" if bl == heavy else "blb")


def test_cell_and_window_spread_lower_the_weakest_split():
    caps = {"bl": 40 * FF, "blb": 40 * FF, "so_bl": 10 * FF, "so_blb": 10 * FF, "so_x": 0.0}
    figures = model.point_figures(synthetic_params(caps, variants=2, window_sigma=[10 * PS] * 8), step=0.5 * PS)
    # One term adds 1% of the current, so 1% of the split; the window spread is 10 ps
    # on a slope of 30 uA / 50 fF
    mean = figures["mean_mv"][3]
    assert figures["sigma_cell_mv"][3] == pytest.approx(0.01 * mean, rel=0.02)
    assert figures["sigma_window_mv"][3] == pytest.approx(10 * 0.6, rel=0.02)
    sigma = math.hypot(figures["sigma_cell_mv"][3], figures["sigma_window_mv"][3])
    assert figures["weakest_mv"][3] == pytest.approx(mean - model.expected_maximum(256) * sigma, rel=1e-6)


def test_code_is_the_lowest_that_every_point_passes_in_both_orders():
    early = {"weakest_mv": [50, 95, 96, 120, 150, 180, 210, 240]}
    late = {"weakest_mv": [60, 80, 89, 91, 150, 180, 210, 240]}
    assert model.trimmed_code([early, late]) == 3
    assert model.trimmed_code([late, early]) == 3


def test_no_code_reaching_the_target_gives_eight():
    weak = {"weakest_mv": [10, 20, 30, 40, 50, 60, 70, 89.9]}
    assert model.trimmed_code([weak]) == model.NO_CODE == 8


def test_code_needs_points_of_one_length():
    with pytest.raises(model.ModelError):
        model.trimmed_code([])
    with pytest.raises(model.ModelError):
        model.trimmed_code([{"weakest_mv": [100] * 8}, {"weakest_mv": [100] * 7}])


# BLOCK FIGURES
def test_column_capacitances_from_probe_figures():
    current, g = 30e-6, 1 / 2000
    c_b, c_s, c_x = 50 * FF, 20 * FF, 6 * FF
    # The steady ramp of a probe with these capacitances (column_caps' equations)
    matrix = np.array([[c_b + c_s + c_x, -c_x], [-c_x, c_b + c_s + c_x]])
    s1, s2 = np.linalg.solve(matrix, [current, 0.0])
    d1 = (c_s * s1 + c_x * (s1 - s2)) / g
    d2 = -c_b * s2 / g
    probe = {"bl": {"bl": (s1, d1, g), "blb": (s2, d2, g)}, "blb": {"blb": (s1, d1, g), "bl": (s2, d2, g)}}
    caps = blocks.solve_caps(probe, current)
    assert caps["bl"] == pytest.approx(c_b, rel=1e-6)
    assert caps["blb"] == pytest.approx(c_b, rel=1e-6)
    assert caps["so_bl"] == pytest.approx(c_s, rel=1e-6)
    assert caps["so_x"] == pytest.approx(c_x, rel=1e-6)
    assert caps["residual"] < 1e-9


def test_probe_figures_with_a_rising_bitline_fail():
    g = 1 / 2000
    probe = {"bl": {"bl": (-1e8, 0.01, g), "blb": (1e7, -0.001, g)},
             "blb": {"blb": (-1e8, 0.01, g), "bl": (1e7, -0.001, g)}}
    with pytest.raises(blocks.BlockError):
        blocks.solve_caps(probe, 30e-6)


def test_ramp_sigma_adds_current_and_trip_terms():
    sensitivity = {"current": [0.03, 0.0], "trip": [0.0, 0.004]}
    ramp = [{"per_current": -500 * PS, "per_level": -2e-9}]
    # 3% of the current moves the window by 15 ps, 4 mV of trip level by 8 ps
    assert blocks.ramp_sigma(sensitivity, ramp)[0] == pytest.approx(math.hypot(15, 8) * PS, rel=1e-9)


def test_heaviest_wordline_in_both_orders():
    text = (CASES / "model_column.spice").read_text()
    assert blocks.heaviest_word(text) == 1
    assert blocks.heaviest_word(text.replace("Cw2 WL2 VSS 1.5e-15", "Cw2 WL2 VSS 1.6e-15")) == 2
    assert blocks.heaviest_word(text.replace("Cw1 WL1 VSS 1.5e-15", "Cw1 WL1 VSS 1.6e-15")) == 1
    assert blocks.heaviest_word(text.replace("Cw15 WL15 VSS 1.0e-15", "Cw15 WL15 VSS 1.8e-15")) == 15


def test_net_without_extracted_capacitance_fails():
    text = (CASES / "model_column.spice").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.net_capacitance(text, "gomra_column", ["BLB"])
    assert blocks.net_capacitance(text, "gomra_column", ["SAE"])["SAE"] == pytest.approx(2e-15)


def test_parallel_copy_multiplies_devices_and_capacitors():
    lines = blocks.parallel_copy((CASES / "model_column.spice").read_text(), "gomra_column", 16)
    assert lines[0].split()[1] == "gomra_column_x16"
    assert any(line.startswith("X0 ") and line.endswith("m=16") for line in lines)
    assert any(line.startswith("Cw18 SAE VSS") and line.endswith("3.2e-14") for line in lines)


# PARSERS
def test_mismatch_terms_from_the_kit_file():
    terms = blocks.mismatch_coefficients(CASES / "model_kit")
    assert terms["nmos"] == {"delvto": 0.004, "factuo": 0.006, "dw": 5e-9, "dl": 3e-9}
    assert terms["pmos"]["delvto"] == 0.002
    # delvto and factuo scale with 1/sqrt(W L), dw and dl do not
    assert blocks.sigma_of("delvto", "nmos", 1e-6, 0.25e-6, terms) == pytest.approx(0.008)
    assert blocks.sigma_of("dw", "nmos", 1e-6, 0.25e-6, terms) == 5e-9


def test_a_missing_mismatch_term_fails():
    with pytest.raises(blocks.BlockError, match="dl"):
        blocks.mismatch_coefficients(CASES / "model_kit_short")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_coefficients(CASES / "nokit")


def test_dc_table_reshapes_by_sweep():
    table = blocks.dc_table(CASES / "model_dc.dat", [0.0, 0.5, 1.0], [1.0, 1.1], ["i(vlow0)", "i(vhigh0)"])
    assert table["i(vlow0)"] == [[1e-7, 2e-5, 3e-5], [2e-7, 2.5e-5, 3.5e-5]]


@pytest.mark.parametrize("case", ["model_dc_short_row.dat", "model_dc_garbled.dat", "model_dc_wrong_sweep.dat",
                                  "model_dc_missing.dat"])
def test_garbled_dc_tables_fail(case):
    with pytest.raises(blocks.BlockError):
        blocks.dc_table(CASES / case, [0.0, 0.5, 1.0], [1.0, 1.1], ["i(vlow0)", "i(vhigh0)"])


def test_dc_table_without_the_column_fails():
    with pytest.raises(blocks.BlockError):
        blocks.dc_table(CASES / "model_dc.dat", [0.0, 0.5, 1.0], [1.0, 1.1], ["i(vlow1)"])


def test_header_takes_each_point():
    text = (CASES / "model_header.sp").read_text()
    point = blocks.point_header(text, 1.08, -40).splitlines()
    assert ".temp -40" in point and ".param vdd=1.08" in point
    assert ".temp 27" not in point and ".param vdd=1.2" not in point
    assert blocks.models_folder(text) == pathlib.Path("/kit/ihp-sg13g2/libs.tech/ngspice/models")


def test_header_without_temperature_fails():
    with pytest.raises(blocks.BlockError):
        blocks.point_header((CASES / "model_header_no_temp.sp").read_text(), 1.08, -40)


def test_mismatch_header_draws_the_corner_with_its_seed():
    text = blocks.mismatch_header((CASES / "model_header.sp").read_text(), 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".option method=gear reltol=1e-4 seed=7" in text and "seed=1" not in text
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(text, 8)


def test_run_log_errors_fail():
    for line in ("Error: no such device", "doAnalyses: TRAN:  Timestep too small", "tran simulation interrupted"):
        with pytest.raises(blocks.BlockError):
            blocks.check_log(f"Circuit: x\n{line}\n", "test")
    blocks.check_log("Circuit: x\nTotal iterations = 12\n", "test")


def test_iterations_add_up_over_resets():
    assert blocks.iterations("Total iterations = 10\nx\nTotal iterations = 32\n") == 42
    with pytest.raises(blocks.BlockError):
        blocks.iterations("Total iterations = many\n")


# MODEL BENCH
def test_bench_without_its_environment_fails(monkeypatch):
    import model_bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1.2")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_NETLIST"):
        model_bench.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()
    assert model_bench.main() == 1
