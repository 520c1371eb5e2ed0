#!/usr/bin/env python3
# Latch-up and wide-line spacing rules

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers of the kit's layer table (sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
CONT = (6, 0)
IND = (27, 0)

# Rule values of the kit's rule table (sg13g2_tech_default.json)
TIE_REACH = 20.0
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
SPACING_RULES = [("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6)]
for metal in ("M2", "M3", "M4", "M5"):
    SPACING_RULES += [(f"{metal}.e", metal, 0.39, 1.0, 0.24), (f"{metal}.f", metal, 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", "TM2", 5.0, 50.0, 5.0))

LISTED_PLACES = 5


def fail(message):
    print(f"kit_rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    # Read the GDS and pick the top cell
    if not Path(path).is_file():
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            fail(f"{path} has {len(tops)} top cells ({names}), so give one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path} has no cell named {top_name}")
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def places(layout, found):
    return [f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um"
            for box in (polygon.bbox() for polygon in found.each())]


def check_latchup(layout, top, pmos_only=False):
    um = 1 / layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)

    # Derive the substrate as the kit does
    digisub = region(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 * um))
    substrate = (db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK)
                 - region(layout, top, NWELL) - digisub_gap)

    # Find N+ active and contacted ties on the substrate
    # The kit takes every Activ without pSD as N+, whether nSD is drawn or not.
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & substrate
    ties = (activ & psd & substrate).merged().overlapping(region(layout, top, CONT))
    if pmos_only:
        if not nplus.is_empty():
            fail(f"--pmos-only, but {nplus.count()} N+ active areas lie outside NWell")
        print("LU.b: not applicable, the cell has no N+ active outside NWell (--pmos-only)")
        return None
    if nplus.is_empty():
        fail("no N+ active outside NWell, so LU.b has nothing to measure")
    print(f"measuring LU.b on {nplus.count()} N+ active areas and {ties.count()} contacted substrate ties")

    # Grow each tie by the reach
    # The circle's corners are truncated towards its centre, so the reach errs short by at most 7 nm.
    radius = TIE_REACH * um
    steps = 128
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / steps)),
                                  int(radius * math.sin(2 * math.pi * k / steps)))
                         for k in range(steps)])
    reach = ties.minkowski_sum(circle).merged()
    return (nplus - reach).merged()


def check_spacing(layout, top, metal, width, run, space):
    um = 1 / layout.dbu
    lines = region(layout, top, METALS[metal])
    if lines.is_empty():
        return db.Region()

    # Keep the parts wider than the width
    # A line of exactly the width vanishes in the opening, which matches "wider than".
    candidates = lines - region(layout, top, IND) if metal == "TM2" else lines
    half = round(width / 2 * um)
    wide = candidates.sized(-half).sized(half)

    # Measure the space from every line to the wide parts
    # Shielding is off because a wide part's edges lie on its own line's edges, which would
    # otherwise hide the gap between two wide lines.
    pairs = lines.separation_check(wide, round(space * um), metrics=db.Region.Euclidian,
                                   min_projection=round(run * um) + 1, shielded=False)

    # Merge the markers so a gap between two wide lines counts once
    return pairs.polygons().merged()


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--pmos-only", action="store_true",
                        help="the cell has no N+ active outside NWell, so LU.b does not apply; any such area fails")
    arguments = parser.parse_args()

    layout, top = load(arguments.gds, arguments.top)
    print(f"kit_rules: {arguments.gds}, top cell {top.name}, flattened, dbu {layout.dbu} um")

    # Measure every rule
    latchup = check_latchup(layout, top, arguments.pmos_only)
    results = [] if latchup is None else [("LU.b", "", latchup)]
    for name, metal, width, run, space in SPACING_RULES:
        print(f"measuring {name}, space {space} um beside {metal} wider than {width} um, run above {run} um")
        results.append((name, " wide spacing", check_spacing(layout, top, metal, width, run, space)))

    # Report the counts
    total = 0
    for name, label, found in results:
        count = found.count()
        total += count
        print(f"{name}{label}: {count} violations")
        for place in places(layout, found)[:LISTED_PLACES]:
            print(f"  at {place}")
    if total:
        print(f"kit_rules: FAIL, {total} violations")
        sys.exit(1)
    print("kit_rules: PASS")


if __name__ == "__main__":
    main()
