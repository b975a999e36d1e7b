import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seq_flow  # noqa: E402

BENCH = ROOT / "benches" / "seq_reset_tb.sv"
RTL = [ROOT / "rtl" / "gomra_seq.sv"]
SEED = 1
COUNTS = ("samples", "reset_value_errors", "unknown_outputs")


class ResultError(Exception):
    pass


def counts(log):
    """The counts printed by one run of the reset bench, which must have ended."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in COUNTS:
            if match.group(1) in values:
                raise ResultError(f"{match.group(1)} printed twice")
            values[match.group(1)] = int(match.group(2))
    if "seq_reset: done" not in log:
        raise ResultError("the reset bench did not finish")
    missing = [name for name in COUNTS if name not in values]
    if missing:
        raise ResultError(f"the reset bench printed no {', '.join(missing)}")
    if values["samples"] == 0:
        raise ResultError("the reset bench sampled nothing")
    return values


def functional_cells(text):
    """The kit's cell models without their specify blocks, which Icarus 13
    cannot read. Each timing-check copy of a pin (delayed_X) is tied to X."""
    text, blocks = re.subn(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.MULTILINE | re.DOTALL)
    if blocks == 0:
        raise ResultError("no specify block in the cell models")

    def tie(match):
        names = [name.strip() for name in match.group(1).split(",")]
        ties = "".join(f"\n\tassign {name} = {name[len('delayed_'):]};" for name in names)
        return match.group(0) + ties

    return re.sub(r"^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", tie, text, flags=re.MULTILINE)


def simulate(work, label, sources):
    binary = work / f"{label}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *map(str, sources)],
                                 capture_output=True, text=True, timeout=120)
    (work / f"{label}_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ResultError(f"iverilog failed on the {label} netlist: {compile_run.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(binary), f"+seed={SEED}"], capture_output=True, text=True,
                         timeout=300, cwd=work)
    (work / f"{label}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResultError(f"vvp failed on the {label} netlist")
    return counts(sim.stdout)


def synthesize(work):
    """The flow's own synthesis of the sequencer (Yosys through ORFS), and
    a run-time copy of the kit's cell models."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, PDK_ROOT=pdk_root, FLOW_HOME=flow_home)
    platforms = seq_flow.platform_copy(work)
    seq_flow.run(["make", "-C", flow_home, f"DESIGN_CONFIG={seq_flow.FLOW / 'config.mk'}",
                  f"SEQ_ROOT={ROOT}", f"WORK_HOME={work}", f"PLATFORM_HOME={platforms}",
                  "NUM_CORES=1", "synth"], work / "synth.log", env, 10)
    netlist = work / "results" / seq_flow.PLATFORM / seq_flow.DESIGN / "base" / "1_2_yosys.v"
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = work / "sg13g2_stdcell_functional.v"
    cells.write_text(functional_cells((models / "sg13g2_stdcell.v").read_text()))
    return [netlist, cells, models / "sg13g2_udp.v"]


def main():
    parser = argparse.ArgumentParser(description="Reset test of the sequencer in Icarus")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_reset")))
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        rtl = simulate(work, "rtl", RTL)
        gates = simulate(work, "gates", synthesize(work))
    except (ResultError, seq_flow.ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    for label, values in (("rtl", rtl), ("gates", gates)):
        for name in COUNTS:
            print(f"{name}_{label} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
