import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq_bench  # noqa: E402

PASSED = (CASES / "seq_bench_results.xml").read_text()
CRASHED = (CASES / "seq_bench_crashed.xml").read_text()


def tallies(traffic=(2340, 0), misuse=(97, 0)):
    return {
        "traffic": f'{{"checks": {traffic[0]}, "failures": {traffic[1]}}}',
        "misuse": f'{{"checks": {misuse[0]}, "failures": {misuse[1]}}}',
    }


# KNOWN ANSWERS

def test_clean_run_has_no_failures():
    assert seq_bench.failures(PASSED, tallies()) == 0


def test_failures_of_both_tests_add_up():
    assert seq_bench.failures(PASSED, tallies((2340, 7), (97, 3))) == 10


def test_failures_of_one_test_count_in_either_test():
    assert seq_bench.failures(PASSED, tallies((2340, 5), (97, 0))) == 5
    assert seq_bench.failures(PASSED, tallies((2340, 0), (97, 5))) == 5


# RUNS THAT DID NOT FINISH

def test_test_ended_by_an_exception_fails():
    with pytest.raises(seq_bench.ResultError, match="traffic ended with failure"):
        seq_bench.failures(CRASHED, tallies())


def test_missing_test_fails():
    text = PASSED.replace('name="misuse"', 'name="other"')
    with pytest.raises(seq_bench.ResultError, match="misuse did not run"):
        seq_bench.failures(text, tallies())


def test_missing_tally_fails():
    with pytest.raises(seq_bench.ResultError, match="no tally"):
        seq_bench.failures(PASSED, {"traffic": tallies()["traffic"]})


def test_garbled_tally_fails():
    with pytest.raises(seq_bench.ResultError, match="unreadable tally"):
        seq_bench.failures(PASSED, dict(tallies(), misuse='{"checks": 97'))


def test_tally_without_checks_fails():
    with pytest.raises(seq_bench.ResultError, match="0 checks"):
        seq_bench.failures(PASSED, tallies((0, 0)))


def test_garbled_results_fail():
    with pytest.raises(seq_bench.ResultError, match="unreadable"):
        seq_bench.failures(PASSED[:200], tallies())


def test_empty_results_fail():
    with pytest.raises(seq_bench.ResultError):
        seq_bench.failures("", tallies())
