#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import split_model as model  # noqa: E402

sys.path.insert(0, str(blocks.ROOT / "benches"))
import sweep  # noqa: E402

OUT = blocks.ROOT / "build" / "model_mismatch"
CELL_CORNER = "tt_1v20_27"
CELL_SEEDS = range(1, 31)
CELL_BL_DROP = 0.1            # the bitline 100 mV below VDD, about the middle of a read
SPLIT_CORNER = "ss_1v08_m40"
SPLIT_CODE = 5
SPLIT_SEEDS = 20              # seeds of make split-mismatch
READS = 3
TRIALS = 20000
TRIAL_SEED = 1


def corner_header(name, seed=1, mismatch=False):
    options, _ = sweep.spice_settings()
    corners = sweep.signoff_corners()
    if name not in corners:
        raise blocks.BlockError(f"no corner {name} in the limits")
    c = corners[name]
    spec = sweep.point(name, c["process"], c["vdd"], c["temp"],
                       {key: c.get(key, "typ") for key in ("res", "cap", "hbt")}, seed=seed, mismatch=mismatch)
    models = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([f"* {name}"] + sweep.header_lines(spec, options, models)) + "\n", c


def sign_off_netlist(folder):
    """The cell netlists that signoff hands a bench (schematics and the extracted
    column) in one file, written by this script."""
    _, netlists = sweep.spice_settings()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist.spice"
    path.write_text("* cells for the model's mismatch check, written by model/mismatch_check.py\n"
                    + "\n".join(pathlib.Path(n).read_text() for n in netlists))
    return path


# CELL CURRENT
def seeded_cell_current(header, netlist_path, vdd, folder):
    """Read current of one bitcell drawn by the kit's mismatch library, wordline at
    VDD and bitline CELL_BL_DROP below it, Q held at 0."""
    lines = ["GOMRA model check: seeded bitcell read current", header.rstrip(), f".include {netlist_path}",
             "vdd VDD 0 {vdd}", "vwl WL 0 {vdd}", f"vbl BLS 0 {{vdd-{CELL_BL_DROP}}}", "vread BLS BL 0",
             "x0 BL VDD WL VDD 0 gomra_bitcell", ".nodeset v(x0.q)=0 v(x0.qb)={vdd}",
             ".control", "op", "set wr_vecnames", "wrdata current.dat i(vread)", "quit", ".endc", ".end"]
    blocks.run_deck("\n".join(lines) + "\n", folder, "current")
    return blocks.column(blocks.read_columns(pathlib.Path(folder) / "current.dat"), "i(vread)")[0]


def cell_check(netlist_path, folder):
    header, corner = corner_header(CELL_CORNER)
    vdd = corner["vdd"]
    netlist_text = netlist_path.read_text()
    tables = blocks.cell_tables(blocks.point_header(header, vdd, corner["temp"]), netlist_path, netlist_text, vdd,
                                folder / "model")
    currents = [float(model.Table2(tables["wl"], tables["bl"], tables["low"])(
        np.array([k]), vdd, vdd - CELL_BL_DROP)[0]) for k in range(len(tables["names"]))]
    nominal = currents[0]
    model_sigma = math.sqrt(sum((c - nominal) ** 2 for c in currents[1:])) / nominal
    seeded = []
    for seed in CELL_SEEDS:
        seeded_header, _ = corner_header(CELL_CORNER, seed, mismatch=True)
        seeded.append(seeded_cell_current(seeded_header, netlist_path, vdd, folder / f"seed{seed}"))
    mean, spread = float(np.mean(seeded)), float(np.std(seeded, ddof=1))
    return [f"cell read current at {CELL_CORNER}, WL at VDD, BL {CELL_BL_DROP * 1e3:.0f} mV below VDD:",
            f"  model: {nominal * 1e6:.2f} uA, sigma {model_sigma * 100:.2f}% from the four terms' sensitivities",
            f"  seeded: mean {mean * 1e6:.2f} uA, sigma {spread / mean * 100:.2f}% over {len(seeded)} seeds "
            f"(lowest {min(seeded) * 1e6:.2f}, highest {max(seeded) * 1e6:.2f} uA)"]


# SPLIT DISTRIBUTION
def split_check(netlist_path, folder):
    """The model's split at SPLIT_CORNER and SPLIT_CODE, and the distribution of the
    least of 16 columns over three reads that it predicts for a mismatch seed: the
    delay line's spread is common to a seed, the wordline to DWL spread is drawn for
    each read and the cell spread for each cell."""
    header, corner = corner_header(SPLIT_CORNER)
    vdd, temp = corner["vdd"], corner["temp"]
    figures, params, skew = model.evaluate(header, netlist_path, folder / "model", [(vdd, temp)])
    point, block = figures[0], params[0]
    mean = point["mean_mv"][SPLIT_CODE]
    sigma_cell = point["sigma_cell_mv"][SPLIT_CODE]
    slope = point["slope_mv_per_ps"][SPLIT_CODE]
    sigma_line = block["ramp_sigma"][SPLIT_CODE] * 1e12 * slope
    sigma_skew = block["skew_sigma"] * 1e12 * slope

    generator = np.random.default_rng(TRIAL_SEED)
    cells = blocks.COLUMNS * READS
    line = generator.normal(0, sigma_line, (TRIALS, 1))
    reads = np.repeat(generator.normal(0, sigma_skew, (TRIALS, READS)), blocks.COLUMNS, axis=1)
    least = np.min(mean + line + reads + generator.normal(0, sigma_cell, (TRIALS, cells)), axis=1)
    groups = least[: TRIALS // SPLIT_SEEDS * SPLIT_SEEDS].reshape(-1, SPLIT_SEEDS)
    return [f"sense-node split at {SPLIT_CORNER}, code {SPLIT_CODE}, least of {blocks.COLUMNS} columns over "
            f"{READS} reads:",
            f"  model, no mismatch: {mean:.1f} mV (bitline {point['bitline_mv'][SPLIT_CODE]:.1f} mV)",
            f"  sigma: cell {sigma_cell:.2f} mV, delay line {sigma_line:.2f} mV, wordline to DWL "
            f"{sigma_skew:.2f} mV ({block['skew_sigma'] * 1e12:.1f} ps over {len(skew['seeds'])} seeds), "
            f"slope {slope:.3f} mV/ps",
            f"  predicted for a seed: mean {least.mean():.1f} mV, sigma {least.std():.1f} mV",
            f"  predicted lowest of {SPLIT_SEEDS} seeds: mean {groups.min(axis=1).mean():.1f} mV",
            f"  wordline to DWL: model {block['wl_dwl'] * 1e12:.1f} ps nominal on word {block['word']}, "
            f"seeds {min(skew['skews']) * 1e12:.1f} to {max(skew['skews']) * 1e12:.1f} ps"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's mismatch figures against seeded runs")
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        netlist_path = sign_off_netlist(args.out)
        lines = cell_check(netlist_path, args.out / "cell") + split_check(netlist_path, args.out / "split")
    except (blocks.BlockError, model.ModelError, sweep.SweepError, OSError) as error:
        print(f"mismatch_check: {error}", file=sys.stderr)
        return 1
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
