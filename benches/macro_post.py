#!/usr/bin/env python3
"""Figures of the whole-macro benches, read from the waveforms the decks write.

    python3 benches/macro_post.py pattern    reads $SIGNOFF_DIR/pattern.dat
    python3 benches/macro_post.py read       reads $SIGNOFF_DIR/read.dat
    python3 benches/macro_post.py leakage    reads $SIGNOFF_DIR/readback.dat and nodes.dat
"""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pattern_gen as plan  # noqa: E402

COLUMNS = plan.SAVED_COLUMNS   # columns whose bitlines and sense nodes the pattern saves
MID_RAIL = 0.1             # share of VDD a storage node may sit from its rail


class MeasureError(Exception):
    pass


# WAVEFORMS
def read_table(path):
    """wrdata file with a single time scale and a header of vector names."""
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: missing or empty")
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no header of vector names")
        names = [h.lower() for h in header]
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(f) for f in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    time = columns[0]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: column for name, column in zip(names, columns)}


def vector(table, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in table:
            return table[candidate]
    raise MeasureError(f"vector {name} is not in the waveform file")


def value_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"time {t:.4g} lies outside the waveform")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return values[hi]
    share = (t - time[lo]) / (time[hi] - time[lo])
    return values[lo] + share * (values[hi] - values[lo])


def crossing(time, values, level, edge, start, stop):
    """First time in [start, stop] that values cross level on the given edge
    ('rise' or 'fall'), or None."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if time[k - 1] > stop:
            break
        a, b = values[k - 1], values[k]
        hit = (a < level <= b) if edge == "rise" else (a > level >= b)
        if hit:
            t = time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
            if start <= t <= stop:
                return t
    return None


# READ FIGURES
def edge(time, values, level, direction, start, stop, what):
    t = crossing(time, values, level, direction, start, stop)
    if t is None:
        raise MeasureError(f"{what}: no {direction} through {level:.3g} V "
                           f"from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return t


def clock_edge(time, clk, half, rise, period):
    return edge(time, clk, half, "rise", rise - period / 4, rise + period / 4, f"CLK near {rise * 1e9:.1f} ns")


def data_figures(table, vdd, reads):
    """Bit errors and access times of reads [(rise_s, word, data)]. DOUT starts at 0,
    as after reset, and a bit is timed only in a read that changes it. Returns
    (errors, access times, DOUT crossings that are missing)."""
    time = vector(table, "time")
    half = vdd / 2
    period = plan.PERIOD_NS * 1e-9
    clk = vector(table, "clk")
    dout = [vector(table, f"dout{bit}") for bit in range(plan.BITS)]
    errors = 0
    access = []
    missing = []
    previous = 0
    for rise, word, data in reads:
        t_clk = clock_edge(time, clk, half, rise, period)
        sample = rise + 0.95 * period
        for bit in range(plan.BITS):
            want = (data >> bit) & 1
            got = 1 if value_at(time, dout[bit], sample) > half else 0
            errors += got != want
            if want != (previous >> bit) & 1:
                direction = "rise" if want else "fall"
                t = crossing(time, dout[bit], half, direction, t_clk, sample)
                if t is None:
                    missing.append(f"DOUT{bit} at {rise * 1e9:.1f} ns")
                else:
                    access.append(t - t_clk)
        previous = data
    return errors, access, missing


def sense_figures(table, vdd, reads, columns):
    """Bitline and sense-node figures of reads [(rise_s, word, data)] over the given
    columns. Splits are signed by the stored bit, so a split the wrong way is negative."""
    time = vector(table, "time")
    half = vdd / 2
    period = plan.PERIOD_NS * 1e-9
    clk = vector(table, "clk")
    sae = vector(table, "xcore.sae")
    dwl = vector(table, "xcore.dwl")
    lines = {}
    for column in columns:
        lines[column] = [vector(table, f"xcore.xarr.xcol{column}.{node}") for node in ("bl", "blb", "so", "sob")]

    splits, so_splits, swings, overshoots = [], [], [], []
    wl_dwl, wl_sae, clk_wl, clk_sae = [], [], [], []
    for rise, word, data in reads:
        t_clk = clock_edge(time, clk, half, rise, period)
        wl = vector(table, f"xcore.wl{word}")
        where = f"read of word {word} at {rise * 1e9:.1f} ns"
        t_wl = edge(time, wl, half, "rise", rise - period / 4, rise + period / 2, f"WL{word} in the {where}")
        t_dwl = edge(time, dwl, half, "rise", rise - period / 4, rise + period / 2, f"DWL in the {where}")
        t_sae = edge(time, sae, half, "rise", t_clk, rise + period / 2, f"SAE in the {where}")
        wl_dwl.append(t_dwl - t_wl)
        wl_sae.append(t_sae - t_wl)
        clk_wl.append(t_wl - t_clk)
        clk_sae.append(t_sae - t_clk)
        window = [k for k, t in enumerate(time) if t_clk <= t <= rise + period / 2]
        for column in columns:
            bl, blb, so, sob = lines[column]
            sign = 1 if (data >> column) & 1 else -1
            split = sign * (value_at(time, bl, t_sae) - value_at(time, blb, t_sae))
            so_split = sign * (value_at(time, so, t_sae) - value_at(time, sob, t_sae))
            swing = vdd - min(min(bl[k], blb[k]) for k in window)
            low = blb if sign > 0 else bl
            # The fall of the low bitline after SAE. Taken from that line alone, because
            # the wordline edge lifts the high line above VDD on the drawn column.
            overshoot = value_at(time, low, t_sae) - min(low[k] for k in window)
            splits.append(split)
            so_splits.append(so_split)
            swings.append(swing)
            overshoots.append(overshoot)

    return {
        "split_mv": 1e3 * min(splits),
        "so_split_mv": 1e3 * min(so_splits),
        "bl_swing_mv": 1e3 * max(swings),
        "bl_overshoot_mv": 1e3 * max(overshoots),
        "wl_dwl_ps": 1e12 * max(wl_dwl, key=abs),
        "wl_sae_ps": 1e12 * min(wl_sae),
        "clk_wl_ns": 1e9 * max(clk_wl),
        "clk_sae_ns": 1e9 * max(clk_sae),
    }


def read_figures(table, vdd, reads, columns):
    """Figures of the read bench, and a problem or None. Every figure is computed
    before the access is judged, so that a missing DOUT edge still leaves the rest."""
    errors, access, missing = data_figures(table, vdd, reads)
    figures = {"bit_errors": errors}
    figures.update(sense_figures(table, vdd, reads, columns))
    if missing or not access:
        return figures, f"access: missing DOUT crossings: {', '.join(missing[:8]) or 'no DOUT moved'}"
    figures["access_ns"] = 1e9 * max(access)
    return figures, None


# PATTERN
def pattern_figures(table, vdd, reads, accesses, columns=COLUMNS):
    """reads: [(rise_s, word, data)]; accesses: [(rise_s, word, op)], both in seconds."""
    time = vector(table, "time")
    half = vdd / 2
    period = plan.PERIOD_NS * 1e-9
    clk = vector(table, "clk")
    sae = vector(table, "xcore.sae")
    pchb = vector(table, "xcore.pchb")
    wl = [vector(table, f"xcore.wl{w}") for w in range(plan.WORDS)]

    errors, access, missing = data_figures(table, vdd, reads)
    sense = sense_figures(table, vdd, reads, columns)

    sae_gaps = []
    for rise, word, data in reads:
        t_clk = clock_edge(time, clk, half, rise, period)
        t_sae = crossing(time, sae, half, "rise", t_clk, rise + period / 2)
        if t_sae is None:
            raise MeasureError(f"SAE did not rise in the read at {rise * 1e9:.1f} ns")
        t_sae_fall = crossing(time, sae, half, "fall", t_sae, rise + period)
        t_pch_on = crossing(time, pchb, half, "fall", rise + period / 2, rise + period)
        if t_sae_fall is None or t_pch_on is None:
            raise MeasureError(f"SAE or precharge did not return after the read at {rise * 1e9:.1f} ns")
        sae_gaps.append(t_pch_on - t_sae_fall)

    clk_wl, pch_wl, wl_pch = [], [], []
    for rise, word, op in accesses:
        t_clk = crossing(time, clk, half, "rise", rise - period / 4, rise + period / 4)
        t_pch_off = crossing(time, pchb, half, "rise", rise - period / 4, rise + period / 2)
        t_wl = crossing(time, wl[word], half, "rise", rise - period / 4, rise + period / 2)
        t_wl_off = crossing(time, wl[word], half, "fall", rise, rise + period)
        t_pch_on = crossing(time, pchb, half, "fall", rise + period / 4, rise + period)
        if None in (t_clk, t_pch_off, t_wl, t_wl_off, t_pch_on):
            raise MeasureError(f"the {op} of word {word} at {rise * 1e9:.1f} ns lacks a CLK, WL or PCHB edge")
        clk_wl.append(t_wl - t_clk)
        pch_wl.append(t_wl - t_pch_off)
        wl_pch.append(t_pch_on - t_wl_off)

    figures = {
        "bit_errors": errors,
        "split_mv": sense["split_mv"],
        "so_split_mv": sense["so_split_mv"],
        "bl_swing_mv": sense["bl_swing_mv"],
        "bl_overshoot_mv": sense["bl_overshoot_mv"],
        "wl_dwl_ps": sense["wl_dwl_ps"],
        "wl_sae_ps": sense["wl_sae_ps"],
        "clk_wl_ns": 1e9 * max(clk_wl),
        "pch_wl_gap_ps": 1e12 * min(pch_wl),
        "wl_pch_gap_ps": 1e12 * min(wl_pch),
        "sae_pch_gap_ps": 1e12 * min(sae_gaps),
    }
    if missing:
        return figures, f"access: missing DOUT crossings: {', '.join(missing[:8])}"
    figures["access_ns"] = 1e9 * max(access)
    return figures, None


def readback_errors(table, vdd, reads):
    """Wrong DOUT bits of reads given as (sample time, word, expected data)."""
    time = vector(table, "time")
    dout = [vector(table, f"dout{bit}") for bit in range(plan.BITS)]
    errors = 0
    for sample, word, data in reads:
        for bit in range(plan.BITS):
            got = 1 if value_at(time, dout[bit], sample) > vdd / 2 else 0
            errors += got != (data >> bit) & 1
    return errors


def mid_rail_nodes(table, vdd, t):
    """Storage nodes (names ending in .q or .qb, or _q or _qb in the extracted column) more
    than MID_RAIL x VDD from both rails at t."""
    time = vector(table, "time")
    nodes = [name for name in table if name.rstrip(")").endswith((".q", ".qb", "_q", "_qb"))]
    if not nodes:
        raise MeasureError("no storage nodes in the node file")
    count = 0
    for name in nodes:
        v = value_at(time, table[name], t)
        if MID_RAIL * vdd < v < (1 - MID_RAIL) * vdd:
            count += 1
    return count, len(nodes)


# COMMAND LINE
def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"SIGNOFF_VDD={vdd} is out of range")
    return vdd


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def seconds(plan_reads):
    return [(rise * 1e-9, word, data) for rise, word, data in plan_reads]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pattern", "read", "leakage"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        vdd = supply()
        folder = run_folder()
        if argv[1] == "pattern":
            march = plan.march()
            table = read_table(folder / "pattern.dat")
            reads = seconds(plan.read_cycles(march))
            accesses = [(plan.rise_ns(k) * 1e-9, word, op) for k, (op, word, _) in enumerate(march)]
            figures, problem = pattern_figures(table, vdd, reads, accesses)
        elif argv[1] == "read":
            table = read_table(folder / "read.dat")
            reads = seconds(plan.read_cycles(plan.READ_PLAN))
            figures, problem = read_figures(table, vdd, reads, range(plan.BITS))
        else:
            errors = readback_errors(read_table(folder / "readback.dat"), vdd, seconds(plan.leakage_reads()))
            nodes = read_table(folder / "nodes.dat")
            counts = [mid_rail_nodes(nodes, vdd, end * 1e-9) for end in plan.LEAK_CASES.values()]
            figures = {"retention_errors": errors, "mid_rail_nodes": max(count for count, _ in counts),
                       "storage_nodes": counts[0][1]}
            problem = None
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if problem:
            raise MeasureError(problem)
    except MeasureError as problem:
        print(f"macro_post: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
