"""Add the layers that Magic leaves out of IHP poly resistors to a GDS, in place.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). Both cover the
resistor's poly (heads and PolyRes body) grown by 0.18 um, as the kit's own cells draw them. Run with $PYTHON_EXE (klayout).
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    grow = int(round(0.18 / layout.dbu))
    changed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        region += db.Region(cell.begin_shapes_rec(polyres))
        region = region.merged().sized(grow).merged()
        cell.shapes(extblock).insert(region)
        if kind == "rhigh":
            cell.shapes(nsd).insert(region)
        changed += 1
    layout.write(path)
    print(f"{path}: EXTBlock added to {changed} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
