import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import macro_post as post  # noqa: E402
import pattern_gen as plan  # noqa: E402
from macro_waves import NS, PS, VDD, SO_SHARE, macro, reads_of, write_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
ALL = range(plan.BITS)


def read_reads():
    return post.seconds(plan.read_cycles(plan.READ_PLAN))


# KNOWN ANSWERS
def test_known_read_figures():
    reads = read_reads()
    table = macro(reads, columns=ALL, access_ns=1.8, split_v=0.15, swing_v=0.3)
    figures, problem = post.read_figures(table, VDD, reads, ALL)
    assert problem is None
    assert figures["bit_errors"] == 0
    assert figures["split_mv"] == pytest.approx(150, rel=0.01)
    assert figures["so_split_mv"] == pytest.approx(150 * SO_SHARE, rel=0.01)
    assert figures["bl_swing_mv"] == pytest.approx(300, rel=0.01)
    assert figures["bl_overshoot_mv"] == pytest.approx(150, rel=0.02)
    assert figures["wl_dwl_ps"] == pytest.approx(50, abs=2)
    assert figures["wl_sae_ps"] == pytest.approx(1000, abs=2)
    assert figures["clk_wl_ns"] == pytest.approx(0.5, abs=0.002)
    assert figures["access_ns"] == pytest.approx(1.8, abs=0.002)


def test_overshoot_ignores_a_lifted_high_bitline():
    reads = read_reads()
    table = macro(reads, columns=ALL, split_v=0.15, swing_v=0.3, lift_v=0.03)
    figures, _ = post.read_figures(table, VDD, reads, ALL)
    assert figures["split_mv"] == pytest.approx(180, rel=0.01)
    assert figures["bl_overshoot_mv"] == pytest.approx(150, rel=0.02)


def test_split_the_wrong_way_is_negative():
    reads = read_reads()
    table = macro(reads, columns=ALL)
    column = "xcore.xarr.xcol3"
    table[f"{column}.bl"], table[f"{column}.blb"] = table[f"{column}.blb"], table[f"{column}.bl"]
    figures, _ = post.read_figures(table, VDD, reads, ALL)
    assert figures["split_mv"] == pytest.approx(-150, rel=0.01)


def test_dwl_ahead_of_the_wordline_is_negative():
    reads = read_reads()
    table = macro(reads, columns=ALL, dwl_of={0: 0.42 * NS, 1: 0.42 * NS, 2: 0.42 * NS})
    figures, _ = post.read_figures(table, VDD, reads, ALL)
    assert figures["wl_dwl_ps"] == pytest.approx(-80, abs=2)


# WORST OF UNEQUAL VALUES, EITHER ORDER
@pytest.mark.parametrize("weak", [(0, 14), (2, 1)])
def test_lowest_split_and_largest_overshoot(weak):
    reads = read_reads()
    table = macro(reads, columns=ALL, split_v=0.15, swing_v=0.3, split_of={weak: 0.08})
    figures, _ = post.read_figures(table, VDD, reads, ALL)
    assert figures["split_mv"] == pytest.approx(80, rel=0.01)
    assert figures["so_split_mv"] == pytest.approx(80 * SO_SHARE, rel=0.01)
    assert figures["bl_overshoot_mv"] == pytest.approx(220, rel=0.02)


@pytest.mark.parametrize("deep", [(0, 2), (2, 13)])
def test_largest_swing(deep):
    reads = read_reads()
    table = macro(reads, columns=ALL, swing_v=0.3, swing_of={deep: 0.7})
    figures, _ = post.read_figures(table, VDD, reads, ALL)
    assert figures["bl_swing_mv"] == pytest.approx(700, rel=0.01)
    assert figures["bl_overshoot_mv"] == pytest.approx(550, rel=0.02)


@pytest.mark.parametrize("first, last, want", [(0.58, 0.47, 80), (0.47, 0.58, 80),
                                               (0.42, 0.53, -80), (0.53, 0.42, -80)])
def test_largest_wordline_to_dwl_keeps_its_sign(first, last, want):
    """DWL starts 0.5 ns after CLK in step with WL, so a start at 0.58 ns is +80 ps."""
    reads = read_reads()
    table = macro(reads, columns=ALL, dwl_of={0: first * NS, 1: 0.5 * NS, 2: last * NS})
    figures, _ = post.read_figures(table, VDD, reads, ALL)
    assert figures["wl_dwl_ps"] == pytest.approx(want, abs=2)


@pytest.mark.parametrize("early", [0, 2])
def test_shortest_wordline_to_sae(early):
    reads = read_reads()
    figures, _ = post.read_figures(macro(reads, columns=ALL, sae_of={early: 1.2 * NS}), VDD, reads, ALL)
    assert figures["wl_sae_ps"] == pytest.approx(700, abs=2)
    assert figures["split_mv"] == pytest.approx(150 * 0.7, rel=0.01)


@pytest.mark.parametrize("slow", [0, 2])
def test_longest_access(slow):
    reads = read_reads()
    figures, _ = post.read_figures(macro(reads, columns=ALL, access_ns=1.5, late={slow: 2.6}), VDD, reads, ALL)
    assert figures["access_ns"] == pytest.approx(2.6, abs=0.002)


def test_wrong_bit_is_counted():
    reads = read_reads()
    figures, _ = post.read_figures(macro(reads, columns=ALL, wrong_bit=(1, 9)), VDD, reads, ALL)
    assert figures["bit_errors"] == 1


# MISSING AND GARBLED INPUT
def test_missing_dwl_edge_fails():
    reads = read_reads()
    with pytest.raises(post.MeasureError, match="DWL"):
        post.read_figures(macro(reads, columns=ALL, no_dwl=(1,)), VDD, reads, ALL)


def test_missing_sense_node_fails():
    reads = read_reads()
    table = macro(reads, columns=ALL)
    del table["xcore.xarr.xcol7.sob"]
    with pytest.raises(post.MeasureError, match="xcol7.sob"):
        post.read_figures(table, VDD, reads, ALL)


def test_missing_dout_edge_withholds_access():
    reads = read_reads()
    figures, problem = post.read_figures(macro(reads, columns=ALL, wrong_edge=(1, 4)), VDD, reads, ALL)
    assert "access_ns" not in figures
    assert "DOUT4" in problem


def run_read(monkeypatch, folder, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["macro_post.py", "read"])
    return status, capsys.readouterr()


def test_read_command_prints_every_figure(monkeypatch, tmp_path, capsys):
    write_table(macro(read_reads(), columns=ALL), tmp_path / "read.dat")
    status, printed = run_read(monkeypatch, tmp_path, capsys)
    assert status == 0
    names = [line.split(" = ")[0] for line in printed.out.splitlines()]
    for name in ("bit_errors", "split_mv", "so_split_mv", "bl_swing_mv", "bl_overshoot_mv",
                 "wl_dwl_ps", "wl_sae_ps", "access_ns"):
        assert name in names


@pytest.mark.parametrize("case, reason", [("read_garbled", "not a number"), ("read_no_sense", "xcol0.so"),
                                          ("read_empty", "missing or empty")])
def test_read_command_fails_on_bad_files(monkeypatch, capsys, case, reason):
    status, printed = run_read(monkeypatch, CASES / case, capsys)
    assert status == 1
    assert printed.out == ""
    assert reason in printed.err


def test_read_command_fails_without_file(monkeypatch, tmp_path, capsys):
    status, printed = run_read(monkeypatch, tmp_path, capsys)
    assert status == 1
    assert "read.dat" in printed.err


# PATTERN
def test_pattern_prints_the_read_figures():
    reads = reads_of([0, 1, 2])
    accesses = [(r, w, "read") for r, w, _ in reads]
    figures, problem = post.pattern_figures(macro(reads, split_of={(1, 15): 0.1}), VDD, reads, accesses)
    assert problem is None
    assert figures["split_mv"] == pytest.approx(100, rel=0.01)
    assert figures["so_split_mv"] == pytest.approx(100 * SO_SHARE, rel=0.01)
    assert figures["bl_swing_mv"] == pytest.approx(300, rel=0.01)
    assert figures["bl_overshoot_mv"] == pytest.approx(200, rel=0.02)
    assert figures["wl_dwl_ps"] == pytest.approx(50, abs=2)
    assert figures["wl_sae_ps"] == pytest.approx(1000, abs=2)


# GENERATED INCLUDES
def test_generated_includes_match_their_generator():
    for name, text in plan.includes().items():
        assert (ROOT / "benches" / "include" / name).read_text() == text, name


def test_checkerboard_ic_follows_the_plan():
    lines = [line for line in plan.checkerboard_ic().splitlines() if line.startswith(".ic")]
    assert len(lines) == plan.WORDS * plan.BITS
    assert ".ic v(xcore.xarr.xcol0.xc0_q)={vdd} v(xcore.xarr.xcol0.xc0_qb)=0" in lines
    assert ".ic v(xcore.xarr.xcol0.xc15_q)=0 v(xcore.xarr.xcol0.xc15_qb)={vdd}" in lines
    assert ".ic v(xcore.xarr.xcol15.xc15_q)={vdd} v(xcore.xarr.xcol15.xc15_qb)=0" in lines


def test_read_deck_follows_the_fixture_and_the_plan():
    """The read bench's .ic lines must come after the fixture's, which they override."""
    deck = (ROOT / "benches" / "read.sp").read_text()
    assert deck.index("gomra_macro_tb.sp") < deck.index("read_ic.sp")
    assert f".tran 1n {plan.READ_STOP_NS:g}n" in deck


def test_energy_windows_follow_the_plan():
    deck = (ROOT / "benches" / "energy.sp").read_text()
    counted = plan.FAST.rise_ns(plan.ENERGY_COUNTED)
    idle = plan.FAST.rise_ns(plan.ENERGY_IDLE)
    assert f"from={counted:g}n to={counted + plan.PERIOD_NS:g}n" in deck
    assert f"from={idle:g}n to={idle + plan.PERIOD_NS:g}n" in deck
    assert f".tran 1n {plan.ENERGY_STOP_NS:g}n" in deck
    pattern = (ROOT / "benches" / "pattern.sp").read_text()
    assert f".tran 1n {plan.PATTERN_STOP_NS:g}n" in pattern


def test_leakage_windows_follow_the_plan():
    deck = (ROOT / "benches" / "leakage.sp").read_text()
    assert "from=" not in deck and "leakage_meas.sp" in deck
    assert deck.index("gomra_macro_tb.sp") < deck.index("leakage_ic.sp")
    assert f".tran 20n {plan.LEAKAGE_STOP_NS:g}n" in deck
    measures = plan.leakage_measures()
    resets = {"opposed": (plan.LEAK_OPPOSED_RESET_NS, plan.LEAK_OPPOSED_RELEASE_NS),
              "checker": (plan.LEAK_RESET_NS, plan.LEAK_RELEASE_NS)}
    for case, end in plan.LEAK_CASES.items():
        reset, release = resets[case]
        start = end - plan.LEAK_WINDOW_NS
        # the window ends before the release and opens at least 2 us into the reset
        assert reset + 2000 < start < end < release
        assert f".meas tran supply_{case} avg i(vdd) from={start:.1f}n to={end:.1f}n" in measures
        assert measures.count(f"_{case} avg i(") == 9
    assert "i_vdd_ua param='max(i_vdd_opposed_ua,i_vdd_checker_ua)'" in measures


def test_leakage_clock_stops_low_then_high():
    clock = pwl_points(plan.includes()["leakage_stim.sp"], "vclk")
    low = [(t, u) for (t, a), (u, b) in zip(clock, clock[1:]) if a == b == "0" and u - t > plan.PERIOD_NS]
    high = [(t, u) for (t, a), (u, b) in zip(clock, clock[1:]) if a == b == "{vdd}" and u - t > plan.PERIOD_NS]
    assert len(low) == 1 and len(high) == 1
    assert low[0][0] < plan.LEAK_OPPOSED_RESET_NS + 10 and low[0][1] > plan.LEAK_OPPOSED_RELEASE_NS
    assert high[0][0] < plan.LEAK_RESET_NS and high[0][1] > plan.LEAK_RELEASE_NS


def pwl_points(text, name):
    """(time in ns, level) corners of one generated pwl source."""
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(t.rstrip("n")), level) for t, level in zip(fields[::2], fields[1::2])]


def test_leakage_iref_is_off_only_in_reset():
    text = plan.includes()["leakage_stim.sp"]
    iref = pwl_points(text, "iiref")
    on = float(iref[0][1])
    assert on == pytest.approx(plan.IREF_AMPS)
    falls = [t for (t, a), (_, b) in zip(iref, iref[1:]) if float(a) > 0 and float(b) == 0]
    rises = [t for (t, a), (_, b) in zip(iref, iref[1:]) if float(a) == 0 and float(b) > 0]
    assert falls == [pytest.approx(plan.LEAK_OPPOSED_RESET_NS - plan.EDGE_NS),
                     pytest.approx(plan.LEAK_RESET_NS - plan.EDGE_NS)]
    assert rises == [pytest.approx(plan.LEAK_OPPOSED_RELEASE_NS), pytest.approx(plan.LEAK_RELEASE_NS)]


@pytest.mark.parametrize("name", ["pattern_stim.sp", "leakage_stim.sp"])
def test_inputs_move_with_the_falling_clock(name):
    """Every input edge of the long benches starts with a falling CLK edge, or where
    one would be while CLK is held high, so it adds no breakpoint of its own."""
    text = plan.includes()[name]
    clock = pwl_points(text, "vclk")
    falls = {t for (t, a), (_, b) in zip(clock, clock[1:]) if a == "{vdd}" and b == "0"}
    held = [(t, u) for (t, a), (u, b) in zip(clock, clock[1:]) if a == b == "{vdd}"]
    inputs = ["ven", "vwe"] + [f"vaddr{bit}" for bit in range(4)] + [f"vdin{bit}" for bit in range(plan.BITS)]
    edges = 0
    for source in inputs:
        points = pwl_points(text, source)
        for (t, a), (_, b) in zip(points, points[1:]):
            if a != b:
                edges += 1
                assert (t - plan.FIRST_RISE_NS) % plan.PERIOD_NS == plan.PERIOD_NS / 2
                assert t in falls or any(start < t < end for start, end in held), f"{source} moves at {t} ns"
    assert edges > 40


def test_inputs_never_change_before_reset_release():
    late = plan.Timeline(idle_cycles=0, reset_release_ns=25.0, setup_ns=10.0, iref_at_start=True)
    with pytest.raises(ValueError):
        plan.stimulus(late, [(0, plan.READ_PLAN)], 100.0, "too early")
