import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import macro_post as post  # noqa: E402
import pattern_gen as plan  # noqa: E402

from macro_waves import NS, VDD, macro, reads_of  # noqa: E402


def accesses_of(reads):
    return [(r, w, "read") for r, w, _ in reads]


def test_known_access_and_split():
    reads = reads_of([0, 1, 2])
    figures, problem = post.pattern_figures(macro(reads, access_ns=2.0), VDD, reads, accesses_of(reads))
    assert problem is None
    assert figures["bit_errors"] == 0
    # CLK crosses 50% 25 ps after the nominal edge, DOUT 25 ps after its own
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.02)
    # SAE at 1.5 ns + 25 ps, bitline falling from 0.5 ns at 0.15 V/ns
    assert figures["split_mv"] == pytest.approx(150 * 1.0, rel=0.05)
    assert figures["clk_wl_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["pch_wl_gap_ps"] == pytest.approx(400, abs=20)
    assert figures["sae_pch_gap_ps"] == pytest.approx(400, abs=20)


@pytest.mark.parametrize("slow", [0, 2])
def test_worst_access_either_order(slow):
    reads = reads_of([3, 4, 5])
    table = macro(reads, access_ns=1.5, late={slow: 3.0})
    figures, problem = post.pattern_figures(table, VDD, reads, accesses_of(reads))
    assert problem is None
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.02)


def test_wrong_bit_is_counted():
    reads = reads_of([0, 1, 2, 3])
    table = macro(reads, wrong_bit=(2, 5))
    figures, problem = post.pattern_figures(table, VDD, reads, accesses_of(reads))
    assert figures["bit_errors"] == 1
    assert problem is not None  # the wrong bit moved the wrong way at read 2


def test_missing_crossing_fails_access():
    reads = reads_of([6, 7])
    table = macro(reads, wrong_edge=(1, 3))
    figures, problem = post.pattern_figures(table, VDD, reads, accesses_of(reads))
    assert "access_ns" not in figures
    assert "DOUT3" in problem
    assert figures["bit_errors"] == 1


def test_aliased_words_give_errors():
    """A decoder that drops ADDR[3:1] stores two words: the march reads wrong data."""
    march = plan.march()
    rows = {}
    got = []
    for op, word, data in march:
        row = word & 1
        if op == "write":
            rows[row] = data
        else:
            got.append(rows[row] != data)
    assert sum(got) > 0


def test_march_writes_and_reads_both_polarities():
    march = plan.march()
    assert len(march) == 4 * plan.WORDS
    for word in range(plan.WORDS):
        for data in (plan.CHECKER[word], ~plan.CHECKER[word] & plan.MASK):
            assert ("write", word, data) in march
            assert ("read", word, data) in march
    stored = {}
    for op, word, data in march:
        if op == "write":
            stored[word] = data
        else:
            assert stored[word] == data


def test_march_ends_with_a_read_inside_the_run():
    march = plan.march()
    assert march[-1][0] == "read"
    last = plan.rise_ns(len(march) - 1)
    assert last + 0.95 * plan.PERIOD_NS < plan.PATTERN_STOP_NS <= last + plan.PERIOD_NS


def test_crossing_edges():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert post.crossing(time, values, 0.5, "rise", 0, 3) == pytest.approx(0.5)
    assert post.crossing(time, values, 0.5, "fall", 0, 3) == pytest.approx(1.5)
    assert post.crossing(time, values, 0.5, "rise", 1, 3) == pytest.approx(2.5)
    assert post.crossing(time, values, 0.5, "fall", 2, 3) is None


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(clk)\n0 0\n1e-9 x\n")
    with pytest.raises(post.MeasureError):
        post.read_table(bad)
    short = tmp_path / "short.dat"
    short.write_text("time v(clk)\n0 0 0\n")
    with pytest.raises(post.MeasureError):
        post.read_table(short)


def test_missing_vector_fails():
    reads = reads_of([0, 1])
    table = macro(reads)
    del table["xcore.sae"]
    with pytest.raises(post.MeasureError):
        post.pattern_figures(table, VDD, reads, accesses_of(reads))


def test_mid_rail_count():
    table = {"time": [0.0, 1.0], "v(x.q)": [0.0, 0.6], "v(x.qb)": [1.2, 1.19], "v(y.q)": [0.0, 0.01]}
    assert post.mid_rail_nodes(table, VDD, 1.0) == (1, 3)
    with pytest.raises(post.MeasureError):
        post.mid_rail_nodes({"time": [0.0, 1.0], "v(clk)": [0, 1]}, VDD, 0.5)


def test_mid_rail_count_on_extracted_names():
    table = {"time": [0.0, 1.0], "x.xc0_q": [0.0, 0.6], "x.xc0_qb": [1.2, 1.19], "x.xc1_q": [1.2, 0.5]}
    assert post.mid_rail_nodes(table, VDD, 1.0) == (2, 3)


def test_command_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["macro_post.py", "pattern"]) == 1
    assert post.main(["macro_post.py", "nonsense"]) == 2


def dout_table(times, words):
    """DOUT held at each word from its time on."""
    table = {"time": []}
    for bit in range(plan.BITS):
        table[f"v(dout{bit})"] = []
    for t, word in zip(times, words):
        for edge in (t, t + 1e-10):
            table["time"].append(edge)
            for bit in range(plan.BITS):
                table[f"v(dout{bit})"].append(VDD if (word >> bit) & 1 else 0.0)
    table["time"][0] = 0.0
    return table


def test_readback_counts_wrong_bits_at_the_sample_time():
    table = dout_table([0.0, 10e-9, 20e-9, 30e-9], [0x5555, 0xAAAA, 0x0000, 0x0000])
    assert post.readback_errors(table, VDD, [(5e-9, 0, 0x5555), (15e-9, 1, 0xAAAA)]) == 0
    # the same sample late, after DOUT has been cleared
    assert post.readback_errors(table, VDD, [(25e-9, 1, 0xAAAA)]) == 8
    # one swapped pair of bits
    assert post.readback_errors(table, VDD, [(5e-9, 0, 0x5556)]) == 2


def test_readback_missing_dout_fails():
    table = dout_table([0.0, 10e-9], [0x5555, 0xAAAA])
    del table["v(dout7)"]
    with pytest.raises(post.MeasureError):
        post.readback_errors(table, VDD, [(5e-9, 0, 0x5555)])


def test_leakage_reads_sample_before_each_reset():
    reads = plan.leakage_reads()
    first, word, data = reads[0]
    assert word == 15 and data == 0xAAAA
    # the opposed read is sampled after the access time and before RST_N falls
    assert plan.FAST.rise_ns(plan.LEAK_OPPOSED_READ) + 4.5 < first < plan.LEAK_OPPOSED_RESET_NS
    assert [w for _, w, _ in reads[1:]] == list(range(plan.WORDS))
    assert all(t > plan.LEAK_RELEASE_NS + 200 for t, _, _ in reads[1:])
    assert [d for _, _, d in reads[1:]] == plan.CHECKER


def test_leakage_words_oppose_one_word_in_every_column():
    for bit in range(plan.BITS):
        column = [(word >> bit) & 1 for word in plan.OPPOSED]
        assert column.count(column[15]) == 1
    # the writes and the stored odd-one-out word give the checkerboard
    words = list(plan.OPPOSED)
    for _, word, data in plan.LEAK_WRITE_PLAN:
        words[word] = data
    assert words == plan.CHECKER
