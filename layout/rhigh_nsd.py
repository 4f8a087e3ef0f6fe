"""Add the nSD layer (7/0) that Magic leaves out of its rhigh cells, over their pSD (14/0)."""

import sys

import klayout.db as db

NSD = (7, 0)
PSD = (14, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    nsd = layout.layer(*NSD)
    psd = layout.layer(*PSD)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    for cell in cells:
        cell.shapes(nsd).clear()
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
    layout.write(path)
    print(f"{path}: nSD on {len(cells)} rhigh cells")


if __name__ == "__main__":
    main(sys.argv[1])
