import klayout.db as db

from embias.layout import leaves, template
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


def two_rows(layout, top, leaf, endcap, x0, y0, height):
    """Ring-end, leaf, mirrored leaf, mirrored ring-end; an FS row above shares VDD."""
    w_leaf = leaf.bbox().width()
    w_end = endcap.bbox().width()
    for flipped, y in ((False, y0), (True, y0 + 2 * height)):
        x = x0
        place(top, endcap, x, y, False, flipped)
        x += w_end
        place(top, leaf, x, y, False, flipped)
        x += w_leaf
        place(top, leaf, x + w_leaf, y, True, flipped)
        x += w_leaf
        place(top, endcap, x + w_end, y, True, flipped)


def write(path, names=None):
    layout = db.Layout()
    layout.dbu = 0.001
    slice_ = template.build()
    top = layout.create_cell("embias_arrays")
    endcap = ringend(layout, slice_)
    names = names or [name for name in leaves.LEAVES if name != "embias_ringend"]
    for i, name in enumerate(names):
        builder = leaves.LEAVES[name](layout, slice_)
        cell = builder.cell
        two_rows(layout, top, cell, endcap.cell, 0, i * SPACING, slice_.height)
    layout.write(str(path))
    return names
