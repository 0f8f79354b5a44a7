import klayout.db as db

from embias.layout.c2 import c2keeper, c2sutherland, c2vanberkel
from embias.layout.c2variants import c2plus, c2reset
from embias.layout.fill import fill
from embias.layout.gates import inv, nand2
from embias.layout.ringend import ringend

LEAVES = {
    "embias_ringend": ringend,
    "embias_c2sutherland_1": c2sutherland,
    "embias_c2vanberkel_1": c2vanberkel,
    "embias_c2keeper_1": c2keeper,
    "embias_c2reset_1": c2reset,
    "embias_c2plus_1": c2plus,
    "embias_inv_1": inv,
    "embias_nand2_1": nand2,
    "embias_fill_1": fill,
}


def write(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    builder = LEAVES[name](layout)
    layout.write(str(path))
    return builder
