import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import traceback
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from embias.models import characterise, kitreference, libertytables
from embias.models.celltables import rst_table
from embias.models.kitreference import VARIABLES
from embias.models.libertytables import LibertyError

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "build" / "characterise"
REPORT = ROOT / "build" / "signoff" / "embias" / "report.json"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "study"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

CORNER = "tt"
PINS = ("A", "B")
EDGES = ("rise", "fall")
TOPOLOGIES = {"embias_c2sutherland_1": "Sutherland", "embias_c2vanberkel_1": "van Berkel",
              "embias_c2keeper_1": "keeper"}
KIT = "embias_kitref_c2"
KIT_PARTS = characterise.KIT_REFERENCES[KIT].includes
LEAKAGE_STATES = 6

TABLE_LOAD_PF = 0.015
FIGURE_4A_END_PF = 0.15
FIGURE_4B_END_NS = 0.18
FIGURE_4B_LOAD_PF = 0.001
WIRING_SHARE = 0.01
# Figures that the paper shows level count as level in ours when they differ by at most this share.
LEVEL_SHARE = 0.05


class PaperStudyError(Exception):
    pass


# PAPER

@dataclass(frozen=True)
class PaperCell:
    name: str
    area_um2: float
    wiring_ff: float
    pin_ff: tuple           # A, B
    leakage_nw: float
    power_fw: tuple         # average internal power, Q rise and fall, in the paper's printed unit


# Section V, Tables I and II. The paper's cells are 65 nm at 1 V, and its internal power is taken at
# 1.2 ps input slope and 15 fF.
PAPER = {
    "Sutherland": PaperCell("Sutherland", 6.24, 6.066, (4.565, 4.410), 1.316, (12.454, 20.447)),
    "van Berkel": PaperCell("van Berkel", 7.28, 9.383, (3.113, 3.081), 1.190, (12.871, 17.628)),
    "keeper": PaperCell("weak feedback", 5.72, 4.469, (5.633, 5.849), 4.889, (21.930, 30.591)),
}

# The paper's order of the three topologies, least first. Names in one group are level.
PAPER_ORDER = {
    "area": (("keeper",), ("Sutherland",), ("van Berkel",)),                    # Table I
    "wiring": (("keeper",), ("Sutherland",), ("van Berkel",)),                  # Table I
    "pin": (("van Berkel",), ("Sutherland",), ("keeper",)),                     # Table II
    "energy_rise": (("Sutherland",), ("van Berkel",), ("keeper",)),             # Table II
    "energy_fall": (("van Berkel",), ("Sutherland",), ("keeper",)),             # Table II
    "leakage": (("van Berkel",), ("Sutherland",), ("keeper",)),                 # Table II
    # Figure 4(a): Sutherland and van Berkel overlap, and weak feedback is level with them up to 15 fF.
    "delay": (("Sutherland", "van Berkel", "keeper"),),
    # Figure 4(a): weak feedback grows fastest with load, the other two alike.
    "load_slope": (("Sutherland", "van Berkel"), ("keeper",)),
    # Figure 4(b) and section VI: van Berkel least sensitive to input slope, then Sutherland, then weak feedback.
    "transition_slope": (("van Berkel",), ("Sutherland",), ("keeper",)),
}
RANKED = (
    ("area", "area", "Table I"),
    ("wiring", "wiring capacitance", "Table I"),
    ("pin", "pin capacitance, A and B", "Table II"),
    ("energy_rise", "internal energy, Q rise", "Table II"),
    ("energy_fall", "internal energy, Q fall", "Table II"),
    ("leakage", "leakage at the rails", "Table II"),
    ("delay", "delay at 15 fF", "Figure 4(a)"),
    ("load_slope", "load sensitivity", "Figure 4(a)"),
    ("transition_slope", "slope sensitivity", "Figure 4(b)"),
)


# CHARACTERISED FIGURES

@dataclass(frozen=True)
class Figures:
    cell: str
    vdd: float
    temp: float
    slews: tuple            # ns
    loads: tuple            # pF
    delays: dict            # (pin, edge of Q) to a table in ns
    energies: dict          # (pin, edge of Q) to a table in pJ
    capacitances: dict      # (pin, edge) to pF
    leakage: tuple          # pW, one per state


number = partial(kitreference.number, error=PaperStudyError)
numbers_of = partial(kitreference.grid, error=PaperStudyError)
rows_of = partial(kitreference.rows, error=PaperStudyError)


def dig(data, keys, where):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise PaperStudyError(f"{where} has no {'.'.join(keys)}")
        data = data[key]
    return data


def read_figures(path, cell, corner=CORNER):
    path = Path(path)
    if not path.is_file():
        raise PaperStudyError(f"no characterised figures {path}; run make lib first")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise PaperStudyError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise PaperStudyError(f"{path} does not hold a JSON object")
    if data.get("cell") != cell or data.get("corner") != corner:
        raise PaperStudyError(f"{path} holds {data.get('cell')!r} at {data.get('corner')!r}, not {cell} at {corner}")
    slews = numbers_of(dig(data, ("slews_ns",), path), f"{path} slews_ns")
    loads = numbers_of(dig(data, ("loads_pf",), path), f"{path} loads_pf")

    delays, energies, capacitances = {}, {}, {}
    try:
        for pin in PINS:
            for edge in EDGES:
                where = f"{path} arcs.{pin}.{edge}.delay_ns"
                delays[(pin, edge)] = libertytables.make_table(
                    where, VARIABLES, (slews, loads), rows_of(dig(data, ("arcs", pin, edge, "delay_ns"), path), where))
                where = f"{path} energy_pj.{pin}.{edge}"
                energies[(pin, edge)] = libertytables.make_table(
                    where, VARIABLES, (slews, loads), rows_of(dig(data, ("energy_pj", pin, edge), path), where))
                capacitances[(pin, edge)] = number(dig(data, ("capacitance_pf", pin, edge, "mean"), path),
                                                   f"{path} capacitance_pf.{pin}.{edge}.mean")
    except LibertyError as error:
        raise PaperStudyError(str(error)) from None

    states = dig(data, ("leakage_pw",), path)
    if not isinstance(states, list) or len(states) != LEAKAGE_STATES:
        raise PaperStudyError(f"{path} leakage_pw does not hold {LEAKAGE_STATES} states")
    leakage = tuple(number(dig(state, ("power_pw",), f"{path} leakage_pw[{k}]"), f"{path} leakage_pw[{k}]")
                    for k, state in enumerate(states))
    return Figures(cell, number(data.get("vdd"), f"{path} vdd"), number(data.get("temp"), f"{path} temp"),
                   tuple(slews), tuple(loads), delays, energies, capacitances, leakage)


def read_all(folder, cells, corner=CORNER):
    found = {cell: read_figures(Path(folder) / cell / f"{corner}.json", cell, corner) for cell in cells}
    starts = {figures.slews[0] for figures in found.values()}
    if len(starts) != 1:
        raise PaperStudyError(f"the tables start at different input transitions ({sorted(starts)} ns)")
    return found


# FIGURES

def delay(figures, transition, load, edges=EDGES):
    """Mean over pins A and B and the given edges of Q, in ns."""
    values = [figures.delays[(pin, edge)].at(transition, load) for pin in PINS for edge in edges]
    return sum(values) / len(values)


def energy(figures, edge, transition, load):
    """Internal energy of one edge of Q, mean over pins A and B, in pJ."""
    return sum(figures.energies[(pin, edge)].at(transition, load) for pin in PINS) / len(PINS)


def pin_capacitance(figures, pin):
    return (figures.capacitances[(pin, "rise")] + figures.capacitances[(pin, "fall")]) / 2


def leakage(figures):
    return sum(figures.leakage) / len(figures.leakage)


def shortest(figures):
    return figures.slews[0]


def load_curve(figures, loads):
    """Figure 4(a): delay against load at the shortest input transition, in ns."""
    return [delay(figures, shortest(figures), load) for load in loads]


def transition_curve(figures, transitions):
    """Figure 4(b): delay against input transition at 1 fF, in ns."""
    return [delay(figures, transition, FIGURE_4B_LOAD_PF) for transition in transitions]


def load_sensitivity(figures):
    """Chord of the delay over the whole load axis at the shortest input transition, ns/pF (ps/fF)."""
    first, last = figures.loads[0], figures.loads[-1]
    return (delay(figures, shortest(figures), last) - delay(figures, shortest(figures), first)) / (last - first)


def transition_sensitivity(figures):
    """Chord of the delay over the whole input-transition axis at 1 fF, ns/ns."""
    first, last = figures.slews[0], figures.slews[-1]
    return (delay(figures, last, FIGURE_4B_LOAD_PF) - delay(figures, first, FIGURE_4B_LOAD_PF)) / (last - first)


def ranked_figures(figures, area_um2, wiring_ff):
    """Every ranked figure of one cell, in the units of the tables."""
    table_transition = shortest(figures)
    return {"area": area_um2, "wiring": wiring_ff,
            "pin": sum(pin_capacitance(figures, pin) for pin in PINS) / len(PINS) * 1e3,
            "energy_rise": energy(figures, "rise", table_transition, TABLE_LOAD_PF) * 1e3,
            "energy_fall": energy(figures, "fall", table_transition, TABLE_LOAD_PF) * 1e3,
            "leakage": leakage(figures),
            "delay": load_curve(figures, [TABLE_LOAD_PF])[0] * 1e3,
            "load_slope": load_sensitivity(figures),
            "transition_slope": transition_sensitivity(figures)}


def grid_points(grids, start, end):
    """Grid points of every table from start to end, and end itself."""
    points = {round(value, 9) for grid in grids for value in grid if start <= value <= end}
    return sorted(points | {start, end})


# RANKING

def order(values):
    """Names from the least value to the greatest."""
    return sorted(values, key=lambda name: values[name])


def agrees(values, groups, level=LEVEL_SHARE):
    """Whether our figures follow the paper's order: groups in turn, and the names of one group level with each
    other, the greatest at most level over the least."""
    rank = {name: k for k, group in enumerate(groups) for name in group}
    ours = order(values)
    if sorted(rank) != sorted(ours):
        raise PaperStudyError(f"the orders name different topologies ({', '.join(ours)})")
    positions = [rank[name] for name in ours]
    if positions != sorted(positions):
        return False
    for group in groups:
        found = [values[name] for name in group]
        if len(found) > 1 and max(found) > min(found) * (1 + level):
            return False
    return True


def order_text(groups):
    return " < ".join(" = ".join(group) for group in groups)


# LAYOUT FIGURES

SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.IGNORECASE)
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, where):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise PaperStudyError(f"{where}: {text!r} is not a SPICE number")
    value = float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value):
        raise PaperStudyError(f"{where}: {text!r} is not finite")
    return value


def capacitor_sum(path):
    """Sum of every capacitor of a netlist, in fF."""
    path = Path(path)
    if not path.is_file():
        raise PaperStudyError(f"no extracted netlist {path}; run signoff extract first")
    total, count = 0.0, 0
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise PaperStudyError(f"{path}:{line_number}: capacitor line has no value: {line.strip()}")
        total += spice_number(words[3], f"{path}:{line_number}")
        count += 1
    if not count:
        raise PaperStudyError(f"{path} holds no capacitor")
    return total * 1e15


def lef_sizes(path):
    """Width and height of every macro of a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise PaperStudyError(f"no LEF file {path}")
    sizes, macro = {}, None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro is not None:
            if len(words) < 4 or words[2] != "BY":
                raise PaperStudyError(f"{path}:{line_number}: SIZE line not read: {line.strip()}")
            try:
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise PaperStudyError(f"{path}:{line_number}: SIZE line not read: {line.strip()}") from None
        elif words[:1] == ["END"] and words[1:] == [macro]:
            macro = None
    return sizes


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PaperStudyError("PDK_ROOT is not set, so the kit's LEF cannot be read")
    return Path(root) / KIT_LEF


def kit_area(lef, parts=KIT_PARTS):
    sizes = lef_sizes(lef)
    missing = [cell for cell in parts if cell not in sizes]
    if missing:
        raise PaperStudyError(f"{lef} has no SIZE for {', '.join(missing)}")
    return sum(sizes[cell][0] * sizes[cell][1] for cell in parts)


def signoff_figures(path, cells):
    """Area (um²) and wiring capacitance (fF) of each cell from signoff's report."""
    path = Path(path)
    if not path.is_file():
        raise PaperStudyError(f"no signoff report {path}; run signoff run first")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise PaperStudyError(f"{path} holds no figures ({error})") from None
    found = {}
    for cell in cells:
        keys = (f"{cell}.area_um2", f"{cell}.wiring_fF")
        if not isinstance(figures, dict) or any(key not in figures for key in keys):
            raise PaperStudyError(f"{path} lacks {' or '.join(keys)}")
        found[cell] = tuple(number(figures[key], f"{path} {key}") for key in keys)
    return found


@dataclass(frozen=True)
class WiringRow:
    cell: str
    summed: float           # fF
    signoff: float          # fF

    @property
    def difference(self):
        return self.summed / self.signoff - 1

    @property
    def passed(self):
        return abs(self.difference) <= WIRING_SHARE


def wiring_check(extracted, signoff):
    rows = []
    for cell, (_, wiring) in signoff.items():
        if wiring <= 0:
            raise PaperStudyError(f"signoff gives {cell} a wiring capacitance of {wiring} fF")
        rows.append(WiringRow(cell, capacitor_sum(Path(extracted) / f"{cell}.spice"), wiring))
    return rows


# TABLES

def name_of(cell):
    return TOPOLOGIES.get(cell, "kit reference")


def row_name(cell):
    return cell if cell in TOPOLOGIES else "kit reference"


def percent(share):
    return f"{share if abs(share) >= 5e-5 else 0.0:+.2%}"


def wiring_table(rows):
    body = [[row.cell, f"{row.summed:.3f}", f"{row.signoff:.3f}", percent(row.difference)] for row in rows]
    return rst_table(["cell", "capacitors (fF)", "signoff wiring_fF", "difference"], body)


def table_one(layout):
    body = [[row_name(cell), f"{area:.2f}", f"{wiring:.2f}"] for cell, (area, wiring) in layout.items()]
    body += [[f"paper, {paper.name}", f"{paper.area_um2:.2f}", f"{paper.wiring_ff:.3f}"] for paper in PAPER.values()]
    return rst_table(["cell", "area (um²)", "wiring (fF)"], body)


def table_two(figures):
    body = []
    for cell, found in figures.items():
        transition = shortest(found)
        body.append([row_name(cell)] + [f"{pin_capacitance(found, pin) * 1e3:.2f}" for pin in PINS]
                    + [f"{energy(found, edge, transition, TABLE_LOAD_PF) * 1e3:.2f}" for edge in EDGES]
                    + [f"{leakage(found):.1f}"])
    return rst_table(["cell", "A (fF)", "B (fF)", "energy Q rise (fJ)", "energy Q fall (fJ)", "leakage (pW)"], body)


def paper_table_two():
    body = [[paper.name] + [f"{value:.3f}" for value in paper.pin_ff + paper.power_fw + (paper.leakage_nw,)]
            for paper in PAPER.values()]
    return rst_table(["paper", "A (fF)", "B (fF)", "internal power rise (fW)", "internal power fall (fW)",
                      "leakage (nW)"], body)


def figure_4a_table(figures):
    any_figures = next(iter(figures.values()))
    loads = grid_points([found.loads for found in figures.values()], any_figures.loads[0], FIGURE_4A_END_PF)
    columns = {cell: load_curve(found, loads) for cell, found in figures.items()}
    body = [[f"{load * 1e3:g}"] + [f"{columns[cell][k] * 1e3:.0f}" for cell in figures] for k, load in enumerate(loads)]
    return rst_table(["load (fF)"] + [name_of(cell) for cell in figures], body)


def figure_4b_table(figures):
    any_figures = next(iter(figures.values()))
    slews = grid_points([found.slews for found in figures.values()], shortest(any_figures), FIGURE_4B_END_NS)
    columns = {cell: transition_curve(found, slews) for cell, found in figures.items()}
    body = [[f"{slew * 1e3:g}"] + [f"{columns[cell][k] * 1e3:.0f}" for cell in figures] for k, slew in enumerate(slews)]
    return rst_table(["input transition (ps)"] + [name_of(cell) for cell in figures], body)


def sensitivity_table(ranked):
    body = [[row_name(cell), f"{values['delay']:.0f}", f"{values['load_slope']:.2f}",
             f"{values['transition_slope']:.3f}"] for cell, values in ranked.items()]
    return rst_table(["cell", "delay at 15 fF (ps)", "load sensitivity (ps/fF)", "slope sensitivity (ps/ps)"], body)


def ranking_table(ranked):
    body = []
    for key, label, source in RANKED:
        figures = {TOPOLOGIES[cell]: values[key] for cell, values in ranked.items() if cell in TOPOLOGIES}
        groups = PAPER_ORDER[key]
        body.append([label, " < ".join(order(figures)), order_text(groups), source,
                     "yes" if agrees(figures, groups) else "no"])
    return rst_table(["figure", "ours, least first", "paper, least first", "paper", "same order"], body)


def tables(folder, report, extracted, lef):
    cells = list(TOPOLOGIES) + [KIT]
    figures = read_all(folder, cells)
    signoff = signoff_figures(report, TOPOLOGIES)
    checked = wiring_check(extracted, signoff)
    layout = dict(signoff)
    layout[KIT] = (kit_area(lef), sum(capacitor_sum(Path(extracted) / f"{part}.spice") for part in KIT_PARTS))
    ranked = {cell: ranked_figures(figures[cell], *layout[cell]) for cell in cells}
    transition = shortest(next(iter(figures.values()))) * 1e3
    sections = [
        ("Capacitor sums against signoff's wiring figure", wiring_table(checked)),
        ("Table I, area and extracted wiring capacitance", table_one(layout)),
        (f"Table II, ours at tt, energy at {transition:g} ps and 15 fF, leakage the mean of the six states",
         table_two(figures)),
        ("Table II, the paper's, as printed", paper_table_two()),
        (f"Figure 4(a), average delay (ps) against load at {transition:g} ps", figure_4a_table(figures)),
        ("Figure 4(b), average delay (ps) against input transition at 1 fF", figure_4b_table(figures)),
        (f"Delay at 15 fF and {transition:g} ps, and the chords over the tables", sensitivity_table(ranked)),
        ("Ranking", ranking_table(ranked)),
    ]
    return checked, sections


# PLOTS

def plots(figures, out, samples=200):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    transition = shortest(next(iter(figures.values()))) * 1e3
    for name, axis, end, curve, label, title in (
            ("figure4a.png", "loads", FIGURE_4A_END_PF, load_curve, "load (fF)",
             f"Delay against load at {transition:g} ps, tt"),
            ("figure4b.png", "slews", FIGURE_4B_END_NS, transition_curve, "input transition (ps)",
             f"Delay against input transition at {FIGURE_4B_LOAD_PF * 1e3:g} fF, tt")):
        figure = Figure(figsize=(6.4, 4.2))
        axes = figure.subplots()
        axes.set_title(title)
        for cell, found in figures.items():
            grid = getattr(found, axis)
            start = grid[0]
            dense = sorted(set(np.linspace(start, end, samples)) | {x for x in grid if x <= end})
            marked = [x for x in grid if x <= end]
            line, = axes.plot(np.array(dense) * 1e3, np.array(curve(found, dense)) * 1e3, label=name_of(cell))
            axes.plot(np.array(marked) * 1e3, np.array(curve(found, marked)) * 1e3, "o", color=line.get_color())
        axes.set_xlabel(label)
        axes.set_ylabel("average delay (ps)")
        axes.grid(True, alpha=0.3)
        axes.legend()
        path = out / name
        figure.savefig(path, dpi=120, bbox_inches="tight")
        written.append(path)
    return written


# SECOND SIMULATION

CHECK_CELL = "embias_c2sutherland_1"
CHECK_TRANSITION_NS = 0.05
CHECK_LOAD_PF = 0.015
BENCH_PROCESS = "tt"
BENCH_VDD = 1.2
BENCH_TEMP = 25.0
RAMP_SHARE = 0.6            # 20 to 80 percent of the full ramp
EDGE_SPACING_NS = 4.0
FIRST_EDGE_NS = 1.0
STEP_PS = 1.0
DELAY_SHARE = 0.05
ENERGY_SHARE = 0.10
# From A = B = Q = 0, every input edge in turn; each edge of Q comes once from A and once from B.
BENCH_WALK = (("B", 1), ("A", 1), ("B", 0), ("A", 0), ("A", 1), ("B", 1), ("A", 0), ("B", 0))
BENCH_PORTS = ("A", "B", "Q", "VDD", "VSS", "VBN", "VBP")


@dataclass(frozen=True)
class Edge:
    pin: str
    rising: bool
    start: float            # ns
    before: int             # Q
    after: int

    @property
    def switches(self):
        return self.before != self.after


def bench_edges(walk=BENCH_WALK):
    levels, state, edges = {"A": 0, "B": 0}, 0, []
    for k, (pin, level) in enumerate(walk):
        if levels[pin] == level:
            raise PaperStudyError(f"bench walk step {k + 1} leaves {pin} at {level}")
        levels[pin] = level
        after = 1 if levels["A"] and levels["B"] else 0 if not (levels["A"] or levels["B"]) else state
        edges.append(Edge(pin, bool(level), FIRST_EDGE_NS + k * EDGE_SPACING_NS, state, after))
        state = after
    switching = sorted((edge.pin, edge.after) for edge in edges if edge.switches)
    if switching != [("A", 0), ("A", 1), ("B", 0), ("B", 1)]:
        raise PaperStudyError(f"the bench walk switches Q by {switching}, not once per pin and edge")
    return edges


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise PaperStudyError(f"no extracted netlist {path}; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = tuple(words[2:])
            if sorted(ports) != sorted(BENCH_PORTS):
                raise PaperStudyError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(BENCH_PORTS)}")
            return ports
    raise PaperStudyError(f"{path} defines no subcircuit {cell}")


def ramp(pin, edges, transition_ns, vdd):
    full = transition_ns / RAMP_SHARE
    level, points = 0.0, [(0.0, 0.0)]
    for edge in edges:
        if edge.pin == pin:
            target = vdd if edge.rising else 0.0
            points += [(edge.start, level), (edge.start + full, target)]
            level = target
    return " ".join(f"{t:.6g}n {v:g}" for t, v in points)


def bench_deck(netlist, cell, transitions, load_pf, vdd=BENCH_VDD, edges=None):
    """Deck and measurement names: one copy of the cell per input transition, each with its own supply."""
    edges = edges or bench_edges()
    ports = subckt_ports(netlist, cell)
    stop = edges[-1].start + EDGE_SPACING_NS
    lines = [f"* {cell} second simulation at {BENCH_PROCESS}, {load_pf * 1e3:g} fF",
             f".lib cornerMOSlv.lib mos_{BENCH_PROCESS}", f".temp {BENCH_TEMP:g}",
             f".include {Path(netlist).resolve()}"]
    measures, names = [], []
    for k, transition in enumerate(transitions):
        # VBP shares the VDD source, so the energy drawn through the NWell is counted with VDD's.
        nodes = {"A": f"a{k}", "B": f"b{k}", "Q": f"q{k}", "VDD": f"vdd{k}", "VSS": "0", "VBN": "0", "VBP": f"vdd{k}"}
        lines += [f"Vdd{k} vdd{k} 0 {vdd:g}",
                  f"Va{k} a{k} 0 PWL({ramp('A', edges, transition, vdd)})",
                  f"Vb{k} b{k} 0 PWL({ramp('B', edges, transition, vdd)})",
                  f"X{k} {' '.join(nodes[port] for port in ports)} {cell}",
                  f"Cload{k} q{k} 0 {load_pf * 1e3:g}f"]
        half = vdd / 2
        for n, edge in enumerate(edges):
            end = edge.start + EDGE_SPACING_NS
            names.append(f"level_{k}_{n}")
            measures.append(f"meas tran level_{k}_{n} FIND v(q{k}) AT={end - 0.05 * EDGE_SPACING_NS:g}n")
            if not edge.switches:
                continue
            tag = f"{k}_{edge.pin.lower()}_{'rise' if edge.after else 'fall'}"
            sense = "RISE" if edge.rising else "FALL"
            out_sense = "RISE" if edge.after else "FALL"
            names += [f"delay_{tag}", f"charge_{tag}"]
            measures += [
                f"meas tran delay_{tag} TRIG v({edge.pin.lower()}{k}) VAL={half:g} TD={edge.start:g}n {sense}=1 "
                f"TARG v(q{k}) VAL={half:g} TD={edge.start:g}n {out_sense}=1",
                f"meas tran charge_{tag} INTEG i(vdd{k}) FROM={edge.start:g}n TO={end:g}n"]
    lines += [".control", "set num_threads=1", f"tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p"] + measures
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


MEASURED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.IGNORECASE)


def measurements(log, names):
    found = {}
    for line in log.splitlines():
        match = MEASURED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PaperStudyError(f"ngspice could not measure {', '.join(missing)}")
    return found


def run_bench(folder, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PaperStudyError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise PaperStudyError("ngspice is not on the PATH")
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise PaperStudyError(f"ngspice failed in {folder} (exit {result.returncode}): "
                              f"{'; '.join(errors[:3]) or log[-400:]}")
    return log


@dataclass(frozen=True)
class BenchFigures:
    transition: float       # ns
    delays: dict            # (pin, edge of Q) to ns
    energies: dict          # (pin, edge of Q) to pJ, internal


def bench_figures(values, transitions, load_pf, vdd=BENCH_VDD, edges=None):
    """Delays and internal energies per copy; Q must sit at its level at the end of every window."""
    edges = edges or bench_edges()
    found = []
    for k, transition in enumerate(transitions):
        delays, energies = {}, {}
        for n, edge in enumerate(edges):
            level = values[f"level_{k}_{n}"]
            if abs(level - edge.after * vdd) > 0.1 * vdd:
                raise PaperStudyError(f"bench copy {k}: Q is at {level:.3f} V after edge {n + 1} "
                                      f"({edge.pin} {'rise' if edge.rising else 'fall'}), not {edge.after * vdd:g} V")
            if not edge.switches:
                continue
            out_edge = "rise" if edge.after else "fall"
            tag = f"{k}_{edge.pin.lower()}_{out_edge}"
            if values[f"delay_{tag}"] <= 0:
                raise PaperStudyError(f"bench copy {k}: delay of {edge.pin} {out_edge} is {values[f'delay_{tag}']:g} s")
            delays[(edge.pin, out_edge)] = values[f"delay_{tag}"] * 1e9
            # The leakage over one window is under 0.001 fJ, so it is not taken out.
            supplied = -values[f"charge_{tag}"] * vdd
            if edge.after:
                supplied -= load_pf * 1e-12 * vdd ** 2
            energies[(edge.pin, out_edge)] = supplied * 1e12
        found.append(BenchFigures(transition, delays, energies))
    return found


@dataclass(frozen=True)
class CheckRow:
    label: str
    unit: str
    tables: float
    bench: float
    limit: float

    @property
    def difference(self):
        return self.bench / self.tables - 1

    @property
    def passed(self):
        return abs(self.difference) <= self.limit


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def compare(figures, at, shortest_bench, transition=CHECK_TRANSITION_NS, load=CHECK_LOAD_PF):
    """The figures of the tables at the check point, and the plotted curve at 15 fF, against the bench."""
    rows = [
        CheckRow(f"average delay, {transition * 1e3:g} ps", "ps", delay(figures, transition, load) * 1e3,
                 mean(at.delays.values()) * 1e3, DELAY_SHARE),
        CheckRow(f"delay Q rise, {transition * 1e3:g} ps", "ps", delay(figures, transition, load, ("rise",)) * 1e3,
                 mean(at.delays[(pin, "rise")] for pin in PINS) * 1e3, DELAY_SHARE),
        CheckRow(f"delay Q fall, {transition * 1e3:g} ps", "ps", delay(figures, transition, load, ("fall",)) * 1e3,
                 mean(at.delays[(pin, "fall")] for pin in PINS) * 1e3, DELAY_SHARE),
    ]
    for edge in EDGES:
        rows.append(CheckRow(f"internal energy Q {edge}, {transition * 1e3:g} ps", "fJ",
                             energy(figures, edge, transition, load) * 1e3,
                             mean(at.energies[(pin, edge)] for pin in PINS) * 1e3, ENERGY_SHARE))
    rows.append(CheckRow(f"plotted delay, {shortest_bench.transition * 1e3:g} ps", "ps",
                         load_curve(figures, [load])[0] * 1e3, mean(shortest_bench.delays.values()) * 1e3,
                         DELAY_SHARE))
    for row in rows:
        if row.tables <= 0 or row.bench <= 0:
            raise PaperStudyError(f"{row.label}: tables {row.tables:g} {row.unit}, bench {row.bench:g} {row.unit}")
    return rows


def check_table(rows, load=CHECK_LOAD_PF):
    body = [[f"{row.label}, {load * 1e3:g} fF ({row.unit})", f"{row.tables:.2f}", f"{row.bench:.2f}",
             percent(row.difference), f"{row.limit:.0%}"] for row in rows]
    return rst_table(["figure", "tables", "second simulation", "difference", "limit"], body)


def check(folder, extracted, out):
    figures = read_figures(Path(folder) / CHECK_CELL / f"{CORNER}.json", CHECK_CELL)
    if abs(figures.vdd - BENCH_VDD) > 1e-9 or abs(figures.temp - BENCH_TEMP) > 1e-9:
        raise PaperStudyError(f"{CHECK_CELL} at {CORNER} is characterised at {figures.vdd:g} V and "
                              f"{figures.temp:g} °C, the bench runs at {BENCH_VDD:g} V and {BENCH_TEMP:g} °C")
    transitions = (CHECK_TRANSITION_NS, shortest(figures))
    deck, names = bench_deck(Path(extracted) / f"{CHECK_CELL}.spice", CHECK_CELL, transitions, CHECK_LOAD_PF)
    log = run_bench(Path(out) / "check", deck)
    at, fastest = bench_figures(measurements(log, names), transitions, CHECK_LOAD_PF)
    return compare(figures, at, fastest), (at, fastest)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="The reference paper's Tables I and II and Figure 4 on our C2 "
                                                 "cells and the kit reference, and the one-point second simulation.")
    parser.add_argument("command", choices=("tables", "plots", "check"))
    parser.add_argument("--figures", default=str(FIGURES))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--lef", default=None, help="the kit's LEF (default under PDK_ROOT)")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        if args.command == "tables":
            checked, sections = tables(args.figures, args.report, args.extracted, args.lef or kit_lef())
            missed = [row.cell for row in checked if not row.passed]
            if missed:
                print(sections[0][0] + "\n\n" + sections[0][1] + "\n")
                print(f"PAPERSTUDY FAIL capacitor sum more than {WIRING_SHARE:.0%} from signoff for "
                      f"{', '.join(missed)}")
                return 1
            for title, text in sections:
                print(f"{title}\n\n{text}\n")
        elif args.command == "plots":
            figures = read_all(args.figures, list(TOPOLOGIES) + [KIT])
            for path in plots(figures, args.out):
                print(f"wrote {path}")
        else:
            rows, bench = check(args.figures, args.extracted, args.out)
            for result in bench:
                edges = [f"{pin} {edge} {result.delays[(pin, edge)] * 1e3:.1f} ps "
                         f"{result.energies[(pin, edge)] * 1e3:.2f} fJ" for pin in PINS for edge in EDGES]
                print(f"bench at {result.transition * 1e3:g} ps, {CHECK_LOAD_PF * 1e3:g} fF: {', '.join(edges)}")
            print(check_table(rows))
            missed = [row.label for row in rows if not row.passed]
            if missed:
                print(f"PAPERSTUDY FAIL past the limit: {', '.join(missed)}")
                return 1
            print(f"PAPERSTUDY PASS {CHECK_CELL} within {DELAY_SHARE:.0%} in delay and {ENERGY_SHARE:.0%} in energy")
    except (PaperStudyError, LibertyError) as error:
        print(f"PAPERSTUDY ERROR {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash must not read as a miss, so it leaves with the error status and its traceback.
        traceback.print_exc()
        print("PAPERSTUDY ERROR unexpected failure", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
