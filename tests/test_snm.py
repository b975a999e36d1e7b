import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import snm_post as post  # noqa: E402

VDD = 1.2


def step_forced_q(trip):
    """QB against a forced Q for an ideal inverter that trips at `trip`."""
    return [(0.0, VDD), (trip, VDD), (trip, 0.0), (VDD, 0.0)]


def step_forced_qb(trip):
    """Q against a forced QB for an ideal inverter that trips at `trip`."""
    return [(VDD, 0.0), (VDD, trip), (0.0, trip), (0.0, VDD)]


def linear_forced_q(gain, count=241):
    """Piecewise-linear inverter around VDD/2, breakpoints included."""
    knees = [VDD / 2 - VDD / (2 * gain), VDD / 2 + VDD / (2 * gain)]
    inputs = sorted({VDD * k / (count - 1) for k in range(count)} | set(knees))
    return [(x, min(VDD, max(0.0, VDD / 2 - gain * (x - VDD / 2)))) for x in inputs]


def mirror(points):
    return [(qb, q) for q, qb in points]


# KNOWN ANSWERS

def test_ideal_steps_give_half_the_supply():
    assert post.lobes(step_forced_q(VDD / 2), step_forced_qb(VDD / 2)) == pytest.approx((VDD / 2, VDD / 2), abs=1e-12)


@pytest.mark.parametrize("gain", [2.0, 4.0, 10.0])
def test_linear_inverters_match_the_closed_form(gain):
    forced_q = linear_forced_q(gain)
    expected = VDD / 2 * (1 - 1 / gain)
    assert post.snm(forced_q, mirror(forced_q)) == pytest.approx(expected, abs=1e-9)


def test_unity_gain_has_no_margin():
    forced_q = linear_forced_q(1.0)
    assert post.snm(forced_q, mirror(forced_q)) == pytest.approx(0.0, abs=1e-9)


# ASYMMETRIC BUTTERFLY

def test_asymmetric_lobes_are_told_apart():
    q_low, q_high = post.lobes(step_forced_q(0.4), step_forced_qb(0.7))
    assert q_low == pytest.approx(0.4, abs=1e-12)
    assert q_high == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("curves", [
    (step_forced_q(0.4), step_forced_qb(0.7)),
    (step_forced_qb(0.7), step_forced_q(0.4)),
    (step_forced_q(0.8), step_forced_qb(0.5)),
    (step_forced_qb(0.5), step_forced_q(0.8)),
])
def test_smaller_lobe_is_picked_in_either_order(curves):
    assert post.snm(*curves) == pytest.approx(0.4, abs=1e-12)


def test_closed_lobe_has_no_margin():
    # the low level of QB is read up to 0.8 V, above the 0.7 V trip of the other side
    upset = [(0.0, VDD), (0.4, VDD), (0.4, 0.8), (VDD, 0.8)]
    q_low, q_high = post.lobes(upset, step_forced_qb(0.7))
    assert q_low == pytest.approx(0.4, abs=1e-12)
    assert q_high <= 1e-12
    assert post.snm(upset, step_forced_qb(0.7)) == q_high


def test_main_prints_both_conditions(capsys):
    assert post.main([str(CASES / "snm_asymmetric")]) == 0
    printed = capsys.readouterr().out
    assert "read_snm_mv = 400.00" in printed
    assert "hold_snm_mv = 400.00" in printed


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("snm_missing.dat", "missing"),
    ("snm_empty.dat", "empty"),
    ("snm_garbled.dat", "not numeric"),
    ("snm_no_qb_column.dat", "no columns"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(post.ButterflyError, match=message):
        post.read_curve(CASES / name)


def test_rising_curve_fails():
    rising = [(0.0, 0.0), (0.6, 0.7), (1.2, 1.2)]
    with pytest.raises(post.ButterflyError, match="falling"):
        post.snm(rising, step_forced_qb(0.6))


def test_folder_without_hold_curves_fails(tmp_path, capsys):
    for name in ("read_q.dat", "read_qb.dat"):
        (tmp_path / name).write_text((CASES / "snm_asymmetric" / name).read_text())
    assert post.main([str(tmp_path)]) == 1
    assert "hold_q.dat is missing" in capsys.readouterr().err
