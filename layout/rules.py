import math
import os
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
TIE_REACH = 20.0
CIRCLE_POINTS = 360

# Layer, name, and for each spacing rule: width exceeded, run exceeded, least space
WIDE_RULES = [
    ((8, 0), "Metal1", [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ((10, 0), "Metal2", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((30, 0), "Metal3", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((50, 0), "Metal4", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((67, 0), "Metal5", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((134, 0), "TopMetal2", [(5.0, 50.0, 5.0)]),
]


class Unreadable(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise Unreadable("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable("%s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if not tops:
        raise Unreadable("%s: no cell" % path)
    return layout, tops


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def place(layout, box):
    return "(%.3f, %.3f)-(%.3f, %.3f)" % (
        um(layout, box.left), um(layout, box.bottom), um(layout, box.right), um(layout, box.top))


# LATCH-UP
# The N+ area in the substrate (Activ outside pSD, nSD:block, NWell and PWell:block) must lie
# within the reach of a P+ tie in the same substrate. The reach is grown by a disc inscribed
# in the true circle, so a point is never passed that is farther than the limit.

def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def reached(ties, radius):
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon.minkowski_sum(disc(radius), False))
    return grown.merged()


def latchup(layout, cell):
    activ = flat(layout, cell, ACTIV)
    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    psd = flat(layout, cell, PSD)
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if nplus.is_empty():
        print("LU.b %s: no N+ area in the substrate" % cell.name)
        return []
    if ties.is_empty():
        print("LU.b %s: %d N+ areas and no substrate tie" % (cell.name, nplus.count()))
        return [place(layout, polygon.bbox()) for polygon in nplus.each()]

    limit = round(TIE_REACH / layout.dbu)
    far = nplus - reached(ties, limit)
    violations = [place(layout, polygon.bbox()) for polygon in far.each()]

    # Farthest N+ from a tie, to 10 nm, for the record
    low, high = 0, limit
    if violations:
        high = round(math.hypot(cell.bbox().width(), cell.bbox().height()))
    while high - low > round(0.01 / layout.dbu):
        middle = (low + high) // 2
        if (nplus - reached(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    print("LU.b %s: %d N+ areas, %d ties, farthest N+ %.2f um from a tie (limit %.1f)" % (
        cell.name, nplus.count(), ties.count(), um(layout, high), TIE_REACH))
    return violations


# WIDE-METAL SPACING
# The wide part of a line is what survives shrinking and regrowing by half the width, so a
# line exactly at the width is not wide. Spaces are measured square to the facing edges, and
# only where the edges run side by side for more than the run.

def spacing(layout, cell):
    violations = []
    for spec, name, rules in WIDE_RULES:
        metal = flat(layout, cell, spec)
        if metal.is_empty():
            continue
        for width, run, space in rules:
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                print("%s %s: no line wider than %g um" % (name, cell.name, width))
                continue
            reach = round((space + 1.0) / layout.dbu)
            pairs = metal.separation_check(
                wide, reach, False, db.Metrics.Projection, None, round(run / layout.dbu) + 1, None)
            distances = [pair.distance() for pair in pairs.each()]
            closest = ("closest %.3f um" % um(layout, min(distances))) if distances else "none near"
            print("%s %s: lines wider than %g um, run over %g um, space %g um: %s" % (
                name, cell.name, width, run, space, closest))
            limit = round(space / layout.dbu)
            for pair in pairs.each():
                if pair.distance() < limit:
                    violations.append("%s space %.3f um at %s" % (
                        name, um(layout, pair.distance()), place(layout, pair.bbox())))
    return violations


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds ...")
        return 2
    failed = False
    for path in paths:
        try:
            layout, tops = load(path)
        except Unreadable as error:
            print("ERROR %s" % error)
            return 2
        for cell in tops:
            for violation in latchup(layout, cell):
                print("VIOLATION LU.b %s: N+ beyond %g um of a tie at %s" % (cell.name, TIE_REACH, violation))
                failed = True
            for violation in spacing(layout, cell):
                print("VIOLATION %s: %s" % (cell.name, violation))
                failed = True
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
