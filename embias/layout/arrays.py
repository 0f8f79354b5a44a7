import klayout.db as db

from embias.layout import leaves, lef, template
from embias.layout.fill import fill
from embias.layout.ringend import ringend

SPACING = 60000


def place(top, cell, x, y, mirror_x=False, mirror_y=False):
    if mirror_x and mirror_y:
        trans = db.Trans(db.Trans.R180, x, y)
    elif mirror_x:
        trans = db.Trans(db.Trans.M90, x, y)
    elif mirror_y:
        trans = db.Trans(db.Trans.M0, x, y)
    else:
        trans = db.Trans(db.Trans.R0, x, y)
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def two_rows(top, entries, x0, y0, height):
    """The entries (cell, mirrored) left to right, and again in an FS row above that shares VDD."""
    for flipped, y in ((False, y0), (True, y0 + 2 * height)):
        x = x0
        for cell, mirrored in entries:
            width = cell.bbox().width()
            place(top, cell, x + width if mirrored else x, y, mirrored, flipped)
            x += width


def write(path, names=None):
    layout = db.Layout()
    layout.dbu = 0.001
    slice_ = template.build()
    top = layout.create_cell("embias_arrays")
    end = ringend(layout, slice_).cell
    pad = fill(layout, slice_).cell
    # Ring-ends and fill have no devices and never stand in a row alone.
    names = names or [name for name in leaves.LEAVES if name not in lef.CLASSES]
    for i, name in enumerate(names):
        leaf = leaves.LEAVES[name](layout, slice_).cell
        y = i * SPACING
        two_rows(top, [(end, False), (leaf, False), (leaf, True), (end, True)], 0, y, slice_.height)
        # Fill beside each ring-end and in gaps of one and three sites between slices.
        padded = [(end, False), (pad, False), (leaf, False), (pad, False), (pad, True), (pad, False),
                  (leaf, True), (pad, False), (leaf, False), (pad, True), (end, True)]
        two_rows(top, padded, SPACING, y, slice_.height)
    layout.write(str(path))
    return names
