#!/usr/bin/env python3
"""Retention current at ff_1v32_85 for four stored patterns and four reset timings."""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pattern_gen as plan  # noqa: E402

CONFIG = ROOT / "signoff" / "gomra.toml"
OUT = ROOT / "build" / "leakage_cases"
CORNER = "ff_1v32_85"
HOLD_NS = 4000.0
MINUTES = 40
FIGURES = ("i_vdd_ua", "i_array_ua", "i_periphery_ua", "i_sense_ua", "settle_pct")

PATTERNS = {"checker": plan.CHECKER, "opposed": plan.OPPOSED,
            "zeros": [0x0000] * plan.WORDS, "ones": [0xFFFF] * plan.WORDS}

# RESET TIMINGS
# (access of word 15, RST_N fall after its rising edge in ns, CLK level while held).
# A write drives the inverse of word 0, which opposes the rest of every column.
# At ff SAE fires about 1.2 ns after the edge, so 0.5 ns resets a read before it
# and 6 ns after it; 16 ns is in the low phase, with precharge under way.
TIMINGS = {"read_high": ("read", 6.0, 0), "read_early": ("read", 0.5, 1),
           "write_high": ("write", 6.0, 1), "low_phase": ("read", 16.0, 0)}


class CaseError(Exception):
    pass


def case_names():
    return [f"{pattern}_{timing}" for pattern in PATTERNS for timing in TIMINGS]


def case_plan(pattern, timing):
    """Stimulus, initial state and window end (ns) of one case."""
    words = PATTERNS[pattern]
    op, offset, level = TIMINGS[timing]
    data = ~words[0] & plan.MASK if op == "write" else words[15]
    timeline = plan.LEAKAGE
    access = 0
    reset_ns = timeline.rise_ns(access) + offset
    release = access + int(HOLD_NS // plan.PERIOD_NS) + 2
    if level:
        stops = ((access, release, 1),)
    else:
        # CLK falls as usual after the access, or is already low, and stays low
        stops = ((access + 1, release, 0),)
    window_end = reset_ns + HOLD_NS
    stop_ns = window_end + 10.0
    stim = plan.stimulus(timeline, [(access, [(op, 15, data)]), (access, "reset_low", offset)], stop_ns,
                         f"Retention case {pattern}, {op} of word 15, RST_N {offset:g} ns after its edge",
                         clock_stops=stops)
    ic = plan.checkerboard_ic(words=words, title=f"Retention case {pattern}")
    return stim, ic, {pattern + "_" + timing: window_end}, stop_ns


def deck(name, stop_ns):
    return "\n".join([
        f"GOMRA retention case {name}",
        ".option method=trap reltol=2e-3",
        ".param trim0=1 trim1=0 trim2=1",
        ".include $ROOT/benches/include/gomra_macro_tb.sp",
        f".include $ROOT/build/leakage_cases/{name}/ic.sp",
        ".include $ROOT/benches/include/read_reset.sp",
        f".include $ROOT/build/leakage_cases/{name}/stim.sp",
        f".include $ROOT/build/leakage_cases/{name}/meas.sp",
        ".save v(clk) i(vdd) i(viref) i(varray) i(vpch) i(vsense) i(vout) i(vdec) i(vctl) i(vdl)",
        f".tran 20n {stop_ns:g}n",
        ".control", "run", "rusage all", "quit", ".endc", ".end"]) + "\n"


def write_cases(names):
    """Each case's deck and includes under build/leakage_cases, and a configuration
    beside them: signoff/gomra.toml with one bench a case, as signoff sim needs."""
    if OUT.exists():
        shutil.rmtree(OUT)
    benches = []
    for name in names:
        pattern, timing = name.split("_", 1)
        stim, ic, cases, stop_ns = case_plan(pattern, timing)
        folder = OUT / name
        folder.mkdir(parents=True)
        (folder / "stim.sp").write_text(stim)
        (folder / "ic.sp").write_text(ic)
        (folder / "meas.sp").write_text(plan.leakage_measures(cases))
        (folder / "case.sp").write_text(deck(name, stop_ns))
        benches.append(f'\n[[bench]]\nname = "{name}"\ndeck = "build/leakage_cases/{name}/case.sp"\n'
                       f"minutes = {MINUTES}\n")
    config = OUT / "cases.toml"
    config.write_text(CONFIG.read_text() + "".join(benches))
    return config


def figures_of(log_text, name):
    """The case's figures from its ngspice log; a missing one fails."""
    out = {}
    for figure in FIGURES:
        # the deck prints the worst of its one state under the plain name, the rest per state
        key = figure if figure in ("i_vdd_ua", "settle_pct") else f"{figure[:-3]}_{name}_ua"
        match = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not match:
            raise CaseError(f"{name}: no {key} in its log")
        out[figure] = float(match.group(1))
    match = re.search(r"^Transient iterations\s*=\s*(\d+)", log_text, re.MULTILINE)
    if not match:
        raise CaseError(f"{name}: no iteration count in its log")
    out["iterations"] = int(match.group(1))
    return out


def table(results):
    head = ["case", "i_vdd_ua", "array", "periphery", "sense", "settle_pct", "iterations"]
    lines = ["  ".join(head)]
    for name, f in results.items():
        lines.append(f"{name}  {f['i_vdd_ua']:.3f}  {f['i_array_ua']:.3f}  {f['i_periphery_ua']:.3f}  "
                     f"{f['i_sense_ua']:.3f}  {f['settle_pct']:.3f}  {f['iterations']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="case names, all by default")
    args = parser.parse_args(argv)
    names = args.only or case_names()
    unknown = [n for n in names if n not in case_names()]
    if unknown:
        print(f"leakage_cases: unknown cases {' '.join(unknown)}", file=sys.stderr)
        return 2
    config = write_cases(names)
    runs = OUT / "runs"
    status = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *names, "--corner", CORNER,
                             "-j", str(args.workers), "--out", str(runs)], cwd=ROOT, check=False).returncode
    results, problems = {}, []
    for name in names:
        log = runs / "spec" / name / CORNER / "run.log"
        try:
            if not log.is_file():
                raise CaseError(f"{name}: no run log")
            results[name] = figures_of(log.read_text(), name)
        except CaseError as problem:
            problems.append(str(problem))
    text = table(results)
    (OUT / "summary.txt").write_text(text + "".join(f"failed: {p}\n" for p in problems))
    print(text, end="")
    for problem in problems:
        print(f"leakage_cases: {problem}", file=sys.stderr)
    return 1 if problems or status else 0


if __name__ == "__main__":
    sys.exit(main())
