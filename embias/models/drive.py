import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from embias.models import libertytables
from embias.models.characterise import COMPARISON_LOAD_PF, COMPARISON_TRANSITION_NS
from embias.models.libertytables import LibertyError

ROOT = Path(__file__).resolve().parents[2]
# Output transitions of the cells at one point may differ by at most this share of the least.
SPREAD_LIMIT = 0.05
EDGES = {"rise": "rise_transition", "fall": "fall_transition"}

# The architecture binds the three C2 slices. The resettable cell ends in the keeper slice's output stage and
# keeper, and the plus cell in sg13g2_inv_1's widths, so both are held to the same spread.
DRIVE_CELLS = ("embias_c2keeper_1", "embias_c2sutherland_1", "embias_c2vanberkel_1", "embias_c2reset_1",
               "embias_c2plus_1")
LEFT_OUT = {      # cell: the reason it is not held to the spread
    "embias_inv_1": "a combinational gate with output Y, compared with sg13g2_inv_1 rather than with the C2 slices",
    "embias_nand2_1": "a combinational gate with output Y, compared with sg13g2_nand2_1 rather than with the C2 slices",
}


class DriveError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    edge: str
    transition_ns: float
    load_pf: float
    by_cell: dict       # cell: output transition in ns, the slower of the A and B arcs

    @property
    def fastest(self):
        return min(self.by_cell, key=self.by_cell.get)

    @property
    def slowest(self):
        return max(self.by_cell, key=self.by_cell.get)

    @property
    def share(self):
        least = self.by_cell[self.fastest]
        if least <= 0:
            raise DriveError(f"{self.fastest}: output {self.edge} transition {least} ns is not positive")
        return self.by_cell[self.slowest] / least - 1


def output_transition(library, cell, edge, transition_ns, load_pf):
    """The slowest output transition of one edge over the default arc of every input that has that edge."""
    output = library.cell(cell).pin("Q")
    related = dict.fromkeys(pin for arc in output.timings for pin in arc.related_pins)
    defaults = [output.timing(pin) for pin in related]
    found = [arc.table(EDGES[edge]).at(transition_ns, load_pf) for arc in defaults if EDGES[edge] in arc.tables]
    if not found:
        raise DriveError(f"{cell}: no input moves Q with a {EDGES[edge]} table")
    return max(found)


def spread(library, cells, edge, transition_ns, load_pf):
    if len(cells) < 2:
        raise DriveError("a spread needs two cells or more")
    return Spread(edge, transition_ns, load_pf,
                  {cell: output_transition(library, cell, edge, transition_ns, load_pf) for cell in cells})


def largest_load_spreads(library, cells):
    """Spread of each output edge at the largest load, at every input transition of the tables."""
    table = library.cell(cells[0]).pin("Q").table("A", EDGES["rise"])
    transitions, loads = index_of(table, "transition"), index_of(table, "load")
    return [spread(library, cells, edge, transition, loads[-1]) for edge in EDGES for transition in transitions]


def index_of(table, kind):
    names = libertytables.TRANSITION_VARIABLES if kind == "transition" else libertytables.LOAD_VARIABLES
    for variable, index in zip(table.variables, table.indices):
        if variable in names:
            return list(index)
    raise DriveError(f"{table.where} has no {kind} index")


def max_capacitances(paths, cells):
    """max_capacitance of Q per library and cell."""
    found = {}
    for path in paths:
        library = libertytables.read(path)
        for cell in cells:
            output = library.cell(cell).pin("Q")
            if "max_capacitance" not in output.attributes:
                raise DriveError(f"{path}: {cell} gives Q no max_capacitance")
            (value,) = libertytables.numbers(output.attributes["max_capacitance"], f"{path} {cell} max_capacitance")
            found[(Path(path).name, cell)] = value
    return found


# REPORT

def report(library, paths, cells, limit=SPREAD_LIMIT):
    """Lines to print and whether the largest-load spreads and the max_capacitance agree."""
    lines, holds = [], True
    spreads = largest_load_spreads(library, cells)
    for item in spreads:
        mark = "ok" if item.share <= limit else "over"
        holds &= item.share <= limit
        lines.append(f"largest load {item.load_pf * 1000:g} fF, input {item.transition_ns * 1000:.1f} ps, "
                     f"{item.edge}: {item.share:.1%} ({item.slowest} {item.by_cell[item.slowest] * 1000:.0f} ps "
                     f"over {item.fastest} {item.by_cell[item.fastest] * 1000:.0f} ps) {mark}")
    worst = max(spreads, key=lambda item: item.share)
    lines.append(f"worst at the largest load: {worst.share:.1%} ({worst.edge}, input {worst.transition_ns * 1000:.1f} ps)")
    for edge in EDGES:
        item = spread(library, cells, edge, COMPARISON_TRANSITION_NS, COMPARISON_LOAD_PF)
        lines.append(f"at {COMPARISON_LOAD_PF * 1000:g} fF and {COMPARISON_TRANSITION_NS * 1000:g} ps, {edge}: "
                     f"{item.share:.1%} (" + ", ".join(f"{cell} {value * 1000:.1f} ps"
                                                       for cell, value in item.by_cell.items()) + "), printed only")
    capacitances = max_capacitances(paths, cells)
    if len(set(capacitances.values())) != 1:
        holds = False
        lines.append("max_capacitance of Q differs: " + ", ".join(
            f"{name} {cell} {value:g}" for (name, cell), value in sorted(capacitances.items())))
    else:
        lines.append(f"max_capacitance of Q is {next(iter(capacitances.values())):g} pF in every library and cell")
    return lines, holds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the output drive of the C-element cells in the built Liberty.")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="*", default=list(DRIVE_CELLS))
    args = parser.parse_args(argv)
    paths = sorted(Path(args.lib).glob("embias_*.lib"))
    try:
        if not paths:
            raise DriveError(f"no Liberty file under {args.lib}")
        library = libertytables.read(Path(args.lib) / f"embias_{args.corner}.lib")
        lines, holds = report(library, paths, args.cells)
    except (DriveError, LibertyError, OSError) as error:
        print(f"DRIVE ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"DRIVE {'PASS' if holds else 'FAIL'} output transitions at the largest load within "
          f"{SPREAD_LIMIT:.0%} and one max_capacitance")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
