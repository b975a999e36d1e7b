"""The committed generated netlists are what their generators type out now."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))
import gen_array  # noqa: E402
import gen_ic  # noqa: E402
import pattern_gen  # noqa: E402


def test_array_matches_its_generator():
    assert (ROOT / "spice" / "gomra_array.sp").read_text() == gen_array.array()


def test_initial_states_match_their_generator():
    for name, (prefix, where) in gen_ic.FILES.items():
        text = (ROOT / "benches" / "include" / name).read_text()
        assert text == gen_ic.initial(prefix, where)


def test_initial_states_name_every_cell_once():
    text = gen_ic.initial("xcore.xarr.", "the fixture")
    q = [line.split()[1] for line in text.splitlines() if line.startswith(".ic")]
    assert len(q) == 256 and len(set(q)) == 256
    assert "v(xcore.xarr.xcol15.xc15_q)=0" in q
    assert "v(xcol15.xc15_q)=0" in gen_ic.initial("", "the address-race bench")



def test_bench_includes_match_their_generator():
    for name, text in pattern_gen.includes().items():
        assert (ROOT / "benches" / "include" / name).read_text() == text, name


def test_reset_state_holds_each_column_once():
    text = pattern_gen.reset_ic()
    held = [item.split("=")[0] for line in text.splitlines() if line.startswith(".ic")
            for item in line.split()[1:]]
    assert len(held) == 4 * pattern_gen.BITS and len(set(held)) == len(held)
    assert "v(xcore.xarr.xcol15.sob)" in held
    # nodes the reset drives, never a node of the extracted column
    level = pattern_gen.reset_state()
    assert level["xcore.pchb"] == 1 and level["xcore.wlcut"] == 1 and level["dout0"] == 0
    assert level["xcore.xdec.pb0"] == 1 and level["xcore.xdec.pa0"] == 0
    assert not any(node.startswith("xcore.xarr.") for node in level)
    assert ".nodeset v(a_q0)=0" in text
