import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "gomra_seq"
LEAKAGE_CORNERS = ["slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C"]
FLOW_MINUTES = 20
PERIOD_NS = 20.0


class ReportError(Exception):
    pass


# REPORT READERS

END_ROW = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+)\s+\((?P<state>MET|VIOLATED)\)$"
)
END_FRAME = re.compile(
    r"^((max_delay/setup|min_delay/hold) group \S+|Required\s+Actual"
    r"|Endpoint\s+Delay\s+Delay\s+Slack|-+)$"
)


def worst_slack(text, corner, delay):
    """Least slack of a report_checks -format end report of one corner."""
    lines = text.splitlines()
    header = f"corner {corner} {delay}"
    if not lines or lines[0].strip() != header:
        raise ReportError(f"timing report does not start with '{header}'")
    wanted = "max_delay/setup" if delay == "max" else "min_delay/hold"
    slacks = []
    groups = 0
    for line in lines[1:]:
        line = line.strip()
        if not line:
            continue
        row = END_ROW.match(line)
        if row:
            slack = float(row.group("slack"))
            if (slack < 0) != (row.group("state") == "VIOLATED"):
                raise ReportError(f"slack and state disagree: {line}")
            slacks.append(slack)
        elif END_FRAME.match(line):
            if line.startswith(("max_delay", "min_delay")):
                if not line.startswith(wanted):
                    raise ReportError(f"{delay} report holds another check: {line}")
                groups += 1
        else:
            raise ReportError(f"unread line in the {corner} {delay} report: {line}")
    if groups == 0 or not slacks:
        raise ReportError(f"no timed endpoint in the {corner} {delay} report")
    return min(slacks)


def route_violations(log):
    """Violations left by the detailed router, from its last count."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed-route log has no violation count")
    return int(counts[-1])


def derate_percent(text):
    """Derate seen on one path each side: late at slow, early at fast."""
    sides = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] not in ("late", "early"):
            raise ReportError(f"unread line in the derate report: {line}")
        try:
            derated, plain = float(fields[3]), float(fields[4])
        except ValueError:
            raise ReportError(f"unread line in the derate report: {line}") from None
        if plain <= 0 or derated <= 0:
            raise ReportError(f"no delay on the derate path: {line}")
        ratio = derated / plain
        sides[fields[0]] = (ratio - 1) * 100 if fields[0] == "late" else (1 - ratio) * 100
    if set(sides) != {"late", "early"}:
        raise ReportError("the derate report lacks a side")
    return min(sides.values()), sides


def race_margins(text, period_ns, widths=(("a_q", 4), ("d_q", 16))):
    """Margins of the enables over the registered address and data at one
    corner's outputs: how long after A_Q (D_Q) settles WLEN (WDEN) rises, and
    how long after WLEN (WDEN) falls A_Q (D_Q) can next change."""
    edges = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[2] not in ("min", "max") or fields[3] not in ("rise", "fall"):
            raise ReportError(f"unread line in the race report: {line}")
        try:
            edges[tuple(fields[:4])] = float(fields[4])
        except ValueError:
            raise ReportError(f"unread line in the race report: {line}") from None
    margins = {}
    corners = sorted({key[0] for key in edges})
    if not corners:
        raise ReportError("the race report is empty")
    for corner in corners:
        def arrivals(prefix, delay):
            found = {(port, edge): value for (c, port, d, edge), value in edges.items()
                     if c == corner and d == delay and port.startswith(prefix + "[")}
            if len(found) != 2 * dict(widths)[prefix]:
                raise ReportError(f"the race report lacks bits of {prefix} {delay} at {corner}")
            return list(found.values())

        for enable, register, name in (("wlen", "a_q", "address"), ("wden", "d_q", "data")):
            try:
                rise = edges[(corner, enable, "min", "rise")]
                fall = edges[(corner, enable, "max", "fall")]
            except KeyError:
                raise ReportError(f"the race report lacks {enable} at {corner}") from None
            if not 0 < rise < period_ns / 2 < fall < period_ns:
                raise ReportError(f"{enable} edges at {corner} are not in their phases: {rise}, {fall}")
            margins[f"race_{name}_setup_{corner}_ns"] = rise - max(arrivals(register, "max"))
            margins[f"race_{name}_hold_{corner}_ns"] = period_ns + min(arrivals(register, "min")) - fall
    return margins


def leakage_nw(text):
    """Total leakage of a report_power report, in nW."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                return float(fields[3]) * 1e9
            except (IndexError, ValueError):
                raise ReportError(f"unread total in the power report: {line}") from None
    raise ReportError("the power report has no total")


# FLOW

def platform_copy(work):
    """The stock platform, linked file by file, with our timing hook as its derate.tcl."""
    stock = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM
    if not stock.is_dir():
        raise ReportError(f"no {PLATFORM} platform under {stock.parent}")
    platform = work / "platforms" / PLATFORM
    platform.mkdir(parents=True, exist_ok=True)
    for entry in stock.iterdir():
        link = platform / entry.name
        if not link.exists():
            link.symlink_to(entry)
    hook = platform / "derate.tcl"
    if hook.is_symlink() or hook.exists():
        hook.unlink()
    hook.symlink_to(FLOW / "timing.tcl")
    return work / "platforms"


def run(command, log, env, minutes):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                timeout=minutes * 60)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"{command[0]} failed, see {log}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, PDK_ROOT=pdk_root, FLOW_HOME=flow_home)
    platforms = platform_copy(work)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"SEQ_ROOT={ROOT}",
         f"WORK_HOME={work}", f"PLATFORM_HOME={platforms}", "NUM_CORES=1"],
        work / "flow.log", env, FLOW_MINUTES)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "signoff_reports"
    reports.mkdir(exist_ok=True)
    env.update(SEQ_RESULTS=str(results), SEQ_REPORTS=str(reports), SEQ_TIMING=str(FLOW / "timing.tcl"),
               KIT_LIB=f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "report.tcl")],
        work / "report.log", env, 5)
    return results, reports


def figures(work, reports):
    values = {}
    log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    values["route_violations"] = route_violations(log.read_text())
    for corner in ("slow", "fast"):
        for delay, name in (("max", "setup"), ("min", "hold")):
            text = (reports / f"timing_{corner}_{delay}.rpt").read_text()
            values[f"{name}_slack_{corner}_ns"] = worst_slack(text, corner, delay)
    # Arrivals come with 1 fs resolution, so the percentage is good to about 1e-4
    # and is printed to 0.01.
    values["derate_pct"] = round(derate_percent((reports / "derate.rpt").read_text())[0], 2)
    values.update(race_margins((reports / "race.rpt").read_text(), PERIOD_NS))
    for corner in LEAKAGE_CORNERS:
        values[f"seq_leak_{corner}_nw"] = leakage_nw((reports / f"leakage_{corner}.rpt").read_text())
    return values


def main():
    parser = argparse.ArgumentParser(description="The sequencer through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_flow")))
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        _, reports = run_flow(work)
        values = figures(work, reports)
    except (ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["flow_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
