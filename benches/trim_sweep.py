#!/usr/bin/env python3
"""The trim procedure in full, at the five sign-off corners.

    python3 benches/trim_sweep.py lowest   the pattern from code 0 upward, to the lowest passing code
    python3 benches/trim_sweep.py table    the model's code of each process, the pattern at the
                                           trimmed code where it is higher, and the trim table

The tables go to build/sweeps/; `table` also writes doc/trim_table.rst.
"""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import sweep  # noqa: E402
import trim_bench as trim  # noqa: E402

OUT = ROOT / "build" / "sweeps"
TABLE_DOC = ROOT / "doc" / "trim_table.rst"
LOWEST_CSV = "trim_lowest.csv"
TABLE_CSV = "trim_table.csv"
WORKERS = 3
TARGET_MV = 90
TABLE_KEYS = ["corner", "process", "commit", "lowest_commit", "lowest_code", "model_code", "code",
              "model_weakest_mv", *trim.FIGURES, "iterations"]
LOWEST_KEYS = ["corner", "process", "commit", "codes_run", "failing_codes", "lowest_code", *trim.FIGURES,
               "iterations"]


class TrimSweepError(Exception):
    pass


# SET-UP
def commit():
    """Short hash of HEAD, marked when the tree has changes of its own."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=False)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise TrimSweepError("not a git checkout, so the results can't name their commit")
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def corner_header(corner, options, pdk_root):
    spec = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"], "seed": 1,
            "mismatch": False, **{key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}}
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([f"* {corner['name']}"] + sweep.header_lines(spec, options, models)) + "\n"


def joined_netlist(netlists, path):
    """Every cell netlist in one file, as signoff's $SIGNOFF_NETLIST holds them."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(pathlib.Path(n).read_text().rstrip("\n") + "\n" for n in netlists))
    return str(path)


# STAGES
def lowest_at(corner, folder, options, netlist, pdk_root):
    header = corner_header(corner, options, pdk_root)
    runs = {}

    def run(code):
        runs[code] = trim.run_pattern(folder / f"code{code}", header, netlist, code, corner["vdd"], pdk_root)
        print(f"trim-sweep: {corner['name']} code {code}, {runs[code]['bit_errors']} bit errors", flush=True)
        return runs[code]

    code, figures = trim.step_up(0, run)
    return {"corner": corner["name"], "process": corner["process"], "codes_run": len(runs),
            "failing_codes": " ".join(str(c) for c, r in sorted(runs.items()) if r["bit_errors"]),
            "lowest_code": code, **figures, "iterations": sum(r.get("iterations", 0) for r in runs.values())}


def lowest(corners, folder, workers):
    options, netlists = sweep.spice_settings()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = joined_netlist(netlists, folder / "cells.spice")
    stamp = commit()
    rows, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(lowest_at, c, folder / c["name"], options, netlist, pdk_root): c["name"]
                for c in corners.values()}
        for job in concurrent.futures.as_completed(jobs):
            try:
                rows[jobs[job]] = {**job.result(), "commit": stamp}
            except (trim.TrimError, sweep.SweepError) as error:
                failures.append(f"{jobs[job]}: {error}")
    if failures:
        raise TrimSweepError("; ".join(failures))
    return [rows[name] for name in corners]


def read_lowest(path):
    if not path.is_file():
        raise TrimSweepError(f"{path}: missing; run `benches/trim_sweep.py lowest` first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TrimSweepError(f"{path}: no rows")
    for row in rows:
        missing = [key for key in ("corner", "process", "lowest_code", "commit") if not row.get(key)]
        if missing:
            raise TrimSweepError(f"{path}: a row lacks {', '.join(missing)}")
        try:
            row["lowest_code"] = int(row["lowest_code"])
        except ValueError:
            raise TrimSweepError(f"{path}: lowest_code {row['lowest_code']!r} is not a whole number") from None
    return rows


def trimmed_code(lowest_code, model_code):
    """The procedure's code: the lowest passing code, raised until the model's
    weakest-cell split reaches the target over the process's supply and temperature."""
    if not (0 <= lowest_code <= trim.NO_CODE and 0 <= model_code <= trim.NO_CODE):
        raise TrimSweepError(f"codes out of range: lowest {lowest_code}, model {model_code}")
    return max(lowest_code, model_code)


def table_at(corner, low, folder, options, netlist, pdk_root):
    import split_model
    header = corner_header(corner, options, pdk_root)
    model = split_model.model_code(header, netlist, folder / "model")
    code = trimmed_code(low["lowest_code"], model["code"])
    weakest = min(point["weakest_mv"][min(code, 7)] for point in model["points"])
    row = {"corner": corner["name"], "process": corner["process"], "lowest_code": low["lowest_code"],
           "lowest_commit": low["commit"], "model_code": model["code"], "code": code,
           "model_weakest_mv": weakest}
    if code == low["lowest_code"]:
        figures = {key: float(low[key]) for key in trim.FIGURES}
        figures["iterations"] = 0
    else:
        # A failure above the lowest passing code would show that pass and fail do not rise with code
        figures = trim.run_pattern(folder / f"code{code}", header, netlist, min(code, 7), corner["vdd"], pdk_root)
    return {**row, **{key: figures[key] for key in (*trim.FIGURES, "iterations")}}


def table(corners, lowest_rows, folder, workers):
    options, netlists = sweep.spice_settings()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = joined_netlist(netlists, folder / "cells.spice")
    by_corner = {row["corner"]: row for row in lowest_rows}
    missing = [name for name in corners if name not in by_corner]
    if missing:
        raise TrimSweepError(f"no lowest passing code for {', '.join(missing)}")
    stamp = commit()
    rows, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(table_at, c, by_corner[name], folder / name, options, netlist, pdk_root): name
                for name, c in corners.items()}
        for job in concurrent.futures.as_completed(jobs):
            try:
                rows[jobs[job]] = {**job.result(), "commit": stamp}
            except Exception as error:  # noqa: BLE001 -- every failure of a corner is reported
                failures.append(f"{jobs[job]}: {error}")
    if failures:
        raise TrimSweepError("; ".join(failures))
    return [rows[name] for name in corners]


def table_rst(rows):
    """The trim table as reStructuredText, one static code per process."""
    lines = [".. generated by benches/trim_sweep.py (make trim-sweep); edit the script, not this file",
             "",
             ".. list-table:: Trim table, extracted column, from make trim-sweep",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Lowest passing code",
             "     - Model code",
             "     - Trimmed code",
             "     - Bit errors",
             "     - Access, ns",
             "     - Bitline split, mV",
             "     - Sense-node split, mV",
             f"     - Model weakest-cell split, mV (target {TARGET_MV})"]
    for row in rows:
        lines += [f"   * - {row['corner']}",
                  f"     - {row['lowest_code']}",
                  f"     - {row['model_code']}",
                  f"     - {row['code']}",
                  f"     - {row['bit_errors']:.0f}",
                  f"     - {row['access_ns']:.2f}",
                  f"     - {row['split_mv']:.1f}",
                  f"     - {row['so_split_mv']:.1f}",
                  f"     - {row['model_weakest_mv']:.1f}"]
    commits = sorted({row["lowest_commit"] for row in rows})
    lines += ["", f"The lowest passing codes come from commit {', '.join(commits)}, and the model's codes and "
              f"the runs at the trimmed codes from commit {rows[0]['commit']}."]
    return "\n".join(lines) + "\n"


# TABLES
def write_csv(rows, path, keys):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            missing = [key for key in keys if key not in row]
            if missing:
                raise TrimSweepError(f"{row.get('corner', '?')}: no {', '.join(missing)}")
            writer.writerow({key: sweep.round_figure(row[key]) for key in keys})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("stage", choices=("lowest", "table"))
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--corner", action="append", help="only these sign-off corners")
    args = parser.parse_args(argv)
    try:
        corners = sweep.signoff_corners()
        if args.corner:
            unknown = set(args.corner) - set(corners)
            if unknown:
                raise TrimSweepError(f"unknown corners: {', '.join(sorted(unknown))}")
            corners = {name: c for name, c in corners.items() if name in args.corner}
        if args.workers < 1:
            raise TrimSweepError("--workers must be at least 1")
        if args.stage == "lowest":
            rows = lowest(corners, args.out / "trim", args.workers)
            write_csv(rows, args.out / LOWEST_CSV, LOWEST_KEYS)
            for row in rows:
                print(f"{row['corner']}: lowest passing code {row['lowest_code']} "
                      f"(failing: {row['failing_codes'] or 'none'})")
        else:
            rows = table(corners, read_lowest(args.out / LOWEST_CSV), args.out / "trim", args.workers)
            write_csv(rows, args.out / TABLE_CSV, TABLE_KEYS)
            TABLE_DOC.write_text(table_rst(rows))
            for row in rows:
                print(f"{row['corner']}: lowest passing {row['lowest_code']}, model {row['model_code']}, "
                      f"trimmed {row['code']}, {row['bit_errors']} bit errors, split {row['split_mv']:.1f} mV")
    except (TrimSweepError, trim.TrimError, sweep.SweepError) as error:
        print(f"trim-sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
