"""Wide-line spacing on a GDS: the space beside a wide metal line over a long parallel run."""

import argparse
import sys

import klayout.db as db

from gds_input import RuleError, load

# layer, width above which a line is wide, run above which the space applies, least space (um)
RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]



def wide_parts(metal, width):
    """The parts of a merged metal region that are wider than width (database units)."""
    half = width // 2 + 1
    return metal.sized(-half).sized(half) & metal


def violations(layout, cell, pair, wide_um, run_um, space_um):
    """Edge pairs closer than space_um over a run above run_um, one of whose edges bounds a wide part."""
    index = layout.find_layer(*pair)
    if index is None:
        return []
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    if metal.is_empty():
        return []
    dbu = layout.dbu
    wide = wide_parts(metal, round(wide_um / dbu))
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(round(space_um / dbu), False, db.Metrics.Projection, None, round(run_um / dbu) + 1)
    found = []
    for pair_found in pairs.each():
        first, second = pair_found.first, pair_found.second
        if not (db.Edges([first]) & wide_edges).is_empty() or not (db.Edges([second]) & wide_edges).is_empty():
            found.append(pair_found)
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    options = parser.parse_args(arguments)
    try:
        layout, cell = load(options.gds)
        total = 0
        for name, pair, wide_um, run_um, space_um in RULES:
            found = violations(layout, cell, pair, wide_um, run_um, space_um)
            for edge_pair in found:
                box = edge_pair.bbox()
                print(f"{name}: {edge_pair.distance() * layout.dbu:.3f} um beside a line wider than {wide_um:g} um over a run above {run_um:g} um (least {space_um:g} um), at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um")
            total += len(found)
    except RuleError as error:
        print(f"error: {error}")
        return 2
    print(f"wide_spacing_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
