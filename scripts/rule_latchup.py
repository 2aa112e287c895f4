"""LU.b on a GDS: every part of an N+ active area outside an n-well lies within 20 um of a substrate tie."""

import argparse
import math
import sys

import klayout.db as db

from gds_input import RuleError, load

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
REACH_UM = 20.0
# the circle is inscribed in the reach, so a point near its limit is judged strictly
CIRCLE_POINTS = 64



def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)), round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def violations(layout, cell, reach_um=REACH_UM):
    """The N+ parts outside every n-well that lie farther than reach_um from every substrate tie."""
    active = region(layout, cell, ACTIV)
    pplus = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    nplus = (active - pplus) - well
    ties = (active & pplus) - well
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    reach = ties.minkowski_sum(circle(reach_um / layout.dbu)).merged()
    return (nplus - reach).merged()


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    options = parser.parse_args(arguments)
    try:
        layout, cell = load(options.gds)
        found = violations(layout, cell)
    except RuleError as error:
        print(f"error: {error}")
        return 2
    for polygon in found.each():
        box = polygon.bbox()
        print(f"LU.b: N+ from ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um lies over {REACH_UM:g} um from a substrate tie")
    print(f"lu_b_violations = {found.count()}")
    return 1 if found.count() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
