"""Space beside wide lines in a drawn GDS, by the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

The kit's deck takes each as a shielded separation of a layer from its own wide part. Where both lines
are wide, each one's edge lies in both inputs and shields the gap, so the deck does not report it. Here
every pair of facing edges is measured unshielded. Prints RULE = COUNT, and each place to stderr.
"""

import sys

import klayout.db as db

from table import InputError, Parser, report, run
from tank_wiring import Drawing

# name, layer, least space, wider than, parallel run above (um), layer left out
RULES = [("M1.e", (8, 0), 0.22, 0.3, 1.0, None), ("M1.f", (8, 0), 0.6, 10.0, 10.0, None)]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{number}.e", (layer, 0), 0.24, 0.39, 1.0, None),
              (f"M{number}.f", (layer, 0), 0.6, 10.0, 10.0, None)]
RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0, (27, 0)))


def gaps(drawing, layer, space, width, run, outside):
    dbu = drawing.layout.dbu
    metal = drawing.region(layer)
    if outside:
        metal = metal - drawing.region(outside)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    # both orders of a pair of wide lines mark the same gap
    return [marker.bbox().center().to_dtype(dbu) for marker in pairs.polygons().merged().each()]


def main(argv):
    parser = Parser(prog="wide_spacing.py", description="space beside wide lines in a drawn GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    drawing = Drawing(args.gds, args.cell)
    if not any(drawing.region(rule[1]).count() for rule in RULES):
        raise InputError(f"{args.gds}: no metal in {args.cell}")

    found = {rule[0]: gaps(drawing, *rule[1:]) for rule in RULES}
    report({name: len(places) for name, places in found.items()})
    for name, places in found.items():
        for place in places:
            print(f"{name} at ({place.x:.3f}, {place.y:.3f})", file=sys.stderr)
    total = sum(map(len, found.values()))
    if total:
        raise InputError(f"{total} gaps beside wide lines below the kit's space")


if __name__ == "__main__":
    run(main)
