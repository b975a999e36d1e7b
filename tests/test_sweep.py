import csv
import os
import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import macro_post as post  # noqa: E402
import pattern_gen as plan  # noqa: E402
import sweep  # noqa: E402
from macro_waves import macro, write_table  # noqa: E402

RUSAGE = "Total iterations = 2462\nTransient iterations = 2454\nTransient timepoints = 679\n"


@pytest.fixture(scope="module")
def good_read(tmp_path_factory):
    path = tmp_path_factory.mktemp("waves") / "read.dat"
    reads = post.seconds(plan.read_cycles(plan.READ_PLAN))
    write_table(macro(reads, columns=range(plan.BITS), split_v=0.15), path)
    return path.read_text()


@pytest.fixture
def no_netlists(monkeypatch):
    monkeypatch.setattr(sweep, "spice_settings", lambda: ("method=gear reltol=1e-4", []))


def fake_ngspice(monkeypatch, waves, status=0, log=RUSAGE, seen=None):
    def simulate(folder):
        if seen is not None:
            seen[folder.name] = (folder / "run.sp").read_text()
        (folder / "run.log").write_text(log)
        if waves is not None:
            (folder / "read.dat").write_text(waves)
        return status
    monkeypatch.setattr(sweep, "simulate", simulate)


# TABLES
def test_crossings_table(monkeypatch, tmp_path, good_read, no_netlists):
    seen = {}
    fake_ngspice(monkeypatch, good_read, seen=seen)
    assert sweep.main(["crossings", "--first", "3", "--out", str(tmp_path)]) == 0
    with open(tmp_path / "crossings.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["name"] for row in rows] == ["tt_1v08_m40", "tt_1v08_85", "tt_1v32_m40"]
    assert [float(row["vdd"]) for row in rows] == [1.08, 1.08, 1.32]
    assert float(rows[0]["split_mv"]) == pytest.approx(150, rel=0.01)
    assert int(rows[0]["iterations"]) == 2454
    assert int(rows[0]["op_iterations"]) == 8
    assert rows[0]["code"] == "5"
    assert ".temp 85" in seen["tt_1v08_85"] and ".param vdd=1.32" in seen["tt_1v32_m40"]
    summary = (tmp_path / "crossings_summary.txt").read_text()
    assert "3 runs, 0 bit errors" in summary


def test_mismatch_table_names_the_lowest_seed(monkeypatch, tmp_path, good_read, no_netlists):
    seen = []

    def simulate(folder):
        seen.append(folder.name)
        (folder / "run.log").write_text(RUSAGE)
        if folder.name == "seed2":
            reads = post.seconds(plan.read_cycles(plan.READ_PLAN))
            write_table(macro(reads, columns=range(plan.BITS), split_of={(1, 9): 0.09}), folder / "read.dat")
        else:
            (folder / "read.dat").write_text(good_read)
        return 0
    monkeypatch.setattr(sweep, "simulate", simulate)
    assert sweep.main(["split-mismatch", "--first", "3", "--out", str(tmp_path)]) == 0
    with open(tmp_path / "split_mismatch.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["seed"] for row in rows] == ["1", "2", "3"]
    assert float(rows[1]["split_mv"]) == pytest.approx(90, rel=0.01)
    summary = (tmp_path / "split_mismatch_summary.txt").read_text()
    last = summary.splitlines()[-1]
    assert last.startswith("lowest split over the seeds") and last.endswith("mV at seed 2")
    assert float(last.split()[-5]) == pytest.approx(90, rel=0.01)


def test_split_sweep_plot_or_its_reason(monkeypatch, tmp_path, good_read, no_netlists):
    fake_ngspice(monkeypatch, good_read)
    status = sweep.main(["split-sweep", "--first", "2", "--out", str(tmp_path)])
    assert (tmp_path / "split_sweep.csv").is_file()
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        assert status == 1
        assert not (tmp_path / "split_sweep.png").exists()
    else:
        assert status == 0
        assert (tmp_path / "split_sweep.png").stat().st_size > 0


def test_table_refuses_a_row_without_a_figure(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.write_table([{"name": "x", "split_mv": 1.0}], tmp_path / "t.csv", ["name", "split_mv", "access_ns"])


# FAILURES
@pytest.mark.parametrize("status, log, waves, reason", [
    (1, RUSAGE, "good", "exited with 1"),
    (0, "Error: unknown subckt: xcore.xdec\n" + RUSAGE, "good", "unknown subckt"),
    (0, RUSAGE, None, "missing or empty"),
    (0, RUSAGE, "time clk\n0 0\n1e-9 x\n", "not a number"),
])
def test_a_failed_run_fails_the_sweep(monkeypatch, tmp_path, capsys, good_read, no_netlists,
                                      status, log, waves, reason):
    fake_ngspice(monkeypatch, good_read if waves == "good" else waves, status=status, log=log)
    assert sweep.main(["crossings", "--first", "2", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "crossings.csv").exists()
    assert reason in capsys.readouterr().err


def test_no_new_run_after_a_failure(monkeypatch, tmp_path, no_netlists):
    started = []

    def simulate(folder):
        started.append(folder.name)
        (folder / "run.log").write_text(RUSAGE)
        return 1
    monkeypatch.setattr(sweep, "simulate", simulate)
    assert sweep.main(["split-mismatch", "--out", str(tmp_path)]) == 1
    assert len(started) <= sweep.WORKERS


def test_at_most_two_runs_at_once(monkeypatch, tmp_path, good_read, no_netlists):
    lock = threading.Lock()
    running = [0, 0]

    def simulate(folder):
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.05)
        (folder / "run.log").write_text(RUSAGE)
        (folder / "read.dat").write_text(good_read)
        with lock:
            running[0] -= 1
        return 0
    monkeypatch.setattr(sweep, "simulate", simulate)
    assert sweep.main(["crossings", "--first", "5", "--out", str(tmp_path)]) == 0
    assert running[1] == 2


# DECK
def test_deck_sets_corner_seed_and_code():
    spec = sweep.point("seed7", "ss", 1.08, -40, {"res": "wcs", "cap": "wcs", "hbt": "wcs"},
                       code=6, seed=7, mismatch=True)
    text = sweep.deck_text(spec, "method=gear reltol=1e-4", [pathlib.Path("/cells/a.spice")], "/kit")
    lines = text.splitlines()
    assert lines[0].startswith("GOMRA read")
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs" in lines
    assert ".option seed=7 method=gear reltol=1e-4" in lines
    assert ".temp -40" in lines and ".param vdd=1.08" in lines
    assert ".include /cells/a.spice" in lines
    assert lines[-2:] == [".param trim0=0 trim1=1 trim2=1", ".end"]
    assert "$ROOT" not in text and "$PDK_ROOT" not in text
    # the fixture is inlined, so the sequencer's library path is written out
    assert f'simulation="{ROOT}/build/rtl/gomra_seq_cosim.so"' in text
    # the deck's own options follow the header's, so they win
    assert text.index(".option seed=7") < text.index(".option method=trap")

    # the column comes from the netlist list, never from the fixture's own copy
    assert "spice/gomra_column.sp" not in text and ".subckt gomra_column" not in text


def write_config(root):
    (root / "signoff").mkdir()
    (root / "build" / "xschem").mkdir(parents=True)
    (root / "build" / "xschem" / "gomra_bitcell.spice").write_text(".subckt gomra_bitcell\n.ends\n")
    config = root / "signoff" / "gomra.toml"
    config.write_text('[library]\ncells = ["gomra_bitcell"]\nschematic = "build/xschem/{cell}.spice"\n'
                      '[spice]\noptions = "reltol=1e-4"\n'
                      '[[cell]]\nname = "gomra_column"\nlayout = "build/layout/gomra_column.gds"\n'
                      'schematic = "build/layout/gomra_column.spice"\nparasitics = "c"\n')
    return config


def test_netlists_take_the_extracted_column(monkeypatch, tmp_path):
    config = write_config(tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    extracted = tmp_path / "build" / "extracted" / "gomra_column.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(".subckt gomra_column\n.ends\n")
    options, netlists = sweep.spice_settings(config)
    assert options == "reltol=1e-4"
    assert netlists == [tmp_path / "build" / "xschem" / "gomra_bitcell.spice", extracted]


def test_stale_extraction_fails(monkeypatch, tmp_path):
    config = write_config(tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    extracted = tmp_path / "build" / "extracted" / "gomra_column.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(".subckt gomra_column\n.ends\n")
    layout = tmp_path / "build" / "layout" / "gomra_column.gds"
    layout.parent.mkdir(parents=True)
    layout.write_bytes(b"")
    os.utime(extracted, (1000, 1000))
    with pytest.raises(sweep.SweepError, match="older than the layout"):
        sweep.spice_settings(config)


def test_missing_extraction_fails(monkeypatch, tmp_path):
    config = write_config(tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    with pytest.raises(sweep.SweepError, match="signoff extract .* gomra_column"):
        sweep.spice_settings(config)


def test_points_of_each_sweep():
    corners = sweep.signoff_corners()
    split = sweep.split_sweep_points(corners)
    assert len(split) == 40 and {p["code"] for p in split} == set(range(8))
    crossings = sweep.crossings_points(corners)
    assert len(crossings) == 20 and {p["code"] for p in crossings} == {5}
    assert {(p["vdd"], p["temp"]) for p in crossings} == {(1.08, -40), (1.08, 85), (1.32, -40), (1.32, 85)}
    mismatch = sweep.mismatch_points(corners)
    assert [p["seed"] for p in mismatch] == list(range(1, 21))
    assert all(p["mismatch"] and p["process"] == "ss" and p["temp"] == -40 for p in mismatch)


def test_split_sweep_summary_gives_both_splits_by_code():
    rows = [{"name": f"tt_1v20_27_code{code}", "code": code, "split_mv": 100.0 + 40 * code,
             "so_split_mv": 70.0 + 30 * code, "access_ns": 1.5, "bit_errors": 0} for code in (0, 1)]
    lines = sweep.summary_lines("split-sweep", rows)
    assert "tt_1v20_27 split in mV by code: 0: 100, 1: 140" in lines
    assert "tt_1v20_27 sense-node split in mV by code: 0: 70, 1: 100" in lines


def test_workers_below_one_fail(tmp_path, no_netlists):
    assert sweep.main(["crossings", "--first", "1", "--workers", "0", "--out", str(tmp_path)]) == 1
