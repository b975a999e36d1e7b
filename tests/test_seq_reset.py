import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq_reset  # noqa: E402

RUN = (CASES / "seq_reset_run.log").read_text()

CELL = """module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (Q, notifier, delayed_CLK, delayed_D, RESET_B, 1'b0);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


# COUNTS

def test_counts_of_a_finished_run():
    assert seq_reset.counts(RUN) == {"samples": 1843, "reset_value_errors": 0, "unknown_outputs": 1}


def test_unfinished_run_fails():
    with pytest.raises(seq_reset.ResultError, match="did not finish"):
        seq_reset.counts(RUN.replace("seq_reset: done", ""))


def test_missing_count_fails():
    with pytest.raises(seq_reset.ResultError, match="unknown_outputs"):
        seq_reset.counts(RUN.replace("unknown_outputs = 1", "unknown_outputs = one"))


def test_run_without_samples_fails():
    with pytest.raises(seq_reset.ResultError, match="sampled nothing"):
        seq_reset.counts(RUN.replace("samples = 1843", "samples = 0"))


def test_count_printed_twice_fails():
    with pytest.raises(seq_reset.ResultError, match="twice"):
        seq_reset.counts(RUN + "unknown_outputs = 0\n")


# CELL MODELS

def test_cell_models_lose_specify_and_tie_delayed_pins():
    text = seq_reset.functional_cells(CELL)
    assert "specify" not in text
    for pin in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{pin} = {pin};" in text


def test_cell_models_without_specify_fail():
    with pytest.raises(seq_reset.ResultError):
        seq_reset.functional_cells("module x (A); input A; endmodule\n")


# THE BENCH ON A SEQUENCER THAT KEEPS ITS ADDRESS THROUGH RESET

def test_bench_finds_an_address_register_without_clear(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    source = (ROOT / "rtl/gomra_seq.sv").read_text()
    broken = source.replace("      a_q <= '0;", "      a_q <= a_q;")
    assert broken != source
    (tmp_path / "gomra_seq.sv").write_text(broken)
    values = seq_reset.simulate(tmp_path, "broken", [tmp_path / "gomra_seq.sv"])
    assert values["unknown_outputs"] > 0
    assert values["reset_value_errors"] > 0


def test_bench_passes_the_sequencer(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    values = seq_reset.simulate(tmp_path, "rtl", seq_reset.RTL)
    assert values["unknown_outputs"] == 0
    assert values["reset_value_errors"] == 0
