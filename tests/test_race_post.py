import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import race_post  # noqa: E402

HEADER = ["time", "v(clk)", "v(wlen)", "v(wden)", "v(a0)", "v(a1)", "v(a2)", "v(a3)", "v(dq0)", "v(dq15)"]


def level(t, edges, start=0.0):
    """1.2 V square wave that switches at each time in edges, starting low."""
    value = start
    for edge in edges:
        if t >= edge:
            value = 1.2 - value
    return value


def table(a0_edges, wlen_edges, dq_edges, wden_edges):
    rows = [" ".join(HEADER)]
    clock = [50e-9 + 20e-9 * n + shift for n in range(3) for shift in (0, 10e-9)]
    t = 0.0
    while t <= 110e-9:
        row = [t, level(t, clock), level(t, wlen_edges), level(t, wden_edges),
               level(t, a0_edges), 0.0, 0.0, 0.0, level(t, dq_edges), level(t, dq_edges)]
        rows.append(" ".join(f"{v:.6e}" for v in row))
        t += 10e-12
    return "\n".join(rows) + "\n"


# The address changes 0.8 ns after each edge and WLEN rises 1.3 ns after it and
# falls 1.2 ns after the falling edge; the data changes 0.9 ns after the edge of
# each write and WDEN rises at 1.25 ns.
CLEAN = table(
    a0_edges=[50.8e-9, 70.8e-9, 90.8e-9],
    wlen_edges=[51.3e-9, 61.2e-9, 71.3e-9, 81.2e-9, 91.3e-9, 101.2e-9],
    dq_edges=[70.9e-9, 90.9e-9],
    wden_edges=[71.25e-9, 81.2e-9],
)


def test_known_margins():
    values = race_post.margins(race_post.read_table(CLEAN))
    assert values["race_address_setup_ps"] == pytest.approx(500, abs=15)
    assert values["race_address_hold_ps"] == pytest.approx(20000 + 800 - 10000 - 1200, abs=15)
    assert values["race_data_setup_ps"] == pytest.approx(350, abs=15)
    assert values["race_data_hold_ps"] == pytest.approx(20000 + 900 - 10000 - 1200, abs=15)


def test_enable_ahead_of_the_address_is_negative():
    early = table(
        a0_edges=[50.8e-9, 70.8e-9, 90.8e-9],
        wlen_edges=[51.3e-9, 61.2e-9, 70.5e-9, 81.2e-9, 91.3e-9, 101.2e-9],
        dq_edges=[70.9e-9, 90.9e-9],
        wden_edges=[71.25e-9, 81.2e-9],
    )
    assert race_post.margins(race_post.read_table(early))["race_address_setup_ps"] == pytest.approx(-300, abs=15)


def test_worst_cycle_in_either_order():
    late_first = table(
        a0_edges=[50.8e-9, 71.1e-9, 90.8e-9],
        wlen_edges=[51.3e-9, 61.2e-9, 71.3e-9, 81.2e-9, 91.3e-9, 101.2e-9],
        dq_edges=[70.9e-9, 90.9e-9],
        wden_edges=[71.25e-9, 81.2e-9],
    )
    late_last = table(
        a0_edges=[50.8e-9, 70.8e-9, 91.1e-9],
        wlen_edges=[51.3e-9, 61.2e-9, 71.3e-9, 81.2e-9, 91.3e-9, 101.2e-9],
        dq_edges=[70.9e-9, 90.9e-9],
        wden_edges=[71.25e-9, 81.2e-9],
    )
    for text in (late_first, late_last):
        assert race_post.margins(race_post.read_table(text))["race_address_setup_ps"] == pytest.approx(200, abs=15)


def test_enable_that_never_falls_fails():
    stuck = table(
        a0_edges=[50.8e-9, 70.8e-9, 90.8e-9],
        wlen_edges=[51.3e-9],
        dq_edges=[70.9e-9, 90.9e-9],
        wden_edges=[71.25e-9, 81.2e-9],
    )
    with pytest.raises(race_post.RaceError):
        race_post.margins(race_post.read_table(stuck))


def test_missing_column_fails():
    text = CLEAN.replace("v(wden)", "v(other)", 1)
    with pytest.raises(race_post.RaceError, match="wden"):
        race_post.read_table(text)


def test_garbled_row_fails():
    lines = CLEAN.splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    with pytest.raises(race_post.RaceError):
        race_post.read_table("\n".join(lines))


def test_empty_table_fails():
    with pytest.raises(race_post.RaceError):
        race_post.read_table("time v(clk)\n")
