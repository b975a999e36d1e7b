#!/usr/bin/env python3
import argparse
import functools
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402

CELLS = 256                  # bitcells of the macro, for the weakest-cell split
TARGET_MV = 90.0             # weakest-cell split that the trimmed code must reach
NO_CODE = 8                  # printed when no code reaches the target
POINTS = ((1.08, -40), (1.08, 85), (1.32, -40), (1.32, 85))
STEP_S = 2e-12               # integration step
SLOPE_SHIFT_S = 5e-12        # window shift for the split's slope against time


ModelError = blocks.ModelError  # also raised, as blocks.BlockError, by a failed block run


# STATISTICS
def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


@functools.lru_cache(maxsize=None)
def expected_maximum(n):
    """Expected largest of n independent standard normal draws, so that the
    expected weakest of n cells lies this many sigma below the mean."""
    if n < 1:
        raise ValueError("n must be at least 1")
    x = np.linspace(-12.0, 12.0, 48001)
    density = np.exp(-x * x / 2) / math.sqrt(2 * math.pi)
    cdf = 0.5 * np.array([math.erfc(-v / math.sqrt(2)) for v in x])
    return float(np.trapezoid(x * n * density * cdf ** (n - 1), x))


def weakest_split(mean, sigma, cells=CELLS):
    return mean - expected_maximum(cells) * sigma


def fail_probability(split, *sigmas):
    """Probability that one bit reads wrong: its split, less a normal spread of
    the given sigmas, falls below zero."""
    total = math.sqrt(sum(s * s for s in sigmas))
    if total <= 0:
        raise ModelError("no spread to take a failure probability from")
    return normal_cdf(-split / total)


# TABLES
class Table2:
    """Bilinear interpolation on a regular grid of x (rows) and y (columns), for
    one or more variants stacked on the first axis. Outside the grid it fails."""

    def __init__(self, x, y, values):
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        self.values = np.asarray(values, float)
        if self.values.ndim == 2:
            self.values = self.values[None]
        if self.values.shape[1:] != (len(self.x), len(self.y)):
            raise ModelError(f"table of shape {self.values.shape} does not fit its "
                             f"{len(self.x)} x {len(self.y)} grid")
        for axis in (self.x, self.y):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError("table axes must rise")
        if not np.all(np.isfinite(self.values)):
            raise ModelError("table holds a value that is not a number")

    def __call__(self, variant, x, y):
        x = np.broadcast_to(np.asarray(x, float), np.shape(variant))
        y = np.broadcast_to(np.asarray(y, float), np.shape(variant))
        tolerance = 1e-9
        if (np.any(x < self.x[0] - tolerance) or np.any(x > self.x[-1] + tolerance)
                or np.any(y < self.y[0] - tolerance) or np.any(y > self.y[-1] + tolerance)):
            raise ModelError(f"interpolation outside the table: x {x.min():.4g} to {x.max():.4g} "
                             f"in {self.x[0]:.4g} to {self.x[-1]:.4g}, y {y.min():.4g} to {y.max():.4g} "
                             f"in {self.y[0]:.4g} to {self.y[-1]:.4g}")
        i = np.clip(np.searchsorted(self.x, x, side="right") - 1, 0, len(self.x) - 2)
        j = np.clip(np.searchsorted(self.y, y, side="right") - 1, 0, len(self.y) - 2)
        u = (x - self.x[i]) / (self.x[i + 1] - self.x[i])
        v = (y - self.y[j]) / (self.y[j + 1] - self.y[j])
        table = self.values
        return ((1 - u) * (1 - v) * table[variant, i, j] + u * (1 - v) * table[variant, i + 1, j]
                + (1 - u) * v * table[variant, i, j + 1] + u * v * table[variant, i + 1, j + 1])


# SPLIT
def sense_split(vdd, wordline, isolation_gate, cell, isolation, windows, variants, low_caps, high_caps,
                coupling, step=STEP_S, at=None):
    """Bitline and sense-node splits at SAE 50% for each case.

    Each side of the column is two nodes, the bitline (C_B) and the sense node (C_S),
    joined by the isolation device, and the two sense nodes are coupled by C_X. The
    reading cell draws I_cell(V_WL, V_BL) from the low bitline, and the cell's other
    side draws its own, nearly nil, current from the high one:

        C_B dV_B/dt = -I_cell(V_WL(t), V_B) - I_iso
        C_S dV_S/dt + C_X d(V_S - V_S')/dt = I_iso
        I_iso = g_iso(V_ISO(t), (V_B + V_S)/2) (V_B - V_S)

    Time runs from the wordline's 50% crossing. wordline and isolation_gate are
    (time, volts) waveforms, the first about the wordline's 50% crossing and the
    second, the isolation gate ISO, about SAE's, which each case places at its window. cell holds the tables
    'low' and 'high' (amperes over V_WL and V_BL of the low side, one variant per
    mismatch term); isolation is the conductance over V_ISO and the channel level.
    low_caps and high_caps are (C_B, C_S) per case and coupling is C_X. Returns the
    sense-node and bitline splits in volts, at the windows or at the times `at`."""
    windows = np.asarray(windows, float)
    variants = np.asarray(variants, int)
    n = len(windows)
    cb_low, cs_low = (np.broadcast_to(np.asarray(c, float), (n,)) for c in low_caps)
    cb_high, cs_high = (np.broadcast_to(np.asarray(c, float), (n,)) for c in high_caps)
    wl_time, wl_volts = (np.asarray(a, float) for a in wordline)
    iso_time, iso_volts = (np.asarray(a, float) for a in isolation_gate)

    quiet = np.nonzero((wl_time < 0) & (wl_volts < 0.01 * vdd))[0]
    if not len(quiet):
        raise ModelError("the wordline waveform does not start below 1% of VDD")
    start = wl_time[quiet[-1]]
    record = windows if at is None else np.asarray(at, float)
    stop = record.max() + 2 * step
    if stop <= start:
        raise ModelError("every window ends before the wordline rises")

    determinant = (cs_low + coupling) * (cs_high + coupling) - coupling ** 2

    def slope(t, y):
        v_wl = np.interp(t, wl_time, wl_volts)
        v_iso = np.interp(t - windows, iso_time, iso_volts)
        i_low = cell["low"](variants, v_wl, y[0])
        i_high = cell["high"](variants, v_wl, y[0])
        iso_low = isolation(np.zeros(n, int), v_iso, 0.5 * (y[0] + y[1])) * (y[0] - y[1])
        iso_high = isolation(np.zeros(n, int), v_iso, 0.5 * (y[2] + y[3])) * (y[2] - y[3])
        so_low = ((cs_high + coupling) * iso_low + coupling * iso_high) / determinant
        so_high = (coupling * iso_low + (cs_low + coupling) * iso_high) / determinant
        return np.array([(-i_low - iso_low) / cb_low, so_low, (-i_high - iso_high) / cb_high, so_high])

    y = np.full((4, n), float(vdd))
    at_window = np.full((4, n), np.nan)
    t = start
    while t < stop:
        k1 = slope(t, y)
        k2 = slope(t + step / 2, y + step / 2 * k1)
        k3 = slope(t + step / 2, y + step / 2 * k2)
        k4 = slope(t + step, y + step * k3)
        after = y + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        crossing = (record >= t) & (record < t + step)
        if np.any(crossing):
            share = (record[crossing] - t) / step
            at_window[:, crossing] = y[:, crossing] + share * (after[:, crossing] - y[:, crossing])
        y = after
        t += step
    if np.any(np.isnan(at_window)):
        raise ModelError("a window lies before the wordline rises")
    return at_window[3] - at_window[1], at_window[2] - at_window[0]


def point_figures(params, step=STEP_S):
    """Mean, spread and weakest-cell sense-node split at each code of one supply
    and temperature point, from the block figures in params (blocks.point_params).
    The cell tables hold the nominal cell first, then one device moved by one sigma
    in one mismatch term each."""
    codes = len(params["windows"])
    windows = np.asarray(params["windows"], float)
    caps = params["caps"]
    raw = params["cell"]
    cell = {"low": Table2(raw["wl"], raw["bl"], raw["low"]), "high": Table2(raw["wl"], raw["bl"], raw["high"])}
    iso = params["isolation"]
    isolation = Table2(iso["gate"], iso["level"], iso["conductance"])
    variants = cell["low"].values.shape[0]

    # Nominal cell, either side reading, and the window shifted for the split's slope
    cases = []
    for side in ("bl", "blb"):
        for shift in (0.0, -SLOPE_SHIFT_S, SLOPE_SHIFT_S):
            cases += [(side, 0, shift, code) for code in range(codes)]
    # One mismatch term at a time on the reading cell; terms that move neither
    # current by a part in 10^4 add nothing and are left out
    scale = np.max(np.abs(raw["low"][0]))
    active = [v for v in range(1, variants)
              if max(np.max(np.abs(raw["low"][v] - raw["low"][0])),
                     np.max(np.abs(raw["high"][v] - raw["high"][0]))) > 1e-4 * scale]
    for variant in active:
        cases += [("worse", variant, 0.0, code) for code in range(codes)]

    def run(selected, worse=None):
        low, high = [], []
        for side, _, _, _ in selected:
            side = worse if side == "worse" else side
            other = "blb" if side == "bl" else "bl"
            low.append((caps[side], caps[f"so_{side}"]))
            high.append((caps[other], caps[f"so_{other}"]))
        low, high = np.array(low).T, np.array(high).T
        return sense_split(params["vdd"], params["wordline"], params["isolation_gate"], cell,
                           isolation, [windows[c] + s for _, _, s, c in selected],
                           [v for _, v, _, _ in selected], low, high, caps["so_x"], step)

    nominal = [case for case in cases if case[0] != "worse"]
    so, bl = run(nominal)
    result = {}
    for (side, _, shift, code), so_split, bl_split in zip(nominal, so, bl):
        result[(side, shift, code)] = (so_split, bl_split)
    mean = np.array([min(result[("bl", 0.0, c)][0], result[("blb", 0.0, c)][0]) for c in range(codes)])
    bitline = np.array([min(result[("bl", 0.0, c)][1], result[("blb", 0.0, c)][1]) for c in range(codes)])
    # The mismatch terms and the slope are taken on the side that reads the lower split
    worse = "bl" if result[("bl", 0.0, codes - 1)][0] <= result[("blb", 0.0, codes - 1)][0] else "blb"
    slope = np.array([(result[(worse, SLOPE_SHIFT_S, c)][0] - result[(worse, -SLOPE_SHIFT_S, c)][0])
                      / (2 * SLOPE_SHIFT_S) for c in range(codes)])

    mismatched = [case for case in cases if case[0] == "worse"]
    if mismatched:
        so_terms, _ = run(mismatched, worse)
        base = np.array([result[(worse, 0.0, c)][0] for c in range(codes)])
        deltas = so_terms.reshape(len(active), codes) - base
        sigma_cell = np.sqrt(np.sum(deltas ** 2, axis=0))
    else:
        sigma_cell = np.zeros(codes)
    sigma_window = slope * np.asarray(params.get("window_sigma", np.zeros(codes)), float)
    sigma = np.sqrt(sigma_cell ** 2 + sigma_window ** 2)
    weakest = mean - expected_maximum(CELLS) * sigma
    listed = lambda values, scale: [float(v) * scale for v in values]  # noqa: E731
    return {"vdd": params["vdd"], "temp": params["temp"],
            "mean_mv": listed(mean, 1e3), "bitline_mv": listed(bitline, 1e3),
            "sigma_cell_mv": listed(sigma_cell, 1e3), "sigma_window_mv": listed(sigma_window, 1e3),
            "weakest_mv": listed(weakest, 1e3), "window_ps": listed(windows, 1e12),
            "slope_mv_per_ps": listed(slope, 1e-9), "reading_side": worse}


# TRIM CODE
def trimmed_code(points, target=TARGET_MV):
    """Lowest code whose weakest-cell split reaches the target at every point, or
    NO_CODE. points: [{'weakest_mv': [by code]}]."""
    if not points:
        raise ModelError("no points to choose a code from")
    codes = {len(p["weakest_mv"]) for p in points}
    if len(codes) != 1:
        raise ModelError("points disagree on the number of codes")
    for code in range(codes.pop()):
        if all(p["weakest_mv"][code] >= target for p in points):
            return code
    return NO_CODE


def window_sigmas(params_by_point, netlist_path, netlist_text, workdir, pdk_root=None, others=()):
    """Window spread at every code of every point (seconds): the delay line's own
    from its sensitivities at that point, and the wordline to DWL spread sampled
    at the lowest supply and temperature of the points and scaled to the others by
    the path delay from the access edge to the wordline."""
    reference = min(params_by_point, key=lambda p: (p["vdd"], p["temp"]))
    skew = blocks.skew_spread(reference["header"], netlist_path, netlist_text, reference,
                              pathlib.Path(workdir) / "skew", pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    start = blocks.CHAIN_START
    for params in list(params_by_point) + list(others):
        scale = (params["wl_at"] - start) / (reference["wl_at"] - start)
        params["skew_sigma"] = skew["sigma"] * scale
        params["window_sigma"] = [math.hypot(line, params["skew_sigma"]) for line in params["ramp_sigma"]]
    return skew


def evaluate(header_text, netlist_path, workdir, points=POINTS, extra=()):
    """Block runs and model figures at each point; the extra points take part in
    neither the window spread's reference nor the code. Returns (figures by point,
    block parameters by point, the wordline to DWL sample set), points first."""
    workdir = pathlib.Path(workdir)
    netlist_text = pathlib.Path(netlist_path).read_text()
    every = []
    for vdd, temp in list(points) + list(extra):
        folder = workdir / f"{vdd:.2f}v_{temp:g}c".replace("-", "m")
        every.append(blocks.point_params(header_text, netlist_path, netlist_text, vdd, temp, folder))
    skew = window_sigmas(every[:len(points)], netlist_path, netlist_text, workdir, others=every[len(points):])
    figures = []
    for params in every:
        point = point_figures(params)
        point["iterations"] = params["iterations"]
        point["skew_sigma_ps"] = params["skew_sigma"] * 1e12
        figures.append(point)
    return figures, every, skew


def model_code(header_text, netlist_path, workdir, points=POINTS):
    """The model's trimmed code for one process from block runs at each supply and
    temperature point. header_text is the corner's sign-off header (its .temp and
    vdd lines are replaced for each point), netlist_path the sign-off netlist.
    Returns {'code': 0..7 or 8, 'points': [{'vdd', 'temp', 'weakest_mv', 'mean_mv', ...}],
    'iterations': Newton iterations of every block run}. A failed simulation or an
    unparsed output raises blocks.BlockError or ModelError."""
    figures, every, skew = evaluate(header_text, netlist_path, workdir, points)
    used = sum(p["iterations"] for p in every) + skew["iterations"]
    return {"code": trimmed_code(figures), "points": figures, "iterations": used}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed code of the split model from block runs "
                                     "through $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    parser.add_argument("action", choices=["code"])
    parser.add_argument("--workdir", type=pathlib.Path,
                        help="run folder (default $SIGNOFF_DIR/model, else build/model)")
    args = parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        workdir = args.workdir or pathlib.Path(os.environ.get("SIGNOFF_DIR", blocks.ROOT / "build")) / "model"
        result = model_code(pathlib.Path(header).read_text(), netlist, workdir)
    except (ModelError, blocks.BlockError, OSError) as error:
        print(f"split_model: {error}", file=sys.stderr)
        return 1
    for point in result["points"]:
        splits = " ".join(f"{v:.1f}" for v in point["weakest_mv"])
        print(f"{point['vdd']:.2f} V {point['temp']:g} C weakest split by code (mV): {splits}")
    print(f"model_code = {result['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
