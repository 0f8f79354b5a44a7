import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

# OpenROAD's own figures and ours must agree this closely, which still catches a unit or a factor of 2.
AGREEMENT = 0.02
# Classes of cells that hold no device.
PADDING_CLASSES = ("ENDCAP", "CORE SPACER")


class ReportError(Exception):
    pass


@dataclass
class Macro:
    name: str
    kind: str
    width: float
    height: float

    @property
    def gated(self):
        return not self.kind.startswith(PADDING_CLASSES)


@dataclass
class Block:
    units: int
    die: tuple
    rows: list = field(default_factory=list)          # (name, x, y, orientation, sites, step)
    components: list = field(default_factory=list)    # (name, master, x, y, orientation)
    nets: dict = field(default_factory=dict)          # name: (connections, routed length in um, vias)


# LEF

def read_macros(paths):
    macros = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ReportError(f"no LEF file {path}")
        text = path.read_text()
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.M | re.S):
            kind = re.search(r"^\s*CLASS ([^;]+?) ;", body, re.M)
            size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
            if not kind or not size:
                raise ReportError(f"{path}: macro {name} has no CLASS or SIZE")
            macros[name] = Macro(name, kind[1], float(size[1]), float(size[2]))
    if not macros:
        raise ReportError("the LEF files hold no macro")
    return macros


# DEF

def section(text, name):
    found = re.search(rf"^{name} (\d+) ;\n(.*?)^END {name}$", text, re.M | re.S)
    if not found:
        raise ReportError(f"the DEF has no {name} section")
    entries = [entry.strip() for entry in found[2].split(";") if entry.strip()]
    if len(entries) != int(found[1]):
        raise ReportError(f"the DEF's {name} section declares {found[1]} entries and holds {len(entries)}")
    return entries


def path_length(words):
    """Length in DEF units of one routed path: points in parentheses, each '*' repeating the last."""
    length, last, vias = 0, None, 0
    points = re.findall(r"\( ([-\d*]+) ([-\d*]+)(?: [-\d]+)? \)", words)
    for x, y in points:
        point = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y)) if last else (int(x), int(y))
        if last:
            length += abs(point[0] - last[0]) + abs(point[1] - last[1])
        last = point
    tail = re.sub(r"\( [^)]*\)", "", words).split()
    if tail and tail[0] == "RECT":
        return 0, 0
    if len(tail) > 1:
        raise ReportError(f"cannot read the routed path '{words}'")
    if tail:
        vias += 1
    return length, vias


def read_net(entry):
    head, _, rest = entry.partition("+ ")
    name = head.split()[1] if head.startswith("-") else head.split()[0]
    connections = re.findall(r"\( (\S+) (\S+) \)", head)
    routed = re.search(r"\+ ROUTED (.*?)(?= \+ (?!ROUTED)|$)", entry, re.S)
    length = vias = 0
    if routed:
        for part in re.split(r"\bNEW\b", routed[1]):
            words = " ".join(part.split()[1:])
            segment, via = path_length(words)
            length += segment
            vias += via
    return name, connections, length, vias, routed is not None


def def_text(path):
    """The text of a whole DEF file and its distance units per micron."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no DEF file {path}")
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units or not re.search(r"^END DESIGN", text, re.M):
        raise ReportError(f"{path} is cut off or is not DEF")
    return text, int(units[1])


def def_rows(text, path):
    """(name, x, y, orientation, sites, step) of every row."""
    rows = [(row[0], int(row[1]), int(row[2]), row[3], int(row[4]), int(row[5])) for row
            in re.findall(r"^ROW (\S+) \S+ (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    if not rows:
        raise ReportError(f"{path} has no rows")
    return rows


def read_def(path):
    text, units = def_text(path)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not die:
        raise ReportError(f"{path} is cut off or is not DEF")
    block = Block(units, tuple(int(value) for value in die.groups()), def_rows(text, path))
    for entry in section(text, "COMPONENTS"):
        found = re.match(r"- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", entry, re.S)
        if not found:
            raise ReportError(f"{path}: component '{entry[:60]}' is not placed")
        block.components.append((found[1], found[2], int(found[3]), int(found[4]), found[5]))
    for entry in section(text, "NETS"):
        name, connections, length, vias, routed = read_net(entry)
        block.nets[name] = (len(connections), length / block.units, vias, routed)
    return block


# CHECKS

def rows_without_gates(block, macros):
    """Rows that hold no cell with devices, which would leave fill alone between the ring-ends."""
    empty = []
    for name, x, y, _, sites, step in block.rows:
        inside = [master for _, master, cx, cy, _ in block.components
                  if cy == y and x <= cx < x + sites * step]
        if not any(macros[master].gated for master in inside):
            empty.append(name)
    return empty


def placements(block, macros):
    """Slices with devices by the orientation of their row and the parity of their first site."""
    found = Counter({(orientation, parity): 0 for orientation in ("N", "FS") for parity in ("even", "odd")})
    for _, master, cx, cy, _ in block.components:
        if not macros[master].gated:
            continue
        for _, x, y, orientation, sites, step in block.rows:
            if cy == y and x <= cx < x + sites * step:
                found[(orientation, "odd" if (cx - x) // step % 2 else "even")] += 1
    return found


def unknown_masters(block, macros):
    return sorted({master for _, master, *_ in block.components if master not in macros})


def unrouted(block):
    return sorted(name for name, (connections, _, _, routed) in block.nets.items() if connections > 1 and not routed)


# OPENROAD LOG

def log_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no OpenROAD log {path}")
    text = path.read_text(errors="replace")
    violations = re.findall(r"Number of violations = (\d+)\.", text)
    wire = re.findall(r"^Total wire length = ([\d.]+) um\.", text, re.M)
    area = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", text, re.M)
    if not violations or not wire or not area:
        raise ReportError(f"{path} lacks the router's violation count, its wire length or the design area")
    return {"violations": int(violations[-1]), "wire_um": float(wire[-1]),
            "area_um2": float(area[-1][0]), "utilisation": float(area[-1][1]) / 100}


def router_markers(path):
    """Markers in the detailed router's DRC report; it writes an empty file when none is left."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no detailed-route DRC report {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type"))


def read_steps(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no step times {path}")
    steps = []
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"(\w+) (\d+\.\d+)", line.strip())
        if not found:
            raise ReportError(f"{path}: cannot read '{line}'")
        steps.append((found[1], float(found[2])))
    if not steps:
        raise ReportError(f"{path} holds no step")
    return steps


def disagrees(ours, theirs):
    return abs(ours - theirs) > AGREEMENT * max(abs(theirs), 1e-9)


# REPORT

def figures(block, macros):
    unit = block.units
    x0, y0, x1, y1 = block.die
    rows = block.rows
    # Every row cell is one row high, so any of them gives the row height.
    row_height = round(macros[block.components[0][1]].height * unit)
    core_width = max(x + sites * step for _, x, _, _, sites, step in rows) - min(x for _, x, *_ in rows)
    core_height = max(y for _, _, y, *_ in rows) + row_height - min(y for _, _, y, *_ in rows)
    core_area = core_width * core_height / unit ** 2
    masters = Counter(master for _, master, *_ in block.components)
    placed = sum(count * macros[name].width * macros[name].height for name, count in masters.items()
                 if not macros[name].kind.startswith("CORE SPACER"))
    return {
        "die_um": ((x1 - x0) / unit, (y1 - y0) / unit),
        "core_um": (core_width / unit, core_height / unit),
        "rows": len(rows),
        "masters": masters,
        "placements": placements(block, macros),
        "area_um2": placed,
        "utilisation": placed / core_area,
        "wire_um": sum(length for _, length, _, _ in block.nets.values()),
        "vias": sum(vias for _, _, vias, _ in block.nets.values()),
        "nets": len(block.nets),
    }


def judge(def_path, lefs, log, drc, steps_path):
    macros = read_macros(lefs)
    block = read_def(def_path)
    if unknown := unknown_masters(block, macros):
        raise ReportError(f"cells with no LEF view: {', '.join(unknown)}")
    if not block.components:
        raise ReportError(f"{def_path} places no cell")
    found = figures(block, macros)
    openroad = log_figures(log)
    steps = read_steps(steps_path)
    faults = []
    if empty := rows_without_gates(block, macros):
        faults.append(f"rows with no cell that has devices: {', '.join(empty)}")
    # The pins must be reached at odd and even sites in both row orientations for the track grid to be tried.
    if absent := [f"{parity} sites of {orientation} rows" for (orientation, parity), count in found["placements"].items()
                  if not count]:
        faults.append(f"no slice at {', '.join(absent)}")
    if missing := unrouted(block):
        faults.append(f"unrouted nets: {', '.join(missing)}")
    markers = router_markers(drc)
    if openroad["violations"] or markers:
        faults.append(f"{openroad['violations']} detailed-route violations in the log, {markers} in {drc}")
    for key, what in (("wire_um", "signal wire length"), ("area_um2", "cell area"), ("utilisation", "utilisation")):
        if disagrees(found[key], openroad[key]):
            faults.append(f"{what} {found[key]:.4g} from the DEF against {openroad[key]:.4g} from OpenROAD")
    return found, openroad, steps, faults


def text(found, openroad, steps, faults):
    lines = ["Routed block embias_block, report written by embias/block/report.py", "",
             f"die {found['die_um'][0]:.2f} x {found['die_um'][1]:.2f} um, "
             f"core {found['core_um'][0]:.2f} x {found['core_um'][1]:.2f} um in {found['rows']} rows", "",
             "cells"]
    lines += [f"  {name} {count}" for name, count in sorted(found["masters"].items())]
    lines += ["", "slices by row and first site"]
    lines += [f"  {orientation} rows, {parity} sites {count}"
              for (orientation, parity), count in sorted(found["placements"].items())]
    lines += ["",
              f"cell area without fill {found['area_um2']:.2f} um2 (OpenROAD {openroad['area_um2']:.0f} um2)",
              f"core utilisation {100 * found['utilisation']:.1f} % (OpenROAD {100 * openroad['utilisation']:.0f} %)",
              f"signal wire length {found['wire_um']:.1f} um in {found['nets']} nets with {found['vias']} vias "
              f"(OpenROAD {openroad['wire_um']:.0f} um)",
              f"detailed-route violations {openroad['violations']}", "",
              "run time (s)"]
    lines += [f"  {name} {seconds:.1f}" for name, seconds in steps]
    lines += [f"  total {sum(seconds for _, seconds in steps):.1f}", ""]
    lines += [f"FAULT {fault}" for fault in faults]
    lines.append(f"BLOCK {'FAIL' if faults else 'PASS'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures and checks of the routed block.")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--log", required=True, help="OpenROAD's log of the flow")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--steps", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        found, openroad, steps, faults = judge(args.def_path, args.lef, args.log, args.drc, args.steps)
    except ReportError as error:
        print(f"BLOCK ERROR {error}", file=sys.stderr)
        return 2
    report = text(found, openroad, steps, faults)
    Path(args.out).write_text(report)
    print(report, end="")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
