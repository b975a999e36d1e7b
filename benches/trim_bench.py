#!/usr/bin/env python3
"""Trim bench: the model's code for this corner's process, then the pattern at that
code on the macro level, one code up after every bit error.

    python3 benches/trim_bench.py      command bench of signoff/gomra.toml
"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import macro_post as post  # noqa: E402
import pattern_gen as plan  # noqa: E402
import sweep  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
PREFIX = "xmacro."          # instance of gomra_macro in the macro-level fixture
CODES = range(8)
NO_CODE = 8                 # printed when even code 7 reads with errors
FIGURES = ("bit_errors", "access_ns", "split_mv", "so_split_mv", "bl_overshoot_mv", "wl_sae_ps", "clk_wl_ns")


class TrimError(Exception):
    pass


# DECK
def trim_param(code):
    if code not in CODES:
        raise TrimError(f"trim code {code} is not one of 0 to 7")
    return f".param trim0={code & 1} trim1={(code >> 1) & 1} trim2={(code >> 2) & 1}"


def deck_text(header, netlist, code, pdk_root, deck=DECK):
    """The trim deck behind signoff's header and cell netlists, with the project's
    includes inlined and the code's .param last, because the last .param of a name wins."""
    lines = deck.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise TrimError(f"{deck}: does not end with .end")
    body = sweep.expand(lines[1:-1], pdk_root)
    return "\n".join([f"{lines[0]} (code {code})", header.rstrip("\n"), f".include {netlist}"]
                     + body + [trim_param(code), ".end"]) + "\n"


# FIGURES
def strip_prefix(table, prefix=PREFIX):
    """Vector names as the whole-macro fixture has them, so that the pattern's own
    measures read the macro level: xmacro.xcore.sae becomes xcore.sae."""
    out = {}
    for name, values in table.items():
        if name.startswith(prefix):
            bare = name[len(prefix):]
        elif name.startswith(f"v({prefix}"):
            bare = "v(" + name[len(prefix) + 2:]
        else:
            bare = name
        if bare in out:
            raise TrimError(f"two vectors map to {bare}")
        out[bare] = values
    return out


def pattern_figures(table, vdd, march=None):
    march = march or plan.march()
    reads = post.seconds(plan.read_cycles(march))
    accesses = [(plan.rise_ns(k) * 1e-9, word, op) for k, (op, word, _) in enumerate(march)]
    try:
        figures, problem = post.pattern_figures(strip_prefix(table), vdd, reads, accesses)
    except post.MeasureError as error:
        raise TrimError(str(error)) from None
    if problem:
        # A read that never drove DOUT is a bit error as well, which the count holds
        if figures["bit_errors"] == 0:
            raise TrimError(problem)
        figures["access_ns"] = float("nan")
    return figures


# RUNS
def run_pattern(folder, header, netlist, code, vdd, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trim.dat", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck_text(header, netlist, code, pdk_root))
    (folder / ".spiceinit").write_text(sweep.spiceinit(pdk_root))
    status = sweep.simulate(folder)
    log = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise TrimError(f"code {code}: ngspice exited with {status}, see {folder / 'run.log'}")
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error") or "simulation interrupted" in line.lower():
            raise TrimError(f"code {code}: {line.strip()}, see {folder / 'run.log'}")
    try:
        table = post.read_table(folder / "trim.dat")
    except post.MeasureError as error:
        raise TrimError(f"code {code}: {error}") from None
    return {**pattern_figures(table, vdd), **sweep.run_cost(log)}


def step_up(start, run):
    """The first code from start upward whose pattern reads without error, with its
    figures. NO_CODE with the code-7 figures when none does."""
    if start >= NO_CODE:
        return NO_CODE, run(max(CODES))
    for code in range(start, NO_CODE):
        figures = run(code)
        if figures["bit_errors"] == 0:
            return code, figures
    return NO_CODE, figures


# COMMAND LINE
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    import split_model
    try:
        env = environment()
        vdd = post.supply()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

        model = split_model.model_code(header, netlist, folder / "model")
        start = model["code"]
        print(f"model_code = {start}", flush=True)

        runs = {}

        def run(code):
            runs[code] = run_pattern(folder / f"code{code}", header, netlist, code, vdd, pdk_root)
            print(f"trim: code {code}, {runs[code]['bit_errors']} bit errors", file=sys.stderr, flush=True)
            return runs[code]

        code, figures = step_up(start, run)
        weakest = min(point["weakest_mv"][min(code, max(CODES))] for point in model["points"])
        print(f"code = {code}")
        print(f"model_weakest_mv = {weakest:.6g}")
        for name in FIGURES:
            print(f"{name} = {figures[name]:.6g}")
        print(f"pattern_runs = {len(runs)}")
        print(f"iterations = {sum(r.get('iterations', 0) for r in runs.values())}")
    except (TrimError, post.MeasureError, sweep.SweepError, split_model.ModelError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
