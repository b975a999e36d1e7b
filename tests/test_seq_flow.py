import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def reordered(text, first, second):
    lines = text.splitlines()
    a = next(i for i, line in enumerate(lines) if line.startswith(first))
    b = next(i for i, line in enumerate(lines) if line.startswith(second))
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines) + "\n"


# SLACK

def test_hold_takes_the_violated_gate():
    assert seq_flow.worst_slack(case("seq_flow_hold.rpt"), "slow", "min") == pytest.approx(-0.12)


def test_hold_worst_in_either_order():
    text = reordered(case("seq_flow_hold.rpt"), "d_q[0]", "_078_")
    assert seq_flow.worst_slack(text, "slow", "min") == pytest.approx(-0.12)


def test_setup_takes_the_latch_over_the_groups():
    assert seq_flow.worst_slack(case("seq_flow_setup.rpt"), "fast", "max") == pytest.approx(5.94)


def test_setup_worst_across_groups_in_either_order():
    text = case("seq_flow_setup.rpt")
    swapped = text.replace("armed$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)   20.08    4.21   15.87 (MET)",
                           "armed$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)   20.08   17.21    2.87 (MET)")
    assert seq_flow.worst_slack(swapped, "fast", "max") == pytest.approx(2.87)


def test_report_of_the_other_corner_fails():
    with pytest.raises(seq_flow.ReportError, match="corner slow max"):
        seq_flow.worst_slack(case("seq_flow_setup.rpt"), "slow", "max")


def test_hold_groups_in_a_setup_report_fail():
    text = case("seq_flow_hold.rpt").replace("corner slow min", "corner slow max")
    with pytest.raises(seq_flow.ReportError, match="another check"):
        seq_flow.worst_slack(text, "slow", "max")


def test_no_paths_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.worst_slack(case("seq_flow_no_paths.rpt"), "slow", "max")


def test_empty_report_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.worst_slack("", "slow", "min")


def test_garbled_row_fails():
    text = case("seq_flow_hold.rpt").replace("0.43 (MET)", "0.4x (MET)")
    with pytest.raises(seq_flow.ReportError, match="unread line"):
        seq_flow.worst_slack(text, "slow", "min")


def test_negative_slack_marked_met_fails():
    text = case("seq_flow_hold.rpt").replace("-0.12 (VIOLATED)", "-0.12 (MET)")
    with pytest.raises(seq_flow.ReportError, match="disagree"):
        seq_flow.worst_slack(text, "slow", "min")


# ROUTE

def test_route_takes_the_last_count():
    assert seq_flow.route_violations(case("seq_flow_route.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.route_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


# DERATE

def test_derate_five_percent_both_sides():
    derate, sides = seq_flow.derate_percent(case("seq_flow_derate.rpt"))
    assert sides["late"] == pytest.approx(5.0, abs=0.01)
    assert sides["early"] == pytest.approx(5.0, abs=0.01)
    assert derate == pytest.approx(5.0, abs=0.01)


def test_derate_takes_the_smaller_side_in_either_order():
    text = "early fast x 0.98 1.0\nlate slow y 1.05 1.0\n"
    assert seq_flow.derate_percent(text)[0] == pytest.approx(2.0)
    text = "late slow y 1.02 1.0\nearly fast x 0.95 1.0\n"
    assert seq_flow.derate_percent(text)[0] == pytest.approx(2.0)


def test_derate_with_swapped_sides_is_negative():
    text = "late slow y 0.95 1.0\nearly fast x 1.05 1.0\n"
    assert seq_flow.derate_percent(text)[0] == pytest.approx(-5.0)


def test_derate_missing_side_fails():
    with pytest.raises(seq_flow.ReportError, match="lacks"):
        seq_flow.derate_percent("late slow y 1.05 1.0\n")


def test_derate_garbled_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.derate_percent("late slow y 1.05\nearly fast x 0.95 1.0\n")


def test_derate_without_delay_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.derate_percent("late slow y 0 0\nearly fast x 0.95 1.0\n")


# LEAKAGE

def test_leakage_total_in_nanowatts():
    assert seq_flow.leakage_nw(case("seq_flow_power.rpt")) == pytest.approx(197.509)


def test_leakage_without_total_fails():
    text = "\n".join(line for line in case("seq_flow_power.rpt").splitlines()
                     if not line.startswith("Total"))
    with pytest.raises(seq_flow.ReportError):
        seq_flow.leakage_nw(text)


def test_leakage_garbled_total_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.leakage_nw("Total 0.0 0.0\n")


# ADDRESS RACE

RACE = (CASES / "seq_flow_race.rpt").read_text()
TWO_BITS = (("a_q", 2), ("d_q", 2))


def test_race_margins_known_answer():
    margins = seq_flow.race_margins(RACE, 20.0, TWO_BITS)
    assert margins["race_address_setup_slow_ns"] == pytest.approx(1.341563 - 0.990561)
    assert margins["race_address_hold_slow_ns"] == pytest.approx(20 + 0.848885 - 11.439430)
    assert margins["race_data_setup_slow_ns"] == pytest.approx(1.339743 - 1.100318)
    assert margins["race_data_hold_slow_ns"] == pytest.approx(20 + 0.857926 - 11.440409)


def test_race_takes_the_latest_register_in_either_order():
    lines = RACE.splitlines()
    reordered_text = "\n".join(reversed(lines)) + "\n"
    assert seq_flow.race_margins(reordered_text, 20.0, TWO_BITS) == seq_flow.race_margins(RACE, 20.0, TWO_BITS)


def test_race_enable_before_the_address_is_negative():
    text = RACE.replace("slow wlen min rise 1.341563", "slow wlen min rise 0.500000")
    assert seq_flow.race_margins(text, 20.0, TWO_BITS)["race_address_setup_slow_ns"] < 0


def test_race_fall_in_the_wrong_phase_fails():
    text = RACE.replace("slow wlen max fall 11.439430", "slow wlen max fall 1.439430")
    with pytest.raises(seq_flow.ReportError, match="phases"):
        seq_flow.race_margins(text, 20.0, TWO_BITS)


def test_race_without_enable_fails():
    text = "\n".join(line for line in RACE.splitlines() if " wden " not in line)
    with pytest.raises(seq_flow.ReportError, match="wden"):
        seq_flow.race_margins(text, 20.0, TWO_BITS)


def test_race_with_one_register_bit_fails():
    text = "\n".join(line for line in RACE.splitlines() if "d_q[1]" not in line)
    with pytest.raises(seq_flow.ReportError, match="d_q"):
        seq_flow.race_margins(text, 20.0, TWO_BITS)


def test_race_garbled_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.race_margins(RACE.replace("0.975122", "0.97x"), 20.0, TWO_BITS)


def test_race_empty_fails():
    with pytest.raises(seq_flow.ReportError):
        seq_flow.race_margins("", 20.0, TWO_BITS)
