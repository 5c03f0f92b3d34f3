"""LU.b and the wide-metal spacing rules, measured on a built GDS.

Prints the worst distance of each rule and exits non-zero on a violation, a
missing or unreadable GDS, or a layout with no N+ area to check.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)

# layer, line wider than (um), parallel run above (um), least space (um)
WIDE_METAL = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

LATCHUP_DISTANCE = 20.0
SEARCH_RANGE = 2.0          # um beyond the limit, for printing the worst space


class RuleError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing: build the layout first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def latchup_distance(layout, top):
    """Largest distance from any N+ area outside an N-well to the nearest substrate tie, in um."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = activ.bbox().enlarged(1, 1)
    pwell = db.Region(pwell) - region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise RuleError("the layout has no N+ area outside an N-well, so LU.b checks nothing")
    if ties.is_empty():
        return float("inf")
    unit = layout.dbu
    low, high = 0, int(round(4 * LATCHUP_DISTANCE / unit))
    if not (nplus - ties.sized(high, 5)).is_empty():
        return float("inf")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle, 5)).is_empty():
            high = middle
        else:
            low = middle
    return high * unit


def wide_metal_space(layout, top, layer, width, run, limit):
    """Smallest space beside a line wider than width over a parallel run above run, in um.

    None when no such pair lies within the search range.
    """
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None
    unit = layout.dbu
    half = int(round(width / unit / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.space_check(int(round((limit + SEARCH_RANGE) / unit)), False, db.Metrics.Projection,
                              None, int(round(run / unit)) + 1, None)
    border = wide.edges()
    smallest = None
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if sides.interacting(border).is_empty():
            continue
        distance = pair.distance() * unit
        smallest = distance if smallest is None else min(smallest, distance)
    return smallest


def check(path):
    layout, top = read(path)
    failures = 0
    distance = latchup_distance(layout, top)
    verdict = "ok" if distance <= LATCHUP_DISTANCE else "VIOLATION"
    print(f"LU.b  worst N+ to substrate tie {distance:.2f} um (at most {LATCHUP_DISTANCE:g}) {verdict}")
    failures += verdict != "ok"
    for name, layer, width, run, limit in WIDE_METAL:
        space = wide_metal_space(layout, top, layer, width, run, limit)
        label = f"{name} space beside lines wider than {width:g} um, run above {run:g} um"
        if space is None:
            print(f"{label}: none within {limit + SEARCH_RANGE:g} um (at least {limit:g}) ok")
            continue
        verdict = "ok" if space >= limit - 1e-6 else "VIOLATION"
        print(f"{label}: {space:.3f} um (at least {limit:g}) {verdict}")
        failures += verdict != "ok"
    return failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        failures = check(argv[0])
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{failures} rule(s) violated" if failures else "no rule violated")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
