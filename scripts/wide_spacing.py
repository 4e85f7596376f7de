"""Space beside wide lines in a drawn GDS, by the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

The kit's deck takes each as a shielded separation of a layer from its own wide part. Where both lines
are wide, each one's edge lies in both inputs and shields the gap, so the deck does not report it. Here
every pair of facing edges is measured unshielded. Prints RULE = COUNT, and each place to stderr.
"""

import sys

import klayout.db as db

# name, layer, least space, wider than, parallel run above (um)
RULES = [("M1.e", (8, 0), 0.22, 0.3, 1.0), ("M1.f", (8, 0), 0.6, 10.0, 10.0)]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{number}.e", (layer, 0), 0.24, 0.39, 1.0), (f"M{number}.f", (layer, 0), 0.6, 10.0, 10.0)]
RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0))
INDUCTOR = (27, 0)


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def violations(layout, cell, layer, space, width, run):
    dbu = layout.dbu
    metal = layer_region(layout, cell, layer)
    drawn = metal.count()
    if layer == (134, 0):
        metal -= layer_region(layout, cell, INDUCTOR)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    # both orders of a pair of wide lines mark the same gap
    return drawn, list(pairs.polygons().merged().each())


def measure(path, top):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"{path}: no cell {top}")
    counts, places, measured = {}, {}, 0
    for name, layer, space, width, run in RULES:
        drawn, found = violations(layout, cell, layer, space, width, run)
        measured += drawn
        counts[name] = len(found)
        places[name] = [(box.center().x * layout.dbu, box.center().y * layout.dbu)
                        for box in (marker.bbox() for marker in found)]
    if measured == 0:
        raise ValueError(f"{path}: no metal in {top}")
    return counts, places


def main(argv):
    if len(argv) != 3:
        print("usage: wide_spacing.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        counts, places = measure(argv[1], argv[2])
    except Exception as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
        for x, y in places[name]:
            print(f"{name} at ({x:.3f}, {y:.3f})", file=sys.stderr)
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
