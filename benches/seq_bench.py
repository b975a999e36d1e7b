import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "gomra_macro_model.sv", ROOT / "rtl" / "gomra_seq.sv"]
TESTS = ["traffic", "misuse"]
SEED = 1


class ResultError(Exception):
    pass


def failures(results_xml, tallies):
    """Failed checks over every test, from cocotb's results and each test's tally.

    A test that cocotb marks failed or skipped, or one without a tally, means
    that the bench did not finish, which is an error and not a count."""
    try:
        tree = ElementTree.fromstring(results_xml)
    except ElementTree.ParseError as error:
        raise ResultError(f"unreadable results.xml: {error}") from None
    cases = {case.get("name"): case for case in tree.iter("testcase")}
    total = 0
    for name in TESTS:
        case = cases.get(name)
        if case is None:
            raise ResultError(f"test {name} did not run")
        for outcome in ("failure", "error", "skipped"):
            if case.find(outcome) is not None:
                raise ResultError(f"test {name} ended with {outcome}")
        if name not in tallies:
            raise ResultError(f"test {name} left no tally")
        try:
            tally = json.loads(tallies[name])
            checks, failed = int(tally["checks"]), int(tally["failures"])
        except (ValueError, KeyError, TypeError):
            raise ResultError(f"unreadable tally of test {name}") from None
        if checks <= 0 or failed < 0 or failed > checks:
            raise ResultError(f"test {name} made {checks} checks with {failed} failures")
        total += failed
    return total


def run(work):
    from cocotb_tools.runner import get_runner

    results = work / "tallies"
    results.mkdir(parents=True, exist_ok=True)
    for name in TESTS:
        (results / f"{name}.json").unlink(missing_ok=True)
    (work / "results.xml").unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="gomra_macro_model", build_dir=work / "build",
                 build_args=["-g2012"], always=True, log_file=work / "build.log")
    xml = runner.test(test_module="seq_bench_tests", hdl_toplevel="gomra_macro_model",
                      test_dir=work, build_dir=work / "build", seed=SEED,
                      extra_env={"SEQ_BENCH_RESULTS": str(results), "SEQ_BENCH_SEED": str(SEED),
                                 "PYTHONPATH": os.pathsep.join(filter(None, [
                                     str(ROOT / "benches"), os.environ.get("PYTHONPATH")]))},
                      log_file=work / "sim.log")
    tallies = {path.stem: path.read_text() for path in results.glob("*.json")}
    return failures(Path(xml).read_text(), tallies), tallies


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of the macro model")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench")))
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        count, tallies = run(work)
    except (ResultError, OSError, SystemExit, RuntimeError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    checks = sum(json.loads(text)["checks"] for text in tallies.values())
    print(f"checks = {checks}")
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
