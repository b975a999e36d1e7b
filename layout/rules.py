#!/usr/bin/env python3
"""Measure two IHP SG13G2 rules on a GDS, as our own cross-check of the kit's deck.

LU.b: every part of an N+ area outside NWell (Activ without pSD) lies within 20 um of a
substrate tie (Activ with pSD outside NWell, not under GatPoly).
Wide-line spacing: beside a Metal1 line wider than 0.3 um the space is at least 0.22 um
where the two run side by side for more than 1 um; on Metal2 to Metal5, beside a line
wider than 0.39 um, 0.24 um, and 0.6 um where both width and run pass 10 um.

    $PYTHON_EXE layout/rules.py build/layout/gomra_column.gds [TOPCELL]

Prints the worst figures as "name = value" lines, and exits 1 on a violation and 2 on a
missing or unreadable input.
"""
import math
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
LU_B_UM = 20.0
# (width above which a line is wide, least run, least space), all in um
WIDE_RULES = {"Metal1": [(0.3, 1.0, 0.22)]} | {m: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)] for m in list(METALS)[1:]}


class InputError(Exception):
    pass


def load(path, top=None):
    try:
        layout = db.Layout()
        layout.read(path)
    except Exception as problem:  # KLayout raises RuntimeError for unreadable files
        raise InputError(f"cannot read {path}: {problem}")
    if top:
        if not layout.has_cell(top):
            raise InputError(f"{path} has no cell {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell):
    """(worst distance in um from N+ to the nearest tie, number of N+ areas beyond 20 um)."""
    activ, psd, nwell, poly = (region(layout, cell, s) for s in (ACTIV, PSD, NWELL, GATPOLY))
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell - poly
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()
    edges = [e.to_dtype(layout.dbu) for e in ties.edges().each()]
    worst, beyond = 0.0, 0
    for polygon in nplus.each():
        far = max(min(e.euclidian_distance(point) for e in edges) for point in polygon.to_dtype(layout.dbu).each_point_hull())
        worst = max(worst, far)
        beyond += far > LU_B_UM + 1e-9
    return worst, beyond


def wide_spacing(layout, cell):
    """{rule name: (least space found beside wide lines in um or None, violations)}."""
    found = {}
    for metal, rules in WIDE_RULES.items():
        shapes = region(layout, cell, METALS[metal])
        for width, run, space in rules:
            name = f"{metal}_w{width:g}_s{space:g}"
            w, r, s = (round(v / layout.dbu) for v in (width, run, space))
            # parts wider than the threshold: what survives an opening by just over half of it
            wide = shapes.sized(-(w // 2 + 1)).sized(w // 2 + 1) & shapes
            least, bad = None, 0
            if not wide.is_empty():
                # the outline of the wide parts, where it is the metal's own outline
                border = wide.edges() & shapes.edges()
                pairs = shapes.space_check(s, whole_edges=False, metrics=db.Metrics.Projection, min_projection=r + 1)
                for pair in pairs.each():
                    along = max((db.Edges([edge]) & border).length() for edge in (pair.first, pair.second))
                    if along > r:
                        bad += 1
                        gap = pair.distance() * layout.dbu
                        least = gap if least is None else min(least, gap)
            found[name] = (least, bad)
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-4], file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except InputError as problem:
        print(f"rules: {problem}", file=sys.stderr)
        return 2
    failed = False
    worst, beyond = lu_b(layout, cell)
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"lu_b_violations = {beyond}")
    failed |= beyond > 0
    for name, (least, bad) in wide_spacing(layout, cell).items():
        print(f"{name}_violations = {bad}" + (f"  (least space {least:.3f} um)" if least is not None else ""))
        failed |= bad > 0
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
