"""Picture of the drawn quantiser: the ladder under the array and a comparator column over each channel."""

import sys
from pathlib import Path

import klayout.db as db

from layout_png import main as render

PITCH = 11.0                # array unit pitch, um
FIRST_UNIT = 4              # unit of channel 1, after four dummy units
CHANNELS = 31
COLUMN = ("preamp2", "latch", "lshift")


def load(layout, folder, name):
    """Copy the top cell of NAME.gds into layout and return it."""
    source = db.Layout()
    source.read(str(Path(folder) / f"{name}.gds"))
    top = source.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell


def assemble(folder, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("quantiser")
    array = load(layout, folder, "array")
    ladder = load(layout, folder, "ladder")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))

    # The ladder's taps meet the array's tap pins at the array's bottom edge.
    array_box, ladder_box = array.dbbox(), ladder.dbbox()
    top.insert(db.DCellInstArray(ladder.cell_index(), db.DTrans(0, array_box.bottom - ladder_box.top)))

    # Each column is drawn with its inputs on top, so it is mirrored to face the array's outputs.
    cells = [load(layout, folder, name) for name in COLUMN]
    y = array_box.top
    for cell in cells:
        box = cell.dbbox()
        for channel in range(1, CHANNELS + 1):
            x = (FIRST_UNIT + channel - 1) * PITCH
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, x, y + box.top)))
        y += box.height()
    layout.write(str(out))


if __name__ == "__main__":
    folder, png = sys.argv[1:3]
    gds = Path(folder) / "quantiser.gds"
    assemble(folder, gds)
    render(str(gds), png)
