#!/usr/bin/env python3
"""LU.b as the rule states it: every point of every N+ area outside an NWell lies within 20 um
of a substrate tie.

    $PYTHON_EXE layout/latchup.py build/layout/ota_core.gds [more.gds ...]

Prints the worst distance of each cell and fails above the limit, or on a GDS that is missing,
unreadable or has no single top cell. The kit's own deck flags an N+ area only when no part of
it touches the ties grown by 20 um, so a long area with one end near a tie passes there.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

LIMIT_UM = 20.0
RESOLUTION_UM = 0.01
CIRCLE_POINTS = 64

# the kit's GDS layers, and its deck's derivations of N+ and ptap
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class LatchupError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def areas(layout, top):
    activ = region(layout, top, ACTIV)
    pwell = db.Region(top.bbox().enlarged(1000, 1000)) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ptap = activ & psd & pwell
    return nplus, ptap


def disk(radius_dbu):
    # inscribed polygon, so the growth is never larger than the true disk and distances read high
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, ptap, distance_dbu):
    if distance_dbu <= 0:
        return nplus - ptap
    return nplus - ptap.minkowski_sum(disk(distance_dbu))


def worst_distance(nplus, ptap, dbu):
    """Directed distance from the N+ areas to the ties in um, and a point near where it occurs.

    None when there is no N+ area; infinity when there is N+ but no tie."""
    if nplus.is_empty():
        return None, None
    if ptap.is_empty():
        return math.inf, nplus.bbox().center()
    box = nplus.bbox() + ptap.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ptap, middle).is_empty():
            high = middle
        else:
            low = middle
    where = uncovered(nplus, ptap, low).bbox().center()
    return high * dbu, where


def check(path):
    layout, top = load(path)
    nplus, ptap = areas(layout, top)
    distance, where = worst_distance(nplus, ptap, layout.dbu)
    name = top.name
    if distance is None:
        print(f"{name}: no N+ area outside an NWell, nothing to measure")
        return True
    if math.isinf(distance):
        print(f"{name}: N+ area outside an NWell and no substrate tie: fail")
        return False
    verdict = "pass" if distance <= LIMIT_UM else "fail"
    x, y = where.x * layout.dbu, where.y * layout.dbu
    print(f"{name}: worst {distance:.2f} um from a substrate tie, near ({x:.2f}, {y:.2f}) um, "
          f"limit {LIMIT_UM:g} um: {verdict}")
    return distance <= LIMIT_UM


def main(argv):
    if len(argv) < 2:
        print("usage: latchup.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    passed = True
    for path in argv[1:]:
        try:
            passed = check(path) and passed
        except LatchupError as error:
            print(f"latchup: {error}", file=sys.stderr)
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
