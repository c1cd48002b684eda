"""Add EXTBlock (111/0) to the rppd cells of a GDS written by Magic.

Magic writes rppd without EXTBlock, and reading the GDS back then finds no
resistor. The kit's PCell draws EXTBlock over the same area as the pSD
implant, so the pSD shapes of each rppd cell are copied.
"""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    block = layout.layer(111, 0)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in cells:
        cell.shapes(block).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)
    print(f"{path}: EXTBlock added to {len(cells)} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
