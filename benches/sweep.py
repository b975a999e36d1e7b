#!/usr/bin/env python3
"""Sweeps of the read bench outside the sign-off corners.

    python3 benches/sweep.py split-sweep      codes 0 to 7 at the five sign-off corners
    python3 benches/sweep.py crossings        code 5, five processes at 1.08 and 1.32 V, -40 and 85 C
    python3 benches/sweep.py split-mismatch   code 5 at ss_1v08_m40, 20 fixed mismatch seeds

--first N runs only the first N points. Tables and summaries go to build/sweeps/.
"""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import macro_post as post  # noqa: E402
import pattern_gen as plan  # noqa: E402

CONFIG = ROOT / "signoff" / "gomra.toml"
LIMITS = ROOT / "signoff" / "gomra.limits.toml"
DECK = ROOT / "benches" / "read.sp"
OUT = ROOT / "build" / "sweeps"
WORKERS = 2
DEFAULT_CODE = 5
MISMATCH_SEEDS = range(1, 21)
MISMATCH_CORNER = "ss_1v08_m40"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 85)
FIGURES = ("bit_errors", "split_mv", "so_split_mv", "bl_swing_mv", "bl_overshoot_mv",
           "wl_dwl_ps", "wl_sae_ps", "clk_wl_ns", "access_ns")
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SweepError(Exception):
    pass


# CORNERS
def signoff_corners(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise SweepError(f"{path}: no [[corner]] entries")
    return {c["name"]: c for c in corners}


def extra_models(corners, process):
    """Resistor, capacitor and HBT sections that the sign-off corners pair with the
    process, typical where no sign-off corner has that process."""
    for corner in corners.values():
        if corner["process"] == process:
            return {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return {"res": "typ", "cap": "typ", "hbt": "typ"}


def point(name, process, vdd, temp, models, code=DEFAULT_CODE, seed=1, mismatch=False):
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "code": code,
            "seed": seed, "mismatch": mismatch, **models}


def split_sweep_points(corners):
    return [point(f"{name}_code{code}", c["process"], c["vdd"], c["temp"],
                  {key: c.get(key, "typ") for key in ("res", "cap", "hbt")}, code=code)
            for name, c in corners.items() for code in range(8)]


def crossings_points(corners):
    points = []
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                name = f"{process}_{vdd:.2f}_{temp}".replace(".", "v").replace("-", "m")
                points.append(point(name, process, vdd, temp, extra_models(corners, process)))
    return points


def mismatch_points(corners):
    c = corners[MISMATCH_CORNER]
    models = {key: c.get(key, "typ") for key in ("res", "cap", "hbt")}
    return [point(f"seed{seed}", c["process"], c["vdd"], c["temp"], models, seed=seed, mismatch=True)
            for seed in MISMATCH_SEEDS]


# DECK
def spice_settings(path=CONFIG):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    library = config["library"]
    netlists = [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]
    missing = [str(n) for n in netlists if not n.is_file()]
    if missing:
        raise SweepError(f"cell netlists missing (make netlists): {', '.join(missing)}")
    # Drawn cells come as signoff's benches get them: Magic's extraction of the layout
    # named in the same configuration, written by signoff extract CONFIG CELL.
    drawn = {cell["name"]: ROOT / cell["layout"] for cell in config.get("cell", []) if cell.get("layout")}
    extracted = [ROOT / "build" / "extracted" / f"{name}.spice" for name in drawn]
    missing = [str(n) for n, layout in zip(extracted, drawn.values())
               if not n.is_file() or (layout.is_file() and layout.stat().st_mtime > n.stat().st_mtime)]
    if missing:
        raise SweepError(f"extracted netlists missing or older than the layout "
                         f"(signoff extract {path} {' '.join(drawn)}): "
                         f"{', '.join(missing)}")
    return config.get("spice", {}).get("options", ""), netlists + extracted


def deck_text(spec, options, netlists, pdk_root, deck=DECK):
    """The read deck with the header that signoff writes: kit sections of the corner,
    the seed and the configuration's options, temperature, supply and the cell
    netlists. The trim code goes last, because the last .param of a name wins."""
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    note = f"({spec['process']}, {spec['vdd']} V, {spec['temp']} C, seed {spec['seed']})"
    return assemble(note, header_lines(spec, options, models), netlists, pdk_root, spec["code"], deck)


def assemble(note, header, netlists, pdk_root, code, deck=DECK, dropped=()):
    """A bench deck under a given header and cell netlists at a trim code: its title
    line with the note, the header lines, an .include of each netlist, its body with
    the project's includes inlined less any .include of a path in dropped, and the
    trim code last."""
    lines = deck.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SweepError(f"{deck}: does not end with .end")
    body = [line for line in expand(lines[1:-1], pdk_root)
            if not (line.split()[:1] == [".include"] and line.split()[1:] and line.split()[1] in dropped)]
    trim = f".param trim0={code & 1} trim1={(code >> 1) & 1} trim2={(code >> 2) & 1}"
    return "\n".join([f"{lines[0]} {note}"] + list(header) + [f".include {n}" for n in netlists]
                     + body + [trim, ".end"]) + "\n"


def header_lines(spec, options, models):
    """Kit sections of the corner, seed, options, temperature and supply, as signoff
    writes them in a bench's header."""
    process = spec["process"]
    mos = f"mos_{process}_mismatch" if spec["mismatch"] else f"mos_{process}"
    diode = f"dio_{process}" if process in ("tt", "ss", "ff") else "dio_tt"
    return [
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{spec['res']}",
        f".lib {models}/cornerCAP.lib cap_{spec['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{spec['hbt']}",
        f".lib {models}/cornerDIO.lib {diode}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={spec['seed']} {options}".rstrip(),
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]


def expand(lines, pdk_root, depth=0):
    """Paths with $ROOT and $PDK_ROOT written out, and the project's own includes
    inlined, because ngspice does not expand a variable inside a model string
    (the sequencer's library path in the fixture)."""
    if depth > 8:
        raise SweepError("includes nest deeper than 8")
    out = []
    for line in lines:
        line = line.replace("$PDK_ROOT", pdk_root).replace("$ROOT", str(ROOT))
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            path = pathlib.Path(words[1])
            if not path.is_file():
                raise SweepError(f"include not found: {path}")
            out += expand(path.read_text().splitlines(), pdk_root, depth + 1)
        else:
            out.append(line)
    return out


def spiceinit(pdk_root):
    osdi = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {osdi}/{name}" for name in OSDI]) + "\n"


# RUNS
def simulate(folder):
    """One ngspice process in its own folder; returns its exit status."""
    with open(folder / "run.log", "w") as log:
        return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, check=False).returncode


def run_point(spec, folder, options, netlists, pdk_root):
    text = deck_text(spec, options, netlists, pdk_root)
    return {**spec, **run_read(spec["name"], text, folder, spec["vdd"], pdk_root)}


def run_read(name, text, folder, vdd, pdk_root):
    """One read-bench run of a deck in its own folder: its figures (macro_post's
    read_figures) and its cost. A failed run or an unread figure fails."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("read.dat", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    status = simulate(folder)
    if status != 0:
        raise SweepError(f"{name}: ngspice exited with {status}, see {folder / 'run.log'}")
    log = (folder / "run.log").read_text(errors="replace")
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error") or "simulation interrupted" in line.lower():
            raise SweepError(f"{name}: {line.strip()}, see {folder / 'run.log'}")
    try:
        table = post.read_table(folder / "read.dat")
        reads = post.seconds(plan.read_cycles(plan.READ_PLAN))
        figures, problem = post.read_figures(table, vdd, reads, range(plan.BITS))
    except post.MeasureError as error:
        raise SweepError(f"{name}: {error}") from None
    if problem:
        raise SweepError(f"{name}: {problem}")
    return {**figures, **run_cost(log)}


def run_cost(log):
    """Newton iterations and timepoints from rusage. The operating point's share is
    what the total holds beyond the transient."""
    names = {"Transient iterations": "iterations", "Transient timepoints": "timepoints",
             "Total iterations": "total"}
    cost = {}
    for line in log.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in names:
            cost[names[key.strip()]] = int(float(value))
    if "total" in cost and "iterations" in cost:
        cost["op_iterations"] = cost["total"] - cost["iterations"]
    cost.pop("total", None)
    return cost


def run_all(points, folder, workers=WORKERS):
    """Every point, at most `workers` at once. After the first failure no new run is
    started, and the sweep fails once the running ones have ended."""
    options, netlists = spice_settings()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rows, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {}
        queue = list(points)
        while queue or pending:
            while queue and len(pending) < workers and not failures:
                spec = queue.pop(0)
                job = pool.submit(run_point, spec, folder / spec["name"], options, netlists, pdk_root)
                pending[job] = spec
            if not pending:
                break
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in done:
                spec = pending.pop(job)
                try:
                    rows[spec["name"]] = job.result()
                    print(f"sweep: {spec['name']} done", flush=True)
                except SweepError as error:
                    failures.append(str(error))
    if failures:
        raise SweepError("; ".join(failures))
    return [rows[spec["name"]] for spec in points]


# TABLES
def write_table(rows, path, keys):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            missing = [key for key in keys if key not in row]
            if missing:
                raise SweepError(f"{row.get('name', '?')}: no {', '.join(missing)}")
            writer.writerow({key: round_figure(row[key]) for key in keys})


def round_figure(value):
    return f"{value:.6g}" if isinstance(value, float) else value


def lowest(rows, key):
    return min(rows, key=lambda row: row[key])


def highest(rows, key):
    return max(rows, key=lambda row: row[key])


def summary_lines(mode, rows):
    low = lowest(rows, "split_mv")
    slow = highest(rows, "access_ns")
    errors = sum(row["bit_errors"] for row in rows)
    lines = [f"{mode}: {len(rows)} runs, {errors} bit errors",
             f"lowest bitline split {low['split_mv']:.1f} mV ({low['name']})",
             f"lowest sense-node split {lowest(rows, 'so_split_mv')['so_split_mv']:.1f} mV "
             f"({lowest(rows, 'so_split_mv')['name']})",
             f"longest access {slow['access_ns']:.3f} ns ({slow['name']})"]
    if mode == "split-sweep":
        for corner in dict.fromkeys(row["name"].rsplit("_code", 1)[0] for row in rows):
            codes = [row for row in rows if row["name"].startswith(corner + "_code")]
            splits = ", ".join(f"{row['code']}: {row['split_mv']:.0f}" for row in codes)
            sense = ", ".join(f"{row['code']}: {row['so_split_mv']:.0f}" for row in codes)
            lines.append(f"{corner} split in mV by code: {splits}")
            lines.append(f"{corner} sense-node split in mV by code: {sense}")
    if mode == "split-mismatch":
        lines.append(f"lowest split over the seeds {low['split_mv']:.1f} mV at seed {low['seed']}")
    return lines


def plot_split(rows, path):
    """Split against code for every corner, bitlines solid and sense nodes dashed."""
    try:
        import matplotlib
    except ImportError:
        raise SweepError("the split plot needs matplotlib, which this python3 lacks") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner in dict.fromkeys(row["name"].rsplit("_code", 1)[0] for row in rows):
        codes = sorted((row for row in rows if row["name"].startswith(corner + "_code")), key=lambda r: r["code"])
        line, = axes.plot([r["code"] for r in codes], [r["split_mv"] for r in codes], marker="o", label=corner)
        axes.plot([r["code"] for r in codes], [r["so_split_mv"] for r in codes], marker="x",
                  linestyle="--", color=line.get_color())
    axes.set_xlabel("trim code")
    axes.set_ylabel("split at SAE (mV), bitline solid, sense node dashed")
    axes.legend(fontsize="small")
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


MODES = {"split-sweep": split_sweep_points, "crossings": crossings_points, "split-mismatch": mismatch_points}
KEYS = ["name", "process", "vdd", "temp", "code", "seed", "mismatch", *FIGURES, "op_iterations", "iterations",
        "timepoints"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--first", type=int, help="run only the first N points")
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        points = MODES[args.mode](signoff_corners())
        if args.first is not None:
            points = points[:args.first]
        stem = args.mode.replace("-", "_")
        if args.workers < 1:
            raise SweepError("--workers must be at least 1")
        rows = run_all(points, args.out / stem, args.workers)
        write_table(rows, args.out / f"{stem}.csv", KEYS)
        summary = summary_lines(args.mode, rows)
        (args.out / f"{stem}_summary.txt").write_text("\n".join(summary) + "\n")
        print("\n".join(summary))
        if args.mode == "split-sweep":
            plot_split(rows, args.out / "split_sweep.png")
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
