import argparse
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from embias.layout import rules

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
LEAF_NAMES = ("embias_ringend", "embias_c2sutherland_1", "embias_c2vanberkel_1", "embias_c2keeper_1",
              "embias_c2reset_1", "embias_c2plus_1", "embias_inv_1", "embias_nand2_1", "embias_fill_1")

# Drawn side of a leaf that closes its row. Every other leaf abuts on both sides. The ring-end is
# mirrored at the right end of a row, so its drawn left side is always the outer one.
OUTER_SIDES = {"embias_ringend": "left"}
SIDE_CHOICES = ("left", "right", "both", "neither")


class JunctionError(Exception):
    pass


@dataclass(frozen=True)
class Junctions:
    cell: str
    pwell_area_um2: float        # isolated PWell to nBuLay
    pwell_perimeter_um: float
    substrate_area_um2: float    # nBuLay and NWell to substrate
    substrate_perimeter_um: float

    def spice_parameters(self):
        """Instance parameters of the kit's dpwdnw (aw, pw) and ddnwpsub (ab, pb) diodes, in m^2 and m."""
        return {
            "aw": self.pwell_area_um2 * 1e-12,
            "pw": self.pwell_perimeter_um * 1e-6,
            "ab": self.substrate_area_um2 * 1e-12,
            "pb": self.substrate_perimeter_um * 1e-6,
        }


# LAYERS

@lru_cache(maxsize=1)
def layers():
    try:
        table = rules.load()
    except rules.RuleError as error:
        raise JunctionError(f"cannot read the layer numbers: {error}") from None
    return {name: table.layer(name) for name in ("nBuLay", "NWell", "prBoundary")}


# ABUTMENT

def abutting_sides(cell_name, outer_side=None):
    side = OUTER_SIDES.get(cell_name, "neither") if outer_side is None else outer_side
    if side not in SIDE_CHOICES:
        raise JunctionError(f"{cell_name}: outer side {side!r} is not one of {', '.join(SIDE_CHOICES)}")
    return tuple(s for s in ("left", "right") if side not in (s, "both"))


def side_edges(boundary, sides):
    lines = {
        "left": db.Edge(boundary.left, boundary.bottom, boundary.left, boundary.top),
        "right": db.Edge(boundary.right, boundary.bottom, boundary.right, boundary.top),
    }
    edges = db.Edges()
    for side in sides:
        edges.insert(lines[side])
    return edges


# MEASUREMENT

def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise JunctionError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"cannot read {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise JunctionError(f"{path} has {len(tops)} top cells ({names}), so the leaf must be named")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise JunctionError(f"{path} holds no cell {cell_name}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*layers()[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def measure(gds_path, cell_name=None, outer_side=None):
    layout, cell = read_cell(gds_path, cell_name)
    where = f"{gds_path}: {cell.name}"

    boundary_region = region(layout, cell, "prBoundary")
    if boundary_region.is_empty():
        raise JunctionError(f"{where} has no prBoundary")
    if boundary_region.count() != 1 or not boundary_region[0].is_box():
        raise JunctionError(f"{where}: prBoundary is not a single rectangle")
    boundary = boundary_region.bbox()

    buried = region(layout, cell, "nBuLay")
    if buried.is_empty():
        raise JunctionError(f"{where} has no nBuLay, so it is not an isolated leaf")
    well = region(layout, cell, "NWell")
    pwell = buried - well
    substrate = buried | well

    # Shapes past an abutting side would overlap the neighbour, and the leaf's share is then unknown.
    sides = abutting_sides(cell.name, outer_side)
    reach = substrate.bbox()
    for side, past in (("left", reach.left < boundary.left), ("right", reach.right > boundary.right)):
        if side in sides and past:
            raise JunctionError(f"{where}: nBuLay or NWell reaches past the {side} side of prBoundary")

    shared = side_edges(boundary, sides)
    unit = layout.dbu
    return Junctions(
        cell=cell.name,
        pwell_area_um2=pwell.area() * unit ** 2,
        pwell_perimeter_um=(pwell.edges() - shared).length() * unit,
        substrate_area_um2=substrate.area() * unit ** 2,
        substrate_perimeter_um=(substrate.edges() - shared).length() * unit,
    )


def measure_leaves(names, gds_folder=GDS):
    return {name: measure(Path(gds_folder) / f"{name}.gds", name) for name in names}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Isolation-junction areas and perimeters of the leaves.")
    parser.add_argument("cells", nargs="*", default=list(LEAF_NAMES))
    parser.add_argument("--gds", default=str(GDS), help="folder holding CELL.gds")
    args = parser.parse_args(argv)
    try:
        found = measure_leaves(args.cells, args.gds)
    except JunctionError as error:
        print(f"JUNCTION ERROR {error}", file=sys.stderr)
        return 2
    width = max(len(name) for name in found)
    print(f"{'cell':<{width}}  {'pwell um2':>10}  {'pwell um':>9}  {'substrate um2':>13}  {'substrate um':>12}")
    for name, junctions in found.items():
        print(f"{name:<{width}}  {junctions.pwell_area_um2:>10.4f}  {junctions.pwell_perimeter_um:>9.3f}"
              f"  {junctions.substrate_area_um2:>13.4f}  {junctions.substrate_perimeter_um:>12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
