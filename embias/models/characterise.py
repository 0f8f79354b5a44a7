import argparse
import json
import multiprocessing
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from embias.models import spiceraw, waveform

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "embias.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "characterise"

# The kit's sg13g2_stdcell index grid: input transition (20 to 80 percent) in ns, load in pF.
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
LOWER, UPPER, MIDDLE = 0.2, 0.8, 0.5

# The point at which the cell note, the kit reference check and the specify delays read the tables.
COMPARISON_TRANSITION_NS = 0.05
COMPARISON_LOAD_PF = 0.015

FIRST_EDGE_NS = 1.0
SWITCH_SETTLE_NS = 10.0
HOLD_SETTLE_NS = 1.5
# Against a run with a 1 ps step ceiling, these settings kept every delay and transition of the keeper slice
# within 0.6 ps at the shortest and longest input transition, where a plain 20 ps ceiling was 3 ps off at 1 fF.
MAX_STEP_NS = 0.1
SOLVER_OPTIONS = "trtol=1 reltol=1e-5"

# A table point whose linear interpolation from its neighbours misses it by more than this share is a bend.
BEND_SHARE = 0.10
BEND_FLOOR_NS = 0.002
BEND_POINTS_PER_AXIS = 2


class CharacteriseError(Exception):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def supply(self, port):
        levels = {"VDD": self.vdd, "VSS": 0.0}
        levels["VBN"] = self.params.get("vbn", 0.0)
        levels["VBP"] = self.params.get("vbp", self.vdd)
        return levels[port]


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner entry {entry} is incomplete ({error})") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacteriseError(f"{path}: corner {corner.name} has process {corner.process}")
        for port in ("vbn", "vbp"):
            if port not in corner.params:
                raise CharacteriseError(f"{path}: corner {corner.name} sets no {port}")
        found[corner.name] = corner
    if not found:
        raise CharacteriseError(f"{path} defines no corner")
    return found


# CELLS

def c_element(inputs, state):
    """Q = AB + Q(A + B)."""
    a, b = inputs
    return 1 if a and b else 0 if not (a or b) else state


def c_element_reset(inputs, state):
    """Q = RN(AB + Q(A + B))."""
    a, b, reset = inputs
    return c_element((a, b), state) if reset else 0


def c_element_plus(inputs, state):
    """Q = A(B + Q)."""
    a, b = inputs
    return 1 if a and b else state if a else 0


def inverter(inputs, state):
    """Y = !A."""
    return 1 - inputs[0]


def nand(inputs, state):
    """Y = !(A B)."""
    return 0 if all(inputs) else 1


# Each walk takes every edge that switches Q from every side state that allows it, and every pin's hold edges both ways.
C_ELEMENT_WALK = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0))
RESET_WALK = ((1, 1, 1), (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0),
              (0, 1, 1), (1, 1, 1), (0, 1, 1), (0, 0, 1), (1, 0, 1), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1),
              (0, 1, 0))
PLUS_WALK = ((0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1))
INVERTER_WALK = ((0,), (1,), (0,))
NAND_WALK = ((0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0))


def vectors(width):
    return [tuple((code >> (width - 1 - bit)) & 1 for bit in range(width)) for code in range(2 ** width)]


def flipped(vector, column):
    return vector[:column] + (1 - vector[column],) + vector[column + 1:]


def single_edges(next_state, inputs):
    """(pin, column, vector before, output before, output after) of every one-input edge from a held state."""
    for vector in vectors(len(inputs)):
        for state in (0, 1):
            if next_state(vector, state) != state:
                continue
            for column, pin in enumerate(inputs):
                yield pin, column, vector, state, next_state(flipped(vector, column), state)


def function_arcs(next_state, inputs):
    """Every (pin, output edge, side state) of a function: one input edge from a held state that moves the output.

    A side state is the input vector before the edge and the output it holds there.
    """
    return {(pin, "rise" if end else "fall", (vector, state))
            for pin, _, vector, state, end in single_edges(next_state, inputs) if end != state}


def hold_edges(next_state, inputs):
    """Every (pin, input edge) that leaves the output where it is from some held state."""
    return {(pin, "fall" if vector[column] else "rise")
            for pin, column, vector, state, end in single_edges(next_state, inputs) if end == state}


def inverted(vector, state):
    return 1 - state


def following(vector, state):
    return state


def c_element_node(vector, state):
    """A node that holds AB + Q(A + B) of the first two inputs."""
    return c_element(vector[:2], state)


def side_name(side):
    vector, state = side
    return f"{list(vector)} Q={state}"


@dataclass(frozen=True)
class CellModel:
    name: str
    inputs: tuple
    output: str
    supplies: tuple
    next_state: object
    walk: tuple
    held: tuple = (("nq", inverted),)   # inner nodes of the storage loop, and the level of each in a held state
    parts: tuple = ()               # (instance, kit cell, nets) of a reference made of kit cells
    reference: str = ""             # the kit reference that the cell is compared with

    @property
    def ports(self):
        return self.inputs + (self.output,) + self.supplies

    @property
    def includes(self):
        return tuple(dict.fromkeys(cell for _, cell, _ in self.parts))

    @property
    def wrapper(self):
        if not self.parts:
            return ""
        return "".join([f".subckt {self.name} {' '.join(self.ports)}\n"]
                       + [f"X{name} {' '.join(nets)} {cell}\n" for name, cell, nets in self.parts]
                       + [".ends\n"])

    def netlists(self, extracted=EXTRACTED):
        names = self.includes or (self.name,)
        return [Path(extracted) / f"{name}.spice" for name in names]

    def legal_states(self):
        """Input vectors with each output value that the cell can hold there."""
        return [(vector, state) for vector in vectors(len(self.inputs)) for state in (0, 1)
                if self.next_state(vector, state) == state]

    def arcs(self):
        return function_arcs(self.next_state, self.inputs)


BODIES = ("VDD", "VSS", "VBN", "VBP")
KIT_SUPPLIES = ("VDD", "VSS")

# Kit references: C-elements of kit cells, each with its instances, kit cells and nets in the kit's port order.
KIT_REFERENCES = {
    "embias_kitref_c2": CellModel(
        "embias_kitref_c2", ("A", "B"), "Q", KIT_SUPPLIES, c_element, C_ELEMENT_WALK,
        held=(("nh", inverted), ("h", following)),
        parts=(("nh", "sg13g2_o21ai_1", ("nh", "A", "B", "Q", "VDD", "VSS")),
               ("h", "sg13g2_inv_1", ("h", "nh", "VDD", "VSS")),
               ("q", "sg13g2_a21o_1", ("Q", "A", "B", "h", "VDD", "VSS")))),
    "embias_kitref_c2reset": CellModel(
        "embias_kitref_c2reset", ("A", "B", "RN"), "Q", KIT_SUPPLIES, c_element_reset, RESET_WALK,
        held=(("nh", inverted), ("h", following), ("g", c_element_node)),
        parts=(("nh", "sg13g2_o21ai_1", ("nh", "A", "B", "Q", "VDD", "VSS")),
               ("h", "sg13g2_inv_1", ("h", "nh", "VDD", "VSS")),
               ("g", "sg13g2_a21o_1", ("g", "A", "B", "h", "VDD", "VSS")),
               ("q", "sg13g2_and2_1", ("Q", "g", "RN", "VDD", "VSS")))),
    "embias_kitref_c2plus": CellModel(
        "embias_kitref_c2plus", ("A", "B"), "Q", KIT_SUPPLIES, c_element_plus, PLUS_WALK,
        parts=(("nq", "sg13g2_o21ai_1", ("nq", "B", "Q", "A", "VDD", "VSS")),
               ("q", "sg13g2_inv_1", ("Q", "nq", "VDD", "VSS")))),
    "embias_kitref_inv": CellModel(
        "embias_kitref_inv", ("A",), "Y", KIT_SUPPLIES, inverter, INVERTER_WALK, held=(),
        parts=(("y", "sg13g2_inv_1", ("Y", "A", "VDD", "VSS")),)),
    "embias_kitref_nand2": CellModel(
        "embias_kitref_nand2", ("A", "B"), "Y", KIT_SUPPLIES, nand, NAND_WALK, held=(),
        parts=(("y", "sg13g2_nand2_1", ("Y", "A", "B", "VDD", "VSS")),)),
}
KIT_REFERENCE_CORNERS = ("tt", "ss")

CELLS = {
    name: CellModel(name, ("A", "B"), "Q", BODIES, c_element, C_ELEMENT_WALK, reference="embias_kitref_c2")
    for name in ("embias_c2sutherland_1", "embias_c2vanberkel_1", "embias_c2keeper_1")
}
CELLS["embias_c2reset_1"] = CellModel("embias_c2reset_1", ("A", "B", "RN"), "Q", BODIES, c_element_reset, RESET_WALK,
                                      reference="embias_kitref_c2reset")
CELLS["embias_c2plus_1"] = CellModel("embias_c2plus_1", ("A", "B"), "Q", BODIES, c_element_plus, PLUS_WALK,
                                     reference="embias_kitref_c2plus")
CELLS["embias_inv_1"] = CellModel("embias_inv_1", ("A",), "Y", BODIES, inverter, INVERTER_WALK, held=(),
                                  reference="embias_kitref_inv")
CELLS["embias_nand2_1"] = CellModel("embias_nand2_1", ("A", "B"), "Y", BODIES, nand, NAND_WALK, held=(),
                                    reference="embias_kitref_nand2")


def model(name):
    if name in CELLS:
        return CELLS[name]
    if name in KIT_REFERENCES:
        return KIT_REFERENCES[name]
    raise CharacteriseError(f"no cell model {name}")


# STIMULUS

@dataclass(frozen=True)
class Step:
    index: int
    start: float        # s
    stop: float         # s
    pin: str
    rising: bool
    before: tuple       # input vector before the edge
    state: int          # output before the edge
    after_state: int

    @property
    def switches(self):
        return self.state != self.after_state


def walk_edges(cell):
    """(input column, vector before, vector after, output before, output after) of each step of the walk."""
    walk = cell.walk
    first = cell.next_state(walk[0], 0)
    if cell.next_state(walk[0], 1) != first:
        raise CharacteriseError(f"{cell.name}: the walk starts in a state that holds either output")
    edges, state = [], first
    for index in range(1, len(walk)):
        before, after = tuple(walk[index - 1]), tuple(walk[index])
        changed = [k for k in range(len(before)) if before[k] != after[k]]
        if len(changed) != 1:
            raise CharacteriseError(f"{cell.name}: walk step {index} changes {len(changed)} inputs")
        end = cell.next_state(after, state)
        edges.append((changed[0], before, after, state, end))
        state = end
    return edges


def walk_gaps(cell):
    """Arcs of the cell's function and hold edges of its pins that its walk never takes."""
    arcs, holds = set(), set()
    for column, before, after, state, end in walk_edges(cell):
        pin = cell.inputs[column]
        if end != state:
            arcs.add((pin, "rise" if end else "fall", (before, state)))
        else:
            holds.add((pin, "rise" if after[column] else "fall"))
    return sorted(cell.arcs() - arcs), sorted(hold_edges(cell.next_state, cell.inputs) - holds)


def arc_names(cell, arcs):
    return ", ".join(f"{pin} to {cell.output} {edge} from {side_name(side)}" for pin, edge, side in arcs)


def check_walk(cell):
    arcs, holds = walk_gaps(cell)
    if arcs or holds:
        missed = [arc_names(cell, arcs)] if arcs else []
        missed += [f"{pin} {edge} holding {cell.output}" for pin, edge in holds]
        raise CharacteriseError(f"{cell.name}: the walk misses {', '.join(missed)}")


def plan(cell, slew_ns):
    """Edges of the walk at one input transition, with the window each is judged in."""
    ramp = slew_ns / (UPPER - LOWER) * 1e-9
    steps, time = [], FIRST_EDGE_NS * 1e-9
    for index, (column, before, after, state, end) in enumerate(walk_edges(cell), 1):
        settle = SWITCH_SETTLE_NS if end != state else HOLD_SETTLE_NS
        stop = time + ramp + settle * 1e-9
        steps.append(Step(index, time, stop, cell.inputs[column], bool(after[column]), before, state, end))
        time = stop
    return steps, ramp, time


def pwl(cell, steps, ramp, vdd, pin):
    column = cell.inputs.index(pin)
    level = cell.walk[0][column] * vdd
    points = [(0.0, level)]
    for step in steps:
        if step.pin == pin:
            target = vdd if step.rising else 0.0
            points += [(step.start, level), (step.start + ramp, target)]
            level = target
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


# DECKS

def deck_header(cell, corner, title, extracted=EXTRACTED):
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]
    for path in cell.netlists(extracted):
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
        lines.append(f".include {path}")
    if cell.wrapper:
        lines.append(cell.wrapper.rstrip())
    return lines


def instance(cell, corner, suffix, drives):
    """One copy of the cell with sources of its own, so that each copy's currents can be read."""
    lines, nodes = [], []
    for port in cell.ports:
        node = f"{port.lower()}_{suffix}"
        nodes.append(node)
        if port in drives:
            lines.append(f"V{port.lower()}_{suffix} {node} 0 {drives[port]}")
        elif port in cell.supplies:
            lines.append(f"V{port.lower()}_{suffix} {node} 0 {corner.supply(port):g}")
    lines.append(f"X{suffix} {' '.join(nodes)} {cell.name}")
    return lines


def transient_deck(cell, corner, slew_ns, loads, extracted=EXTRACTED):
    steps, ramp, stop = plan(cell, slew_ns)
    lines = deck_header(cell, corner, f"{cell.name} at {corner.name}, input transition {slew_ns} ns", extracted)
    saved = ["time"]
    for k, load in enumerate(loads):
        drives = {pin: f"PWL({pwl(cell, steps, ramp, corner.vdd, pin)})" for pin in cell.inputs}
        lines += instance(cell, corner, k, drives)
        lines.append(f"Cload_{k} {cell.output.lower()}_{k} 0 {load:g}p")
        saved += [f"v({port.lower()}_{k})" for port in cell.inputs + (cell.output,)]
        saved += [f"i(v{port.lower()}_{k})" for port in cell.inputs + cell.supplies if port != "VSS"]
    lines += [
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set filetype=binary",
        f"option {SOLVER_OPTIONS}",
        f"tran {MAX_STEP_NS}n {stop + 0.5e-9:.6e} 0 {MAX_STEP_NS}n",
        f"write transient.raw {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", steps, saved


def leakage_deck(cell, corner, extracted=EXTRACTED):
    states = cell.legal_states()
    lines = deck_header(cell, corner, f"{cell.name} leakage at {corner.name}", extracted)
    saved = []
    for k, (vector, state) in enumerate(states):
        drives = {pin: f"{level * corner.vdd:g}" for pin, level in zip(cell.inputs, vector)}
        lines += instance(cell, corner, k, drives)
        # A node set on the output alone let a hold state fall into the other one, so the loop's inner nodes get one too.
        lines.append(f".nodeset v({cell.output.lower()}_{k})={state * corner.vdd:g}")
        for node, level in cell.held:
            lines.append(f".nodeset v(x{k}.{node})={level(vector, state) * corner.vdd:g}")
        saved += [f"v({cell.output.lower()}_{k})"]
        saved += [f"i(v{port.lower()}_{k})" for port in cell.inputs + cell.supplies if port != "VSS"]
    lines += [".control", "set num_threads=1", "set filetype=binary", "op",
              f"write leakage.raw {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, saved


# RUNS

_worker_folder = None


def _start_worker(folders):
    global _worker_folder
    _worker_folder = Path(folders.get())


def worker_folder():
    if _worker_folder is None:
        raise CharacteriseError("no run folder: not inside a worker of run_all")
    return _worker_folder


def simulate(folder, deck, raw_name, expected, least_points=2):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    raw = folder / raw_name
    if raw.exists():
        raw.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if "PDK_ROOT" not in env:
        raise CharacteriseError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on the PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"ngspice failed in {folder} (exit {result.returncode}): "
                                f"{'; '.join(errors[:3]) or log[-400:]}")
    return spiceraw.read(raw, expected, least_points)


def measure_transient(cell, corner, slew_ns, loads, steps, vectors):
    """Per load and step: delay, transition, input charge and supply energy."""
    time = vectors["time"]
    vdd = corner.vdd
    rows = []
    for k, load in enumerate(loads):
        output = vectors[f"v({cell.output.lower()}_{k})"]
        for step in steps:
            pin = step.pin.lower()
            record = {"load": k, "step": step.index, "pin": step.pin, "rising": step.rising,
                      "switches": step.switches, "before": list(step.before), "state": step.state}
            target = step.after_state * vdd
            if not waveform.settled(time, output, target, vdd, step.stop):
                raise CharacteriseError(f"{cell.name} at {corner.name}, {slew_ns} ns, {load} pF: "
                                        f"{cell.output} has not settled at {target:g} V by the end of step {step.index}")
            if step.switches:
                delay, transition = waveform.delay_and_transition(
                    time, vectors[f"v({pin}_{k})"], output, vdd, step.start, step.stop,
                    step.rising, bool(step.after_state), LOWER, UPPER, MIDDLE)
                record["delay_ns"], record["transition_ns"] = delay * 1e9, transition * 1e9
            charge = -waveform.integral(time, vectors[f"i(v{pin}_{k})"], step.start, step.stop)
            record["input_charge_pc"] = charge * 1e12
            energy = 0.0
            for port in cell.supplies:
                if port == "VSS":
                    continue
                energy += corner.supply(port) * -waveform.integral(
                    time, vectors[f"i(v{port.lower()}_{k})"], step.start, step.stop)
            record["supply_energy_pj"] = energy * 1e12
            record["window_ns"] = (step.stop - step.start) * 1e9
            rows.append(record)
    return rows


def measure_leakage(cell, corner, states, vectors):
    rows = []
    for k, (vector, state) in enumerate(states):
        level = float(vectors[f"v({cell.output.lower()}_{k})"][0])
        if abs(level - state * corner.vdd) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{cell.name} at {corner.name}: state {vector} with Q = {state} "
                                    f"settled at {level:.3f} V")
        supply = sum(corner.supply(port) * -float(vectors[f"i(v{port.lower()}_{k})"][0])
                     for port in cell.supplies if port != "VSS")
        gate = sum(level_in * corner.vdd * -float(vectors[f"i(v{pin.lower()}_{k})"][0])
                   for pin, level_in in zip(cell.inputs, vector))
        rows.append({"inputs": list(vector), "state": state, "power_pw": supply * 1e12,
                     "input_power_pw": gate * 1e12})
    return rows


def run_task(task):
    kind, cell_name, corner, slew_ns, loads, extracted = task
    cell = model(cell_name)
    if kind == "leakage":
        deck, states, saved = leakage_deck(cell, corner, extracted)
        vectors = simulate(_worker_folder, deck, "leakage.raw", saved, least_points=1)
        return task, measure_leakage(cell, corner, states, vectors)
    deck, steps, saved = transient_deck(cell, corner, slew_ns, loads, extracted)
    vectors = simulate(_worker_folder, deck, "transient.raw", saved)
    return task, measure_transient(cell, corner, slew_ns, loads, steps, vectors)


def run_folder(folder):
    """A folder for ngspice runs, with the kit's .spiceinit beside the decks."""
    folder = Path(folder)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"no {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder)
    return folder


def run_all(tasks, workers, folder, function=run_task):
    folder = Path(folder)
    manager = multiprocessing.Manager()
    folders = manager.Queue()
    for index in range(workers):
        folders.put(str(run_folder(folder / f"worker{index}")))
    with multiprocessing.Pool(workers, initializer=_start_worker, initargs=(folders,)) as pool:
        return list(pool.imap_unordered(function, tasks))


# TABLES

def worst_over_sides(sides):
    """Per point, the greatest delay and the greatest transition over the side states, each taken on its own.

    sides: a list of (delay, transition) array pairs of one shape, one pair per side state.
    """
    if not sides:
        raise CharacteriseError("no side state to take the worst of")
    delays = [np.asarray(d, dtype=float) for d, _ in sides]
    transitions = [np.asarray(t, dtype=float) for _, t in sides]
    if len({table.shape for table in delays + transitions}) != 1:
        raise CharacteriseError("side-state tables differ in shape")
    if any(np.isnan(table).any() for table in delays + transitions):
        raise CharacteriseError("side-state tables hold gaps")
    return np.max(delays, axis=0), np.max(transitions, axis=0)


def bends(index, table, share=BEND_SHARE, floor=BEND_FLOOR_NS):
    """Interior points of one axis where linear interpolation from the neighbours misses by more than share."""
    index, table = np.asarray(index, dtype=float), np.asarray(table, dtype=float)
    found = []
    for i in range(1, len(index) - 1):
        weight = (index[i] - index[i - 1]) / (index[i + 1] - index[i - 1])
        line = table[i - 1] + weight * (table[i + 1] - table[i - 1])
        miss = np.abs(table[i] - line)
        worst = float(np.max(miss / np.maximum(np.abs(table[i]), 1e-30)))
        if worst > share and float(np.max(miss)) > floor:
            found.append((worst, i))
    return [i for _, i in sorted(found, reverse=True)]


def added_points(index, tables, limit=BEND_POINTS_PER_AXIS):
    """Midpoints beside the sharpest bends along the first axis of every table, at most limit of them."""
    scores = {}
    for table in tables:
        for rank, i in enumerate(bends(index, table)):
            scores[i] = min(scores.get(i, rank), rank)
    points = []
    for i in sorted(scores, key=lambda i: scores[i]):
        for left in (i - 1, i):
            middle = round((index[left] + index[left + 1]) / 2, 6)
            if middle not in points and len(points) < limit:
                points.append(middle)
    return sorted(points)


def assemble(cell, corner, slews, loads, transient_rows, leakage_rows):
    """Liberty-ready figures of one cell at one corner from the rows of every run."""
    shape = (len(slews), len(loads))
    leakage = {(tuple(row["inputs"]), row["state"]): row["power_pw"] for row in leakage_rows}
    arcs, charges, passive = {}, {}, {}
    for (slew_index, load_indices), rows in transient_rows:
        for row in rows:
            i, j = slew_index, load_indices[row["load"]]
            vector = list(row["before"])
            vector[cell.inputs.index(row["pin"])] = int(row["rising"])
            end_state = cell.next_state(tuple(vector), row["state"])
            internal = row["supply_energy_pj"] - leakage[(tuple(vector), end_state)] * row["window_ns"] * 1e-9
            edge = "rise" if row["rising"] else "fall"
            if row["switches"]:
                out_edge = "rise" if end_state else "fall"
                if end_state:
                    internal -= loads[j] * corner.vdd ** 2
                side = (tuple(row["before"]), row["state"])
                entry = arcs.setdefault(row["pin"], {}).setdefault(out_edge, {}).setdefault(
                    side, (np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)))
                entry[0][i, j], entry[1][i, j], entry[2][i, j] = row["delay_ns"], row["transition_ns"], internal
            elif j == 0:
                passive.setdefault(row["pin"], {}).setdefault(edge, {}).setdefault(i, []).append(internal)
            if j == 0:
                charges.setdefault(row["pin"], {}).setdefault(edge, []).append(row["input_charge_pc"])
    result = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "bias": {"VBN": corner.supply("VBN"), "VBP": corner.supply("VBP")},
              "slews_ns": list(slews), "loads_pf": list(loads), "arcs": {}, "energy_pj": {},
              "passive_energy_pj": {}, "capacitance_pf": {}, "leakage_pw": []}
    found = {(pin, out_edge, side) for pin, edges in arcs.items() for out_edge, sides in edges.items() for side in sides}
    if found != cell.arcs():
        missing, foreign = sorted(cell.arcs() - found), sorted(found - cell.arcs())
        raise CharacteriseError(f"{cell.name} at {corner.name}: the arcs differ from those of the function "
                                f"(missing: {arc_names(cell, missing) or 'none'}; "
                                f"not in the function: {arc_names(cell, foreign) or 'none'})")
    holds = hold_edges(cell.next_state, cell.inputs)
    for pin in cell.inputs:
        for out_edge in ("rise", "fall"):
            sides = arcs.get(pin, {}).get(out_edge)
            if not sides:
                continue
            ordered = sorted(sides)
            try:
                delay, transition = worst_over_sides([sides[side][:2] for side in ordered])
            except CharacteriseError as error:
                raise CharacteriseError(f"{cell.name} at {corner.name}: {pin} {out_edge}: {error}") from None
            energies = np.array([e for _, _, e in sides.values()])
            if np.isnan(energies).any():
                raise CharacteriseError(f"{cell.name} at {corner.name}: energy of {pin} {out_edge} has gaps")
            result["arcs"].setdefault(pin, {})[out_edge] = {
                "delay_ns": delay.round(6).tolist(), "transition_ns": transition.round(6).tolist(),
                "side_states": [side_name(side) for side in ordered],
                "sides": [{"inputs": list(side[0]), "state": side[1],
                           "delay_ns": sides[side][0].round(6).tolist(),
                           "transition_ns": sides[side][1].round(6).tolist()} for side in ordered]}
            result["energy_pj"].setdefault(pin, {})[out_edge] = np.max(energies, axis=0).round(8).tolist()
        for edge in ("rise", "fall"):
            values = charges.get(pin, {}).get(edge)
            if not values:
                raise CharacteriseError(f"{cell.name} at {corner.name}: no {edge} edge measured on {pin}")
            capacitances = [charge / corner.vdd for charge in values]
            if edge == "fall":
                capacitances = [-c for c in capacitances]
            if min(capacitances) <= 0:
                raise CharacteriseError(f"{cell.name} at {corner.name}: {pin} drew no charge on a {edge} edge")
            result["capacitance_pf"].setdefault(pin, {})[edge] = {
                "mean": round(float(np.mean(capacitances)), 8),
                "range": [round(min(capacitances), 8), round(max(capacitances), 8)]}
            # Only an edge that leaves the output where it is has passive energy. An inverter's input has none.
            if (pin, edge) not in holds:
                continue
            per_slew = passive.get(pin, {}).get(edge, {})
            if sorted(per_slew) != list(range(len(slews))):
                raise CharacteriseError(f"{cell.name} at {corner.name}: hold edges of {pin} miss some slews")
            result["passive_energy_pj"].setdefault(pin, {})[edge] = [
                round(float(np.mean(per_slew[i])), 8) for i in range(len(slews))]
    for (vector, state), power in sorted(leakage.items()):
        result["leakage_pw"].append({"inputs": list(vector), "state": state, "power_pw": round(power, 4)})
    result["input_leakage_pw"] = [{"inputs": row["inputs"], "state": row["state"],
                                   "power_pw": round(row["input_power_pw"], 4)} for row in leakage_rows]
    return result


# FLOW

def refinement(result):
    """Index points to add where the delay or transition tables of one cell and corner bend sharply."""
    arcs = [arc for pin in result["arcs"].values() for arc in pin.values()]
    tables = [np.array(owner[kind]) for arc in arcs for owner in [arc] + arc["sides"]
              for kind in ("delay_ns", "transition_ns")]
    new_slews = [s for s in added_points(result["slews_ns"], tables) if s not in result["slews_ns"]]
    new_loads = [l for l in added_points(result["loads_pf"], [t.T for t in tables]) if l not in result["loads_pf"]]
    return new_slews, new_loads


def characterise(pairs, workers=2, out=OUT, extracted=EXTRACTED, slews=KIT_SLEWS, loads=KIT_LOADS, refine=True):
    """Figures of each (cell, corner) pair, written as build/characterise/CELL/CORNER.json."""
    every_corner = corners()
    for name in dict.fromkeys(name for name, _ in pairs):
        check_walk(model(name))
    unknown = sorted({corner for _, corner in pairs if corner not in every_corner})
    if unknown:
        raise CharacteriseError(f"no corner {', '.join(unknown)} in the limits file")
    out = Path(out)
    grids = {(name, corner): (list(slews), list(loads)) for name, corner in pairs}
    leakage, rows = {}, {key: [] for key in grids}

    def transient(key, slew, chosen_loads):
        return ("transient", key[0], every_corner[key[1]], slew, tuple(chosen_loads), str(extracted))

    def collect(results):
        for task, measured in results:
            key = (task[1], task[2].name)
            if task[0] == "leakage":
                leakage[key] = measured
            else:
                slew_list, load_list = grids[key]
                rows[key].append(((slew_list.index(task[3]), [load_list.index(l) for l in task[4]]), measured))

    def figures_of(key):
        return assemble(model(key[0]), every_corner[key[1]], *grids[key], rows[key], leakage[key])

    tasks = [("leakage", key[0], every_corner[key[1]], None, (), str(extracted)) for key in grids]
    tasks += [transient(key, slew, loads) for key in grids for slew in slews]
    collect(run_all(tasks, workers, out / "run"))
    print(f"{len(tasks)} ngspice runs on the kit's grid")
    figures = {key: figures_of(key) for key in grids}

    # BENDS
    if refine:
        tasks, changed = [], []
        for key, result in figures.items():
            new_slews, new_loads = refinement(result)
            if not new_slews and not new_loads:
                continue
            changed.append(key)
            old_slews, old_loads = grids[key]
            slew_list, load_list = sorted(old_slews + new_slews), sorted(old_loads + new_loads)
            rows[key] = [((slew_list.index(old_slews[i]), [load_list.index(old_loads[j]) for j in js]), measured)
                         for (i, js), measured in rows[key]]
            grids[key] = (slew_list, load_list)
            for slew in slew_list:
                chosen_loads = load_list if slew in new_slews else new_loads
                if chosen_loads:
                    tasks.append(transient(key, slew, chosen_loads))
        if tasks:
            collect(run_all(tasks, workers, out / "run"))
            print(f"{len(tasks)} ngspice runs at added points of {', '.join(f'{c} at {k}' for c, k in changed)}")
            figures.update({key: figures_of(key) for key in changed})

    for (cell_name, corner_name), result in figures.items():
        folder = out / cell_name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{corner_name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return figures


def main():
    # The pool forks after these are set, so every worker runs with them.
    global MAX_STEP_NS, SOLVER_OPTIONS
    parser = argparse.ArgumentParser(description="Characterise the EMBIAS cells on their extracted netlists.")
    parser.add_argument("--cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--corners", nargs="*", default=None)
    parser.add_argument("--kit-reference", action="store_true",
                        help="also characterise the kit references at tt and ss")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder holding CELL.spice")
    parser.add_argument("--no-refine", action="store_true", help="keep the kit's 7 by 7 grid")
    parser.add_argument("--max-step-ns", type=float, default=MAX_STEP_NS)
    parser.add_argument("--solver-options", default=SOLVER_OPTIONS)
    args = parser.parse_args()
    MAX_STEP_NS, SOLVER_OPTIONS = args.max_step_ns, args.solver_options
    corner_names = args.corners or list(corners())
    pairs = [(cell, corner) for cell in args.cells for corner in corner_names]
    if args.kit_reference:
        pairs += [(name, corner) for name in KIT_REFERENCES for corner in KIT_REFERENCE_CORNERS]
    characterise(pairs, args.workers, args.out, args.extracted, refine=not args.no_refine)
    print(f"characterised {len(pairs)} cells and corners under {args.out}")


if __name__ == "__main__":
    main()
