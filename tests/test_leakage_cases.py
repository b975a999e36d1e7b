import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import leakage_cases as cases  # noqa: E402
import pattern_gen as plan  # noqa: E402
from test_read_post import pwl_points  # noqa: E402

LOG = """i_vdd_opposed_read_high_ua=  9.18004e-01
i_array_opposed_read_high_ua  =  2.64760e-01
i_periphery_opposed_read_high_ua=  6.53244e-01
i_sense_opposed_read_high_ua  =  1.36580e-01
i_vdd_ua            =  9.18004e-01
settle_pct          =  2.53164e-01
Transient iterations = 9123
"""


def test_figures_of_a_log():
    figures = cases.figures_of(LOG, "opposed_read_high")
    assert figures["i_vdd_ua"] == pytest.approx(0.918004)
    assert figures["i_array_ua"] == pytest.approx(0.26476)
    assert figures["i_sense_ua"] == pytest.approx(0.13658)
    assert figures["settle_pct"] == pytest.approx(0.253164)
    assert figures["iterations"] == 9123


def test_missing_figure_or_other_case_fails():
    with pytest.raises(cases.CaseError):
        cases.figures_of(LOG.replace("i_array_opposed", "i_array_checker"), "opposed_read_high")
    with pytest.raises(cases.CaseError):
        cases.figures_of(LOG, "checker_read_high")
    with pytest.raises(cases.CaseError):
        cases.figures_of(LOG.replace("Transient iterations = 9123", ""), "opposed_read_high")


@pytest.mark.parametrize("timing, offset, level", [("read_high", 6.0, "0"), ("low_phase", 16.0, "0"),
                                                   ("write_high", 6.0, "{vdd}"), ("read_early", 0.5, "{vdd}")])
def test_reset_falls_at_its_offset_and_clk_holds(timing, offset, level):
    stim, ic, window, stop = cases.case_plan("zeros", timing)
    reset = plan.LEAKAGE.rise_ns(0) + offset
    rst = pwl_points(stim, "vrst")
    assert [t for (t, a), (_, b) in zip(rst, rst[1:]) if a == "{vdd}" and b == "0"] == [pytest.approx(reset)]
    (end,) = window.values()
    assert end == pytest.approx(reset + cases.HOLD_NS) and stop > end
    clock = pwl_points(stim, "vclk")
    assert clock[-1][1] == level
    # no clock edge after the reset
    assert max(t for t, _ in clock) < reset + plan.PERIOD_NS


def test_write_opposes_word_zero():
    stim, ic, _, _ = cases.case_plan("zeros", "write_high")
    din = pwl_points(stim, "vdin3")
    assert din[-1][1] == "{vdd}"
    assert ".ic v(xcore.xarr.xcol3.xc15_q)=0" in ic
