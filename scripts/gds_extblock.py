"""Add the EXTBlock layer that Magic leaves out over every rppd body of a GDS."""
import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
MARGIN = 180  # nm past the poly, as the kit's own rppd draws it


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly, polyres, extblock = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cell.shapes(extblock).insert((heads + body).merged().sized(MARGIN).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
