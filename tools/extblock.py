"""Add EXTBlock (111/0) and pSD (14/0) to the rppd cells of a GDS written by Magic.

Magic writes rppd without EXTBlock, and reading the GDS back then finds no
resistor. The kit's PCell draws EXTBlock over the pSD implant, which is the
resistor's poly (heads on GatPoly, body on the resistor marker 128/0) grown
by 0.18 um. Magic also leaves pSD out of an rppd cell that it has already
written for an earlier top cell of the same run, so pSD is drawn again there.
"""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    psd = layout.layer(14, 0)
    block = layout.layer(111, 0)
    grow = round(0.18 / layout.dbu)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in cells:
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        implant = resistor.merged().sized(grow)
        cell.shapes(block).insert(implant)
        cell.shapes(psd).insert(implant - db.Region(cell.shapes(psd)))
    layout.write(path)
    print(f"{path}: EXTBlock and pSD on {len(cells)} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
