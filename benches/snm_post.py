#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

CONDITIONS = ("read", "hold")
Q, QB = "v(xdut.q)", "v(xdut.qb)"


class ButterflyError(Exception):
    pass


def read_curve(path):
    """(Q, QB) pairs of one wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not rows:
        raise ButterflyError(f"{path} is empty")
    header = [name.lower() for name in rows[0]]
    if Q not in header or QB not in header:
        raise ButterflyError(f"{path} has no columns {Q} and {QB}")
    q, qb = header.index(Q), header.index(QB)
    points = []
    for number, words in enumerate(rows[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ButterflyError(f"{path} line {number} is not numeric") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise ButterflyError(f"{path} line {number} does not match its header")
        points.append((values[q], values[qb]))
    if len(points) < 3:
        raise ButterflyError(f"{path} holds {len(points)} points, too few for a transfer curve")
    return points


def rotate(points, label):
    """Each point as (QB - Q, Q + QB), sorted along the 45 degree axis."""
    rotated = [(qb - q, q + qb) for q, qb in points]
    steps = [b[0] - a[0] for a, b in zip(rotated, rotated[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ButterflyError(f"the {label} curve is not a falling transfer curve")
    return sorted(rotated)


def interpolate(curve, c):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= c:
            low = middle
        else:
            high = middle
    (c0, p0), (c1, p1) = curve[low], curve[high]
    return p0 + (p1 - p0) * (c - c0) / (c1 - c0)


def lobes(forced_q, forced_qb):
    """Sides of the largest squares in the lobe with Q low and in the lobe with Q high, in volts.

    Along every line of slope +1 (QB - Q constant) the square whose diagonal
    joins the two curves has the side of half the difference of Q + QB. The
    curves are piecewise linear in that frame too, so their breakpoints hold
    the largest square of each lobe. A lobe that has closed gives zero or less.
    """
    first = rotate(forced_q, "Q-forced")
    second = rotate(forced_qb, "QB-forced")
    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    if high <= low:
        raise ButterflyError("the two curves do not overlap")
    grid = sorted({low, high} | {c for c, _ in first + second if low < c < high})
    differences = [interpolate(first, c) - interpolate(second, c) for c in grid]
    return max(differences) / 2, max(-difference for difference in differences) / 2


def snm(forced_q, forced_qb):
    return min(lobes(forced_q, forced_qb))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = {}
        for condition in CONDITIONS:
            forced_q = read_curve(folder / f"{condition}_q.dat")
            forced_qb = read_curve(folder / f"{condition}_qb.dat")
            figures[condition] = snm(forced_q, forced_qb)
    except (ButterflyError, OSError) as error:
        print(f"snm_post: error: {error}", file=sys.stderr)
        return 1
    for condition, margin in figures.items():
        print(f"{condition}_snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
