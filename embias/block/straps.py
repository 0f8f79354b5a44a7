import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from embias.block import report
from embias.block.report import ReportError
from embias.layout import arraycheck, pincheck, template
from embias.layout.arraycheck import CheckError

SUPPLIES = ("VDD", "VSS")
STRAP_LAYER = "Metal4"
STACK_LAYER = "Metal2"
TOP = "embias_block"
# Half the height of a Via1 pad along its Metal2 track.
PAD_HALF = pincheck.VIA // 2 + pincheck.METAL2_END
ROW_ORIENTATIONS = ("N", "FS")
# place_inst takes OpenDB's names of the DEF orientations.
ODB_ORIENTATIONS = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}


class StrapError(Exception):
    pass


@dataclass(frozen=True)
class Strap:
    net: str
    left: int
    right: int
    bottom: int
    top: int


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    orientation: str
    sites: int
    step: int

    @property
    def right(self):
        return self.x + self.sites * self.step


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int = None
    y: int = None
    orientation: str = None

    @property
    def placed(self):
        return self.x is not None


@dataclass
class Floorplan:
    units: int
    rows: list
    components: list
    straps: list
    reach: int          # Metal2 of a rail's via stack, from the rail's centre line


@dataclass(frozen=True)
class Target:
    """A Via1 column of a signal pin, to be put under a strap of one supply net."""

    master: str
    pin: str
    column: int         # from the slice's left edge, unmirrored
    net: str
    gap: int            # Metal2 space from the pin's best landing in the column to that net's via stack

    @property
    def hazard(self):
        return self.gap < pincheck.METAL2_SPACE


@dataclass
class Cell:
    name: str
    width: int
    height: int
    targets: list = field(default_factory=list)


# DEF

def point(text, last):
    return last if text == "*" else int(text)


def read_straps(entries):
    straps, stacks = [], []
    for entry in entries:
        net = entry.split()[1]
        wires = re.findall(r"(?:ROUTED|NEW) (\w+) (\d+)(?: \+ SHAPE \w+)? \( (\S+) (\S+) \) \( (\S+) (\S+) \)", entry)
        for layer, width, x1, y1, x2, y2 in wires:
            x1, y1 = int(x1), int(y1)
            x2, y2 = point(x2, x1), point(y2, y1)
            if x1 != x2 or net not in SUPPLIES:
                continue
            half = int(width) // 2
            if layer == STRAP_LAYER:
                straps.append(Strap(net, x1 - half, x1 + half, min(y1, y2), max(y1, y2)))
            elif layer == STACK_LAYER:
                stacks.append((min(y1, y2), max(y1, y2)))
    return straps, stacks


def read_floorplan(path):
    try:
        text, units = report.def_text(path)
        rows = [Row(*row) for row in report.def_rows(text, path)]
    except ReportError as error:
        raise StrapError(str(error)) from None
    # The LEF geometry is read in nm.
    if units != 1000:
        raise StrapError(f"{path} counts {units} units to the micron, not 1000")
    if odd := sorted({row.orientation for row in rows} - set(ROW_ORIENTATIONS)):
        raise StrapError(f"{path} has rows in {', '.join(odd)}")
    try:
        component_entries = report.section(text, "COMPONENTS")
        net_entries = report.section(text, "SPECIALNETS")
    except ReportError as error:
        raise StrapError(f"{path}: {error}") from None
    components = []
    for entry in component_entries:
        found = re.match(r"- (\S+) (\S+)\b(.*)", entry, re.S)
        if not found:
            raise StrapError(f"{path}: cannot read the component '{entry[:60]}'")
        placed = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\S+)", found[3])
        if placed:
            components.append(Component(found[1], found[2], int(placed[1]), int(placed[2]), placed[3]))
        else:
            components.append(Component(found[1], found[2]))
    straps, stacks = read_straps(net_entries)
    for net in SUPPLIES:
        if not any(strap.net == net for strap in straps):
            raise StrapError(f"{path} has no {STRAP_LAYER} strap of {net}")
    if not stacks:
        raise StrapError(f"{path} has no {STACK_LAYER} of a via stack on VDD or VSS")
    # Each stack sits on the rail at the nearest row edge.
    edges = sorted({row.y for row in rows} | {max(row.y for row in rows) + template.build().height})
    reach = 0
    for bottom, top in stacks:
        edge = min(edges, key=lambda edge: abs(bottom + top - 2 * edge))
        reach = max(reach, top - edge, edge - bottom)
    return Floorplan(units, rows, components, straps, reach)


# LEF

def read_cells(lefs, reach):
    """Row cells (class CORE with a signal pin) with every Via1 column of their pins under either supply."""
    slice_ = template.build()
    cells = {}
    for path in lefs:
        try:
            kinds = report.read_macros([path])
            macros = pincheck.read_lef(path)
        except (ReportError, pincheck.LefError) as error:
            raise StrapError(str(error)) from None
        for macro in macros:
            if kinds[macro.name].kind != "CORE":
                continue
            found = pincheck.landings(macro, slice_, straps=False)
            if not found:
                continue
            rails = {}
            for net in SUPPLIES:
                boxes = macro.pins.get(net, {}).get("Metal1", [])
                if not boxes:
                    raise StrapError(f"{path}: {macro.name} has no Metal1 rail on {net}")
                rails[net] = boxes[0].center().y
            cell = Cell(macro.name, macro.width, macro.height)
            for pin, points in sorted(found.items()):
                if not points:
                    raise StrapError(f"{path}: {macro.name}/{pin} offers no Via1 point")
                for column in sorted({x for x, _ in points}):
                    heights = [y for x, y in points if x == column]
                    for net in SUPPLIES:
                        gap = max(abs(y - rails[net]) - PAD_HALF - reach for y in heights)
                        cell.targets.append(Target(macro.name, pin, column, net, gap))
            cells[macro.name] = cell
    if not cells:
        raise StrapError("the LEF files hold no row cell with a signal pin")
    return cells


# COVERAGE

def columns_under(cell, x, orientation, straps):
    """(column, net) pairs of a slice at x that lie under a strap."""
    mirrored = orientation in ("FN", "S")
    pairs = set()
    for target in cell.targets:
        column = x + (cell.width - target.column if mirrored else target.column)
        for strap in straps:
            if strap.net == target.net and strap.left <= column <= strap.right:
                pairs.add((target.column, target.net))
    return pairs


def nets_over(cell, x, y, straps):
    """Supply nets with a strap wholly over the slice."""
    return {strap.net for strap in straps
            if x <= strap.left and strap.right <= x + cell.width and strap.bottom <= y and y + cell.height <= strap.top}


def coverage(cells, placements, straps):
    """Nets over each row cell and (column, net) pairs under a strap, from placed slices."""
    nets = {name: set() for name in cells}
    pairs = {name: set() for name in cells}
    for master, x, y, orientation in placements:
        if master in cells:
            nets[master] |= nets_over(cells[master], x, y, straps)
            pairs[master] |= columns_under(cells[master], x, orientation, straps)
    return nets, pairs


def shortfalls(cells, nets, pairs, instances):
    faults = []
    for name, cell in sorted(cells.items()):
        if not instances.get(name):
            faults.append(f"{name} has no instance in the block")
            continue
        if missing := [net for net in SUPPLIES if net not in nets[name]]:
            faults.append(f"no {name} under a {' or '.join(missing)} strap")
        for target in cell.targets:
            if target.hazard and (target.column, target.net) not in pairs[name]:
                faults.append(f"{name}/{target.pin} at x {target.column / 1000:.2f} um, "
                              f"{target.gap / 1000:.3f} um from the {target.net} stack, is under no {target.net} strap")
    return faults


# PICKER

def candidates(cell, plan):
    """Sites in every row where a slice has a supply strap wholly over it, with what each covers."""
    found = {}
    for index, row in enumerate(plan.rows):
        for strap in plan.straps:
            for x in range(strap.right - cell.width, strap.left + 1):
                if (x - row.x) % row.step or x < row.x or x + cell.width > row.right or (index, x) in found:
                    continue
                found[(index, x)] = (index, row, x, nets_over(cell, x, row.y, plan.straps),
                                     columns_under(cell, x, row.orientation, plan.straps))
    return [found[key] for key in sorted(found)]


def pick(plan, cells, widths):
    """Fixed placements that put every row cell under a VDD and a VSS strap and as many Via1 columns under
    a strap of the same net as the block's instances and the rows allow, the columns nearest to a stack first."""
    instances = {name: sorted(component.name for component in plan.components
                              if component.master == name and not component.placed) for name in cells}
    for name in cells:
        if not instances[name] and any(component.master == name for component in plan.components):
            raise StrapError(f"every instance of {name} is placed before the picker runs")
    occupied = {row.y: [] for row in plan.rows}
    for component in plan.components:
        if component.placed and component.y in occupied:
            occupied[component.y].append((component.x, component.x + widths[component.master]))
    options = {name: candidates(cell, plan) for name, cell in cells.items()}
    # Two pins can share a column, and the one nearer the stack decides.
    critical = {}
    for name, cell in cells.items():
        for target in sorted(cell.targets, key=lambda target: target.gap):
            critical.setdefault((name, target.column, target.net), target)
    picked = []
    nets = {name: set() for name in cells}
    pairs = {name: set() for name in cells}
    load = {row.name: 0 for row in plan.rows}
    while True:
        best = None
        for name, cell in sorted(cells.items()):
            if len(instances[name]) <= sum(1 for entry in picked if entry[1] == name):
                continue
            for index, row, x, over, under in options[name]:
                new_nets = over - nets[name]
                new_pairs = [critical[(name, *pair)] for pair in sorted(under - pairs[name])]
                if not new_nets and not new_pairs:
                    continue
                if any(left < x + cell.width and x < right for left, right in occupied[row.y]):
                    continue
                key = (-len(new_nets), min((target.gap for target in new_pairs), default=sys.maxsize),
                       -len(new_pairs), load[row.name], name, index, x)
                if best is None or key < best[0]:
                    best = (key, name, row, x, new_nets, under)
        if best is None:
            break
        _, name, row, x, new_nets, under = best
        instance = instances[name][sum(1 for entry in picked if entry[1] == name)]
        picked.append((instance, name, x, row.y, row.orientation))
        occupied[row.y].append((x, x + cells[name].width))
        nets[name] |= new_nets
        pairs[name] |= under
        load[row.name] += 1
    faults = shortfalls(cells, nets, pairs, instances)
    if faults:
        raise StrapError("; ".join(faults))
    return picked, pairs


def tcl(picked, units):
    lines = []
    for instance, _, x, y, orientation in picked:
        lines.append(f"place_inst -name {instance} -location {{{x / units:.3f} {y / units:.3f}}} "
                     f"-orientation {ODB_ORIENTATIONS[orientation]} -status FIRM")
    return "\n".join(lines) + "\n"


def widths_of(plan, lefs):
    widths = {}
    try:
        for name, macro in report.read_macros(lefs).items():
            widths[name] = round(macro.width * plan.units)
    except ReportError as error:
        raise StrapError(str(error)) from None
    if unknown := sorted({component.master for component in plan.components} - set(widths)):
        raise StrapError(f"cells with no LEF view: {', '.join(unknown)}")
    return widths


def table(cells, pairs):
    lines = []
    for name, cell in sorted(cells.items()):
        for target in cell.targets:
            mark = "under" if (target.column, target.net) in pairs[name] else "not under"
            lines.append(f"  {name}/{target.pin} x {target.column / 1000:.2f} um, {target.gap / 1000:.3f} um "
                         f"from the stack: {mark} a {target.net} strap{' (at risk)' if target.hazard else ''}")
    return lines


# CHECK

def check(def_path, lefs):
    plan = read_floorplan(def_path)
    cells = read_cells(lefs, plan.reach)
    widths_of(plan, lefs)
    if unplaced := [component.name for component in plan.components if not component.placed]:
        raise StrapError(f"{def_path} leaves {len(unplaced)} cells unplaced, {unplaced[0]} first")
    placements = [(component.master, component.x, component.y, component.orientation)
                  for component in plan.components]
    nets, pairs = coverage(cells, placements, plan.straps)
    instances = {name: [component.name for component in plan.components if component.master == name]
                 for name in cells}
    return cells, pairs, shortfalls(cells, nets, pairs, instances)


# KIT DRC

def drc(gds, out, cores):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise CheckError(f"no GDS {gds}")
    path, code = arraycheck.run_deck(Path(gds).resolve(), (out / "drc").resolve(), cores, top=TOP)
    return arraycheck.read_report(path, top=TOP), code


def main(argv=None):
    parser = argparse.ArgumentParser(description="Row cells of the block under the VDD and VSS straps.")
    commands = parser.add_subparsers(dest="command", required=True)
    picker = commands.add_parser("pick", help="fixed placements from the floorplan's DEF")
    picker.add_argument("--def", dest="def_path", required=True)
    picker.add_argument("--lef", nargs="+", required=True)
    picker.add_argument("--out", required=True, help="Tcl file of place_inst commands")
    checker = commands.add_parser("check", help="row cells under the straps in the routed DEF")
    checker.add_argument("--def", dest="def_path", required=True)
    checker.add_argument("--lef", nargs="+", required=True)
    kit = commands.add_parser("drc", help="the kit's DRC of the merged GDS")
    kit.add_argument("--gds", required=True)
    kit.add_argument("--out", required=True)
    kit.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    if args.command == "drc":
        try:
            counts, code = drc(args.gds, args.out, args.cores)
        except CheckError as error:
            print(f"STRAPS DRC ERROR {error}")
            return 2
        return arraycheck.verdict("STRAPS DRC", counts, code, args.gds, args.gds)

    try:
        if args.command == "pick":
            plan = read_floorplan(args.def_path)
            cells = read_cells(args.lef, plan.reach)
            picked, pairs = pick(plan, cells, widths_of(plan, args.lef))
            Path(args.out).write_text(tcl(picked, plan.units))
            for instance, master, x, y, orientation in picked:
                print(f"  {instance} ({master}) fixed at {x / plan.units:.2f} {y / plan.units:.2f} {orientation}")
            print("\n".join(table(cells, pairs)))
            return 0
        cells, pairs, faults = check(args.def_path, args.lef)
    except StrapError as error:
        print(f"STRAPS ERROR {error}")
        return 2
    print("\n".join(table(cells, pairs)))
    for fault in faults:
        print(f"FAULT {fault}")
    print(f"STRAPS {'FAIL' if faults else 'PASS'} {len(cells)} row cells")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
