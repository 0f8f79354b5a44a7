import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from embias.study import junctions
from embias.study.junctions import JunctionError

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"

RING_END = "embias_ringend"
FIFO_BITS = 4
FIFO_STAGES = 8


class BodyLoadError(Exception):
    pass


# THE FIFO'S LEAVES

def stage_leaves(bits):
    """Leaves of one dual-rail stage, in the order that a row holds them."""
    if bits < 2:
        raise BodyLoadError(f"a stage of {bits} bits has no completion tree")
    return {
        "embias_c2reset_1": 2 * bits,       # one per rail
        "embias_inv_1": 2 * bits + 1,        # one per rail for completion, one for the acknowledge
        "embias_nand2_1": bits,              # a rail pair's completion
        "embias_c2keeper_1": bits - 1,       # the completion tree
    }


def fifo_counts(bits=FIFO_BITS, stages=FIFO_STAGES):
    if stages < 1:
        raise BodyLoadError(f"a FIFO of {stages} stages has no leaves")
    return {name: count * stages for name, count in stage_leaves(bits).items()}


# WELLS

@dataclass(frozen=True)
class Well:
    kind: str           # pwell (isolated PWell to nBuLay) or substrate (nBuLay and NWell to substrate)
    area_um2: float
    perimeter_um: float

    def diode(self, name, vbn, vbp, substrate="0"):
        if self.kind == "pwell":
            return f"X{name} {vbn} {vbp} dpwdnw aw={self.area_um2 * 1e-12:.6g} pw={self.perimeter_um * 1e-6:.6g}"
        return f"X{name} {vbp} {substrate} ddnwpsub ab={self.area_um2 * 1e-12:.6g} pb={self.perimeter_um * 1e-6:.6g}"


def _leaf(layout, gds_folder, name):
    try:
        _, cell = junctions.read_cell(Path(gds_folder) / f"{name}.gds", name)
    except JunctionError as error:
        raise BodyLoadError(str(error)) from None
    copy = layout.create_cell(name)
    copy.copy_tree(cell)
    return copy


def rows_layout(bits=FIFO_BITS, stages=FIFO_STAGES, gds_folder=GDS):
    """The FIFO's wells as the tiler stacks them: a stage per row between ring-ends, rows in N and FS in turn."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fifo_wells")
    names = [RING_END] + list(stage_leaves(bits))
    cells = {name: _leaf(layout, gds_folder, name) for name in names}
    boundary = layout.layer(*junctions.layers()["prBoundary"])

    def size(cell):
        box = db.Region(cell.begin_shapes_rec(boundary)).bbox()
        if box.empty():
            raise BodyLoadError(f"{cell.name} has no prBoundary")
        return box.width(), box.height()

    height = size(cells[RING_END])[1]
    for row in range(stages):
        y = row * height
        mirror = row % 2 == 1
        x = 0
        order = [(RING_END, False)]
        for name, count in stage_leaves(bits).items():
            order += [(name, False)] * count
        order.append((RING_END, True))
        for name, flipped in order:
            width, leaf_height = size(cells[name])
            if leaf_height != height:
                raise BodyLoadError(f"{name} is {leaf_height} nm tall, not the row's {height} nm")
            if mirror:
                transform = db.Trans(db.Trans.R180, db.Vector(x + width, y + height)) if flipped \
                    else db.Trans(db.Trans.M0, db.Vector(x, y + height))
            else:
                transform = db.Trans(db.Trans.M90, db.Vector(x + width, y)) if flipped else db.Trans(db.Vector(x, y))
            top.insert(db.CellInstArray(cells[name].cell_index(), transform))
            x += width
    return layout, top


def wells(bits=FIFO_BITS, stages=FIFO_STAGES, gds_folder=GDS):
    """Each contiguous isolated PWell and each contiguous nBuLay-and-NWell region of the FIFO's rows."""
    try:
        layout, top = rows_layout(bits, stages, gds_folder)
        buried = junctions.region(layout, top, "nBuLay")
        well = junctions.region(layout, top, "NWell")
    except JunctionError as error:
        raise BodyLoadError(str(error)) from None
    if buried.is_empty():
        raise BodyLoadError("the rows hold no nBuLay")
    unit = layout.dbu
    found = []
    for kind, region in (("pwell", buried - well), ("substrate", buried | well)):
        for polygon in region.merged().each():
            piece = db.Region(polygon)
            found.append(Well(kind, piece.area() * unit ** 2, piece.perimeter() * unit))
    return found


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Leaves and contiguous wells of the FIFO that load VBN and VBP.")
    parser.add_argument("--bits", type=int, default=FIFO_BITS)
    parser.add_argument("--stages", type=int, default=FIFO_STAGES)
    parser.add_argument("--gds", default=str(GDS))
    args = parser.parse_args(argv)
    try:
        counts = fifo_counts(args.bits, args.stages)
        found = wells(args.bits, args.stages, args.gds)
    except BodyLoadError as error:
        print(f"BODY LOAD ERROR {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name:<20} {count:>4}")
    for kind in ("pwell", "substrate"):
        chosen = [w for w in found if w.kind == kind]
        print(f"{kind}: {len(chosen)} wells, {sum(w.area_um2 for w in chosen):.3f} um2, "
              f"{sum(w.perimeter_um for w in chosen):.3f} um of edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
