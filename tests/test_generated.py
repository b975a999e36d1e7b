"""The committed generated netlists are what their generators type out now."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))
import gen_array  # noqa: E402
import gen_ic  # noqa: E402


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

