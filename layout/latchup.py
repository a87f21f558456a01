#!/usr/bin/env python3
"""LU.b for each part of a drawn cell's N+ active area (make latchup).

    latchup.py GDS [GDS ...]

The kit's rule (SG13G2 layout rules, 7.2 Latch-up), LU.b: every part of N+ active outside the n-wells
lies within 20 um of a substrate tie.

The kit's KLayout deck, which signoff's DRC runs, tests LU.b for each N+ active polygon as a whole (a
polygon passes when any part of it is in reach of a tie) and grows the ties as octagons, which reach
21.6 um off the axes. Here each part is measured: a tie reaches what lies within 20 um of it in a
straight line, drawn as the tie grown by a 64-sided polygon inscribed in a circle of 20 um, so no part
that this check passes is farther than 20 um from a tie. (LU.a, for P+ active in an n-well, is left to
the kit's full deck, which signoff also runs and which measures each part.)

Layers as the kit's deck derives them: Activ 1/0, nSD:block 7/21, pSD 14/0, NWell 31/0, PWell:block
46/21. N+ active is Activ not under pSD or nSD:block; a substrate tie is P+ active outside the n-wells
and the PWell blocks.

Prints one line a file and one line a part out of reach, with how far its farthest point lies from the
nearest tie (high by at most 0.05 um plus 0.12%), or that no tie is within 200 um. Exits 1 if any part
is out of reach, or if a file is missing, can't be read, has no single top cell or no active area.
"""
import math
import sys

import klayout.db as db

REACH = 20.0           # um, LU.a and LU.b
FAR = 200.0            # um, the farthest distance reported
SIDES = 64
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


class Unreadable(Exception):
    pass


def disc(radius, dbu):
    # a polygon inscribed in the circle: no vertex beyond the radius
    r = radius / dbu
    points = [db.Point(int(math.floor(r * math.cos(2 * math.pi * k / SIDES))),
                       int(math.floor(r * math.sin(2 * math.pi * k / SIDES)))) for k in range(SIDES)]
    return db.Polygon(points)


def grown(ties, radius, dbu):
    return ties.minkowski_sum(disc(radius, dbu)).merged() if not ties.is_empty() else db.Region()


def farthest(part, ties, dbu):
    # the smallest radius (to 0.05 um) at which the grown ties cover the part, or None beyond FAR
    def covers(radius):
        return (part - grown(ties, radius, dbu)).is_empty()
    if ties.is_empty() or not covers(FAR):
        return None
    low, high = REACH, FAR
    while high - low > 0.05:
        mid = (low + high) / 2
        low, high = (low, mid) if covers(mid) else (mid, high)
    return high


def layers(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise Unreadable("can't read it (%s)" % str(err).split(" in Layout.read")[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable("%d top cells, not one" % len(tops))
    top = tops[0]
    index = {(i.layer, i.datatype): k for k, i in ((k, layout.get_info(k)) for k in layout.layer_indexes())}

    def region(spec):
        if spec not in index:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index[spec])).merged()
    regions = {spec: region(spec) for spec in (ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK)}
    return layout.dbu, top.name, db.Region(top.bbox()), regions


def misses(path):
    """The top cell's name and [("LU.b", part's box in um, its farthest distance or None)]."""
    dbu, name, extent, r = layers(path)
    if r[ACTIV].is_empty():
        raise Unreadable("no Activ (1/0) shapes")
    pwell = extent - r[PWELL_BLOCK] - r[NWELL]
    nactiv = r[ACTIV] - (r[PSD] + r[NSD_BLOCK])
    ptap = r[ACTIV] & r[PSD] & pwell
    out = (nactiv & pwell) - grown(ptap, REACH, dbu)
    return name, [("LU.b", part.bbox().to_dtype(dbu), farthest(db.Region(part), ptap, dbu)) for part in out.each()]


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2].strip())
        return 2
    status = 0
    for path in argv:
        try:
            name, found = misses(path)
        except Unreadable as err:
            print("latchup: %s: %s" % (path, err))
            status = 1
            continue
        print("latchup: %s (%s): LU.b %d parts of N+ active farther than %g um from a substrate tie"
              % (path, name, len(found), REACH))
        for rule, box, far in sorted(found, key=lambda f: -(f[2] if f[2] is not None else math.inf)):
            where = "no tie within %g um" % FAR if far is None else "its farthest point %.2f um from a tie" % far
            print("  %s part (%.2f, %.2f; %.2f, %.2f) um: %s" % (rule, box.left, box.bottom, box.right, box.top, where))
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
