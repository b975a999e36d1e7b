import csv
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import macro_post as post  # noqa: E402
import pattern_gen as plan  # noqa: E402
import trim_bench as trim  # noqa: E402
import trim_sweep  # noqa: E402
from macro_waves import VDD, macro  # noqa: E402


# DECK
@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0)), (5, (1, 0, 1)), (6, (0, 1, 1)), (7, (1, 1, 1))])
def test_trim_param_bits(code, bits):
    assert trim.trim_param(code) == ".param trim0={} trim1={} trim2={}".format(*bits)


@pytest.mark.parametrize("code", [-1, 8])
def test_trim_param_out_of_range(code):
    with pytest.raises(trim.TrimError):
        trim.trim_param(code)


def test_deck_has_header_netlist_and_code_last():
    text = trim.deck_text("* header\n.temp 85\n.param vdd=1.08\n", "/cells.spice", 3, "/kit")
    lines = text.splitlines()
    assert lines[0].startswith("GOMRA trim pattern") and lines[0].endswith("(code 3)")
    assert lines[2:4] == [".temp 85", ".param vdd=1.08"]
    assert ".include /cells.spice" in lines
    assert lines[-2:] == [".param trim0=1 trim1=1 trim2=0", ".end"]
    assert "$ROOT" not in text and "$PDK_ROOT" not in text
    assert "xmacro" in text and ".tran 1n 1330n" in text


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("title\n.tran 1n 10n\n")
    with pytest.raises(trim.TrimError):
        trim.deck_text("* header\n", "/cells.spice", 0, "/kit", deck=deck)


# FIGURES
def test_strip_prefix():
    table = {"time": [0, 1], "xmacro.xcore.sae": [0, 1], "v(xmacro.xcore.wl0)": [1, 0], "dout0": [0, 0]}
    assert set(trim.strip_prefix(table)) == {"time", "xcore.sae", "v(xcore.wl0)", "dout0"}


def test_strip_prefix_collision_fails():
    with pytest.raises(trim.TrimError):
        trim.strip_prefix({"xcore.sae": [0], "xmacro.xcore.sae": [1]})


def macro_level(table):
    return {("xmacro." + name if name.startswith("xcore.") else name): values for name, values in table.items()}


READS_ONLY = [("read", w, 0x5555 if k % 2 == 0 else 0xAAAA) for k, w in enumerate([0, 5, 10, 15])]


@pytest.fixture(scope="module")
def pattern_waves():
    reads = post.seconds(plan.read_cycles(READS_ONLY))
    return macro(reads, access_ns=2.5, split_v=0.12)


def test_pattern_figures_on_the_macro_level(pattern_waves):
    figures = trim.pattern_figures(macro_level(pattern_waves), VDD, READS_ONLY)
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["split_mv"] == pytest.approx(120, rel=0.05)


def test_pattern_figures_count_a_wrong_bit(pattern_waves):
    reads = post.seconds(plan.read_cycles(READS_ONLY))
    figures = trim.pattern_figures(macro_level(macro(reads, access_ns=2.5, wrong_bit=(1, 3))), VDD, READS_ONLY)
    assert figures["bit_errors"] == 1


def test_pattern_figures_without_sae_fail(pattern_waves):
    bare = {name: values for name, values in pattern_waves.items() if name != "xcore.sae"}
    with pytest.raises(trim.TrimError):
        trim.pattern_figures(macro_level(bare), VDD, READS_ONLY)


# PROCEDURE
def runner(errors_at):
    seen = []

    def run(code):
        seen.append(code)
        return {"bit_errors": errors_at.get(code, 0), "code": code}
    return run, seen


def test_step_up_from_the_model_code():
    run, seen = runner({1: 4, 2: 1})
    assert trim.step_up(1, run)[0] == 3
    assert seen == [1, 2, 3]


def test_step_up_stops_at_the_first_pass():
    run, seen = runner({0: 2, 6: 1})
    assert trim.step_up(5, run)[0] == 5
    assert seen == [5]


def test_step_up_without_a_passing_code():
    run, seen = runner({6: 3, 7: 1})
    code, figures = trim.step_up(6, run)
    assert code == trim.NO_CODE and figures["code"] == 7 and seen == [6, 7]


def test_step_up_from_no_model_code_runs_code_7():
    run, seen = runner({})
    code, figures = trim.step_up(trim.NO_CODE, run)
    assert code == trim.NO_CODE and seen == [7]


@pytest.mark.parametrize("lowest, model, want", [(2, 5, 5), (5, 2, 5), (3, 3, 3), (8, 1, 8)])
def test_trimmed_code_either_order(lowest, model, want):
    assert trim_sweep.trimmed_code(lowest, model) == want


def test_trimmed_code_out_of_range():
    with pytest.raises(trim_sweep.TrimSweepError):
        trim_sweep.trimmed_code(-1, 3)


# TABLES
def test_lowest_table_missing_and_garbled(tmp_path):
    with pytest.raises(trim_sweep.TrimSweepError):
        trim_sweep.read_lowest(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,process,lowest_code,commit\ntt_1v20_27,tt,two,abc1234\n")
    with pytest.raises(trim_sweep.TrimSweepError):
        trim_sweep.read_lowest(garbled)
    short = tmp_path / "short.csv"
    short.write_text("corner,process,commit\ntt_1v20_27,tt,abc1234\n")
    with pytest.raises(trim_sweep.TrimSweepError):
        trim_sweep.read_lowest(short)


def test_lowest_table_round_trip(tmp_path):
    path = tmp_path / "lowest.csv"
    row = {"corner": "ss_1v08_m40", "process": "ss", "commit": "abc1234", "codes_run": 2, "failing_codes": "0",
           "lowest_code": 1, "iterations": 9000, **{key: 1.5 for key in trim.FIGURES}}
    trim_sweep.write_csv([row], path, trim_sweep.LOWEST_KEYS)
    rows = trim_sweep.read_lowest(path)
    assert rows[0]["lowest_code"] == 1 and rows[0]["failing_codes"] == "0"


def test_table_text():
    row = {"corner": "fs_1v08_85", "lowest_code": 0, "model_code": 4, "code": 4, "bit_errors": 0.0,
           "access_ns": 3.123, "split_mv": 171.26, "so_split_mv": 140.04, "model_weakest_mv": 93.71,
           "lowest_commit": "abc1234", "commit": "def5678"}
    text = trim_sweep.table_rst([row])
    assert text.startswith(".. generated by benches/trim_sweep.py")
    assert "   * - fs_1v08_85\n     - 0\n     - 4\n     - 4\n     - 0\n     - 3.12\n     - 171.3" in text
    assert "commit abc1234" in text and "commit def5678" in text
