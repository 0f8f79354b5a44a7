import argparse
import ast
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from embias.models import characterise, spiceraw, waveform
from embias.study import bodyload, junctions, leakage, stress

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
GDS = ROOT / "build" / "gds"
OUT = ROOT / "build" / "bodycharge"
RAW = "bodycharge.raw"
DEFAULT_CELL = "embias_c2reset_1"

# A pwell strip 1.79 um high has nearly as many square microns as microns of edge, so a swapped area and
# perimeter moves the VBN charge of a leaf by only about 5 percent. The hand charge follows the kit's own
# equations and meets the simulation to well under a tenth of that, which leaves room for a tight share.
AGREEMENT_SHARE = 0.02

# Kit diodes of one leaf: subcircuit, the bias nets on its ports in order, and its instance parameters.
KIT_DIODES = (("dpwdnw", ("VBN", "VBP"), ("aw", "pw")),
              ("ddnwpsub", ("VBP", "0"), ("ab", "pb")))

ACTIVE_LOW = ("RN",)

# TIMELINE (ns)
START_NS = 20.0
RAMP_NS = 100.0
SETTLE_NS = 50.0
TAIL_NS = 5.0       # past the last window, whose end would otherwise fall a rounding error after the last point
MAX_STEP_NS = 0.5
SOLVER_OPTIONS = "reltol=1e-5"

# SPICE temperature model
BOLTZMANN = 1.38064852e-23      # J/K, as ngspice
CHARGE = 1.6021766208e-19       # C, as ngspice
REFERENCE_KELVIN = 300.15
ZERO_CELSIUS = 273.15


class ChargeError(Exception):
    pass


# EXPRESSIONS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkgt])?(?![\w.])")
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
COMPARISONS = {ast.Lt: lambda a, b: a < b, ast.LtE: lambda a, b: a <= b,
               ast.Gt: lambda a, b: a > b, ast.GtE: lambda a, b: a >= b}


def python_numbers(text):
    def plain(match):
        mantissa, exponent, suffix = match.groups()
        return repr(float(mantissa + (exponent or "")) * SUFFIXES.get(suffix, 1.0))
    return NUMBER.sub(plain, text)


def evaluate(text, values):
    """Value of a SPICE parameter expression, with values holding the names it may use."""
    try:
        tree = ast.parse(python_numbers(text.strip()), mode="eval")
    except SyntaxError:
        raise ChargeError(f"cannot parse the expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float | int):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise ChargeError(f"{text!r} uses {node.id}, which is not defined")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub | ast.UAdd):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and len(node.args) == 1 and not node.keywords:
            return FUNCTIONS[node.func.id](walk(node.args[0]))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARISONS:
            return float(COMPARISONS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        raise ChargeError(f"{text!r} holds something other than arithmetic")

    try:
        result = walk(tree)
    except (ArithmeticError, TypeError, ValueError) as error:
        raise ChargeError(f"cannot evaluate {text!r}: {error}") from None
    if isinstance(result, complex) or not math.isfinite(result):
        raise ChargeError(f"{text!r} evaluates to {result}")
    return result


# DIODE LIBRARY

@dataclass
class Subcircuit:
    name: str
    ports: tuple
    params: list = field(default_factory=list)      # (name, expression) in the order given
    body: list = field(default_factory=list)        # statements other than parameters and models
    models: dict = field(default_factory=dict)      # model name to {parameter: expression}


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ChargeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"


def statements(path):
    """Words of each logical line of a SPICE file, lower case, with settings written name=value."""
    try:
        lines = [text for _, text in stress.cards(path)]
    except stress.StressError as error:
        raise ChargeError(str(error)) from None
    words = []
    for line in lines:
        try:
            words.append(shlex.split(re.sub(r"\s*=\s*", "=", line.lower())))
        except ValueError as error:
            raise ChargeError(f"cannot split {line!r}: {error}") from None
    return words


def assignments(words, where):
    found = []
    for word in words:
        name, sign, expression = word.partition("=")
        if not sign or not name or not expression:
            raise ChargeError(f"{where}: {word!r} is not a name=value setting")
        found.append((name, expression))
    return found


def read_library(path):
    """Subcircuits of a SPICE diode library, with their parameters, models and statements."""
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"no diode library {path}")
    found, current = {}, None
    for words in statements(path):
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise ChargeError(f"{path}: subcircuit {words[1:2]} opens inside {current.name}")
            if len(words) < 3:
                raise ChargeError(f"{path}: a .subckt line names no subcircuit or ports")
            current = Subcircuit(words[1], tuple(words[2:]))
        elif keyword == ".ends":
            if current is None or (len(words) > 1 and words[1] != current.name):
                raise ChargeError(f"{path}: {' '.join(words)} closes no open subcircuit")
            found[current.name] = current
            current = None
        elif current is None:
            continue
        elif keyword in (".param", ".params"):
            current.params += assignments(words[1:], f"{path}: {current.name}")
        elif keyword == ".model":
            if len(words) < 3 or words[2] != "d":
                raise ChargeError(f"{path}: {current.name}: {' '.join(words[:3])} is not a diode model")
            current.models[words[1]] = dict(assignments(words[3:], f"{path}: model {words[1]}"))
        else:
            current.body.append(words)
    if current is not None:
        raise ChargeError(f"{path}: subcircuit {current.name} has no .ends")
    if not found:
        raise ChargeError(f"{path} defines no subcircuit")
    return found


# KIT JUNCTIONS

@dataclass(frozen=True)
class Junction:
    name: str
    anode: str
    cathode: str
    area: float                 # multiplier of the area terms
    perimeter: float            # multiplier of the sidewall terms
    bottom: tuple               # (cj, mj, vj), or None
    sidewall: tuple             # (cjsw, mjsw, php), or None
    tnom: float                 # C


# Aliases that ngspice accepts for each term, first the name the kit uses.
BOTTOM_NAMES = (("cj", "cjo", "cj0"), ("mj", "m"), ("vj", "pb"))
SIDEWALL_NAMES = (("cjsw", "cjp"), ("mjsw",), ("php",))
UNSUPPORTED = ("tm1", "tm2")


def subcircuit_values(subcircuit, given):
    unknown = sorted(set(given) - {name for name, _ in subcircuit.params})
    if unknown:
        raise ChargeError(f"{subcircuit.name} has no parameter {', '.join(unknown)}")
    values = {}
    for name, expression in subcircuit.params:
        values[name] = given[name] if name in given else evaluate(expression, values)
    return values


def model_value(model, names, values):
    for name in names:
        if name in model:
            return evaluate(model[name], values)
    return None


def term(model, names, values, where):
    """(capacitance, grading, potential) of one term, or None when the model gives it no capacitance."""
    capacitance = model_value(model, names[0], values)
    if not capacitance:
        return None
    grading, potential = (model_value(model, aliases, values) for aliases in names[1:])
    if grading is None or potential is None:
        missing = [aliases[0] for aliases, value in zip(names[1:], (grading, potential)) if value is None]
        raise ChargeError(f"{where} gives {names[0][0]} but no {' or '.join(missing)}")
    if not 0 <= grading < 1 or potential <= 0:
        raise ChargeError(f"{where}: grading {grading:g} and potential {potential:g} give no depletion charge")
    return capacitance, grading, potential


def diode(words, subcircuit, values):
    where = f"{subcircuit.name}: {words[0]}"
    if len(words) < 4:
        raise ChargeError(f"{where} names no two nodes and a model")
    name, anode, cathode, model_name = words[:4]
    if model_name not in subcircuit.models:
        raise ChargeError(f"{where} uses model {model_name}, which {subcircuit.name} does not define")
    model = subcircuit.models[model_name]
    where = f"{where} ({model_name})"
    if evaluate(model.get("level", "1"), values) != 1 or evaluate(model.get("tlevc", "0"), values) != 0:
        raise ChargeError(f"{where}: only level 1 with tlevc 0 is worked out by hand")
    unsupported = [key for key in UNSUPPORTED if key in model and evaluate(model[key], values) != 0]
    if unsupported:
        raise ChargeError(f"{where} sets {', '.join(unsupported)}, which the hand charge leaves out")
    bottom = term(model, BOTTOM_NAMES, values, where)
    sidewall = term(model, SIDEWALL_NAMES, values, where)
    if bottom is None and sidewall is None:
        return None
    settings = dict(assignments(words[4:], where))
    extra = sorted(set(settings) - {"area", "pj"})
    if extra or "area" not in settings or "pj" not in settings:
        raise ChargeError(f"{where} must set exactly area and pj, not {', '.join(sorted(settings)) or 'nothing'}")
    if "tnom" not in model:
        raise ChargeError(f"{where} gives no tnom")
    for node in (anode, cathode):
        if node not in subcircuit.ports:
            raise ChargeError(f"{where} sits on {node}, which is not a port of {subcircuit.name}")
    return Junction(name, anode, cathode, evaluate(settings["area"], values), evaluate(settings["pj"], values),
                    bottom, sidewall, evaluate(model["tnom"], values))


def kit_junctions(library, name, given):
    """Every diode of a kit subcircuit that stores charge, for the given instance parameters."""
    if name not in library:
        raise ChargeError(f"the diode library has no subcircuit {name}")
    subcircuit = library[name]
    values = subcircuit_values(subcircuit, given)
    found, branches = [], []        # each branch: (enclosing branch taken, this branch taken)
    for words in subcircuit.body:
        keyword = words[0]
        taken = all(outer and this for outer, this in branches)
        if keyword == ".if":
            branches.append((taken, bool(evaluate(" ".join(words[1:]), values))))
        elif keyword == ".else" and branches:
            outer, this = branches.pop()
            branches.append((outer, not this))
        elif keyword == ".endif" and branches:
            branches.pop()
        elif keyword.startswith("d"):
            junction = diode(words, subcircuit, values) if taken else None
            if junction is not None:
                found.append(junction)
        else:
            raise ChargeError(f"{name}: unparsed statement {' '.join(words)!r}")
    if branches:
        raise ChargeError(f"{name}: .if without .endif")
    if not found:
        raise ChargeError(f"{name} holds no diode with junction capacitance")
    return found


# HAND CHARGE

def junction_potential_shift(kelvin):
    thermal = BOLTZMANN * kelvin / CHARGE
    gap = 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
    exponent = -gap / (2 * BOLTZMANN * kelvin) + 1.1150877 / (2 * BOLTZMANN * REFERENCE_KELVIN)
    return -2 * thermal * (1.5 * math.log(kelvin / REFERENCE_KELVIN) + CHARGE * exponent)


def at_temperature(capacitance, grading, potential, tnom, temp):
    """Zero-bias capacitance and junction potential at temp, by the SPICE junction temperature model."""
    nominal, kelvin = tnom + ZERO_CELSIUS, temp + ZERO_CELSIUS
    base = (potential - junction_potential_shift(nominal)) / (nominal / REFERENCE_KELVIN)
    capacitance /= 1 + grading * (400e-6 * (nominal - REFERENCE_KELVIN) - (potential - base) / base)
    potential = junction_potential_shift(kelvin) + kelvin / REFERENCE_KELVIN * base
    capacitance *= 1 + grading * (400e-6 * (kelvin - REFERENCE_KELVIN) - (potential - base) / base)
    return capacitance, potential


def depletion_charge(capacitance, grading, potential, volts):
    """Depletion charge on the anode at volts against zero bias: CJ VJ (1 - (1 - V/VJ)^(1-M)) / (1 - M)."""
    if volts > 0:
        raise ChargeError(f"{volts:g} V is forward bias, where the hand formula does not hold")
    return capacitance * potential * (1 - (1 - volts / potential) ** (1 - grading)) / (1 - grading)


def junction_charge(junction, volts_before, volts_after, temp):
    """Charge that flows into the anode while its bias moves from volts_before to volts_after."""
    total = 0.0
    for terms, multiplier in ((junction.bottom, junction.area), (junction.sidewall, junction.perimeter)):
        if terms is None:
            continue
        capacitance, potential = at_temperature(*terms, junction.tnom, temp)
        grading = terms[1]
        total += multiplier * (depletion_charge(capacitance, grading, potential, volts_after)
                               - depletion_charge(capacitance, grading, potential, volts_before))
    return total


@dataclass(frozen=True)
class Move:
    net: str
    before: float
    after: float
    held: float                 # the other bias net

    def levels(self, volts):
        other = "VBP" if self.net == "VBN" else "VBN"
        return {self.net: volts, other: self.held, "0": 0.0}

    def __str__(self):
        return f"{self.net} {self.before:g} to {self.after:g} V"


def moves(corner):
    """VBN from its standby level to its active one with VBP active, then VBP likewise with VBN active."""
    missing = [key for key in ("vbn", "vbp", "vrbn", "vrbp") if key not in corner.params]
    if missing:
        raise ChargeError(f"corner {corner.name} sets no {', '.join(missing)}")
    levels = {key: float(corner.params[key]) for key in ("vbn", "vbp", "vrbn", "vrbp")}
    return (Move("VBN", levels["vrbn"], levels["vbn"], levels["vbp"]),
            Move("VBP", levels["vrbp"], levels["vbp"], levels["vbn"]))


def leaf_diodes(library, figures):
    """(junction, anode net, cathode net) of every charge-storing diode under one leaf's isolation."""
    parameters = figures.spice_parameters()
    placed = []
    for name, nets, keys in KIT_DIODES:
        if name == "dpwdnw" and parameters["aw"] <= 0:
            continue
        if name not in library:
            raise ChargeError(f"the diode library has no subcircuit {name}")
        ports = library[name].ports
        if len(ports) != len(nets):
            raise ChargeError(f"{name} in the diode library has ports {ports}, not {len(nets)}")
        net_of = dict(zip(ports, nets))
        for junction in kit_junctions(library, name, {key: parameters[key] for key in keys}):
            placed.append((junction, net_of[junction.anode], net_of[junction.cathode]))
    return placed


def hand_charge(placed, move, temp):
    """Charge that the moving net's source delivers into the isolation junctions, in C."""
    total = 0.0
    before, after = move.levels(move.before), move.levels(move.after)
    for junction, anode, cathode in placed:
        if move.net not in (anode, cathode):
            continue
        flow = junction_charge(junction, before[anode] - before[cathode], after[anode] - after[cathode], temp)
        total += flow if anode == move.net else -flow
    return total


# SIMULATION
# The diodes give their charge at an operating point, but nothing sums the charge that the extracted leaf's
# transistors and wiring hold on a net. Both copies are therefore read the same way, as the integral of each
# bias source's current over a slow ramp, less the leakage it carries before and after.

def held_state(leaf):
    """Inputs at rest (VSS, or VDD for an active-low reset) and the output the leaf holds there."""
    if not leaf.inputs:
        return (), None
    vector = tuple(1 if pin in ACTIVE_LOW else 0 for pin in leaf.inputs)
    states = [state for known, state in leaf.states if tuple(known) == vector]
    if len(states) != 1:
        raise ChargeError(f"{leaf.name} holds {len(states)} outputs with {state_text(leaf, vector, None)}")
    return vector, states[0]


def state_text(leaf, vector, state):
    pins = " ".join(f"{pin}={level}" for pin, level in zip(leaf.inputs, vector))
    return f"{pins}, {leaf.output}={state}" if state is not None else pins or "no inputs"


def schedule(move_list):
    """(start, window stop) of each measured move in s, the ramp points of VBN and VBP, and the run's stop."""
    ramp, settle = RAMP_NS * 1e-9, SETTLE_NS * 1e-9
    vbn, vbp = move_list
    points = {"VBN": [(0.0, vbn.before)], "VBP": [(0.0, vbn.held)]}
    windows, time = {}, START_NS * 1e-9

    def ramp_to(net, level):
        nonlocal time
        points[net] += [(time, points[net][-1][1]), (time + ramp, level)]
        time += ramp + settle

    windows["VBN"] = (time, time + ramp + settle)
    ramp_to("VBN", vbn.after)
    if vbp.held != vbn.after:
        raise ChargeError(f"VBP moves with VBN at {vbp.held:g} V, but VBN ends at {vbn.after:g} V")
    if vbn.held != vbp.after:
        raise ChargeError(f"VBN moves with VBP at {vbn.held:g} V, but VBP ends at {vbp.after:g} V")
    ramp_to("VBP", vbp.before)
    windows["VBP"] = (time, time + ramp + settle)
    ramp_to("VBP", vbp.after)
    return windows, points, time


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def diode_lines(suffix, parameters):
    vbn, vbp = f"vbn_{suffix}", f"vbp_{suffix}"
    lines = []
    if parameters["aw"] > 0:
        lines.append(f"Xjw_{suffix} {vbn} {vbp} dpwdnw aw={parameters['aw']:.6g} pw={parameters['pw']:.6g}")
    lines.append(f"Xjb_{suffix} {vbp} 0 ddnwpsub ab={parameters['ab']:.6g} pb={parameters['pb']:.6g}")
    return lines


def deck(leaf, corner, figures, move_list, netlist):
    """Two copies on their own sources: the isolation diodes alone, and the extracted leaf with them."""
    _, points, stop = schedule(move_list)
    vector, state = held_state(leaf)
    parameters = figures.spice_parameters()
    lines = [f"* Body charge of {leaf.name} at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".lib cornerDIO.lib dio_{corner.process}",
             f".temp {corner.temp:g}",
             f".include {netlist}",
             "* ISOLATION DIODES ALONE",
             f"Vvbn_iso vbn_iso 0 {pwl(points['VBN'])}",
             f"Vvbp_iso vbp_iso 0 {pwl(points['VBP'])}"]
    lines += diode_lines("iso", parameters)
    lines.append("* LEAF AND ITS DIODES")
    drives = {"VBN": pwl(points["VBN"]), "VBP": pwl(points["VBP"])}
    drives.update({pin: f"{level * corner.vdd:g}" for pin, level in zip(leaf.inputs, vector)})
    lines += characterise.instance(leaf, corner, "leaf", drives)
    if state is not None:
        # A node set on the output alone let a hold state fall into the other one, so the loop's inner nodes get one too.
        lines.append(f".nodeset v({leaf.output.lower()}_leaf)={state * corner.vdd:g}")
        for node, level in leaf.held:
            lines.append(f".nodeset v(xleaf.{node})={level(vector, state) * corner.vdd:g}")
    lines += diode_lines("leaf", parameters)
    saved = saved_vectors(leaf, state)
    lines += [".control",
              "set num_threads=1",
              "set filetype=binary",
              f"option gmin={leakage.GMIN:g} {SOLVER_OPTIONS}",
              f"tran {MAX_STEP_NS}n {stop + TAIL_NS * 1e-9:.6e} 0 {MAX_STEP_NS}n",
              f"write {RAW} {' '.join(saved)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def saved_vectors(leaf, state):
    saved = ["time"] + [f"i(v{net}_{copy})" for copy in ("iso", "leaf") for net in ("vbn", "vbp")]
    if state is not None:
        saved.append(f"v({leaf.output.lower()}_leaf)")
    return saved


def source_charge(vectors, source, start, stop):
    """Charge that a source delivers between start and stop, less the leakage it carries at either end."""
    time, current = vectors["time"], -vectors[f"i({source})"]
    try:
        total = waveform.integral(time, current, start, stop)
    except waveform.WaveformError as error:
        raise ChargeError(f"{source}: {error}") from None
    leakage_current = (np.interp(start, time, current) + np.interp(stop, time, current)) / 2
    return total - float(leakage_current) * (stop - start)


def simulate(leaf, corner, figures, folder, extracted=EXTRACTED):
    """Simulated charge of each move into the diodes alone and into the leaf with its diodes, in C."""
    folder = Path(folder)
    netlist = Path(extracted) / f"{leaf.name}.spice"
    if not netlist.is_file():
        raise ChargeError(f"no extracted netlist {netlist}; run signoff extract first")
    move_list = moves(corner)
    windows, _, _ = schedule(move_list)
    vector, state = held_state(leaf)
    try:
        characterise.run_folder(folder)
    except characterise.CharacteriseError as error:
        raise ChargeError(str(error)) from None
    text = deck(leaf, corner, figures, move_list, netlist.resolve())
    try:
        vectors = characterise.simulate(folder, text, RAW, saved_vectors(leaf, state))
    except (characterise.CharacteriseError, spiceraw.RawError) as error:
        raise ChargeError(str(error)) from None
    if state is not None:
        output = vectors[f"v({leaf.output.lower()}_leaf)"]
        target = state * corner.vdd
        if max(abs(output - target)) > leakage.STATE_TOLERANCE * corner.vdd:
            raise ChargeError(f"{leaf.name} at {corner.name}: {leaf.output} left {target:g} V "
                              f"({state_text(leaf, vector, state)})")
    found = {}
    for move in move_list:
        start, stop = windows[move.net]
        net = move.net.lower()
        found[move.net] = tuple(source_charge(vectors, f"v{net}_{copy}", start, stop) for copy in ("iso", "leaf"))
    return found


# COMPARISON

@dataclass(frozen=True)
class Charges:
    move: Move
    hand: float                 # C, into the net from its source
    isolation: float            # C, simulated, diodes alone
    whole: float                # C, simulated, leaf and diodes

    @property
    def ratio(self):
        return self.isolation / self.hand if self.hand else None

    @property
    def own(self):
        return self.whole - self.isolation

    @property
    def own_share(self):
        return self.own / self.isolation if self.isolation else None


def agrees(charges, share=AGREEMENT_SHARE):
    # A leaf without an isolated PWell has no diode on VBN, and the simulation then reads exactly zero.
    if charges.hand == 0:
        return charges.isolation == 0
    return abs(charges.ratio - 1) <= share


def report(cell, corner, state, rows, share=AGREEMENT_SHARE):
    """Verdict and printed lines: each move's hand and simulated charges, and the leaf's own share."""
    lines = [f"{cell} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), {state}",
             "charge into the net from its source, fC",
             f"{'move':<18} {'hand':>8} {'isolation':>10} {'ratio':>7} {'leaf':>8} {'own':>8} {'own share':>10}"]
    holds = True
    for row in rows:
        ok = agrees(row, share)
        holds &= ok
        ratio = "-" if row.ratio is None else f"{row.ratio:.4f}"
        own_share = "-" if row.own_share is None else f"{row.own_share:+.1%}"
        lines.append(f"{str(row.move):<18} {row.hand * 1e15:>8.4f} {row.isolation * 1e15:>10.4f} {ratio:>7} "
                     f"{row.whole * 1e15:>8.4f} {row.own * 1e15:>8.4f} {own_share:>10}"
                     f"{'' if ok else '  past ' + format(share, '.0%')}")
    verdict = "agree" if holds else "do not agree"
    lines.append(f"hand and simulated isolation charges {verdict} within {share:.0%}")
    return holds, lines


def run(cell, corner_name, folder=OUT, extracted=EXTRACTED, gds=GDS, library=None):
    every_corner = characterise.corners()
    if corner_name not in every_corner:
        raise ChargeError(f"no corner {corner_name} in the limits file")
    corner = every_corner[corner_name]
    if cell not in leakage.LEAVES:
        raise ChargeError(f"no leaf {cell}")
    leaf = leakage.LEAVES[cell]
    figures = junctions.measure(Path(gds) / f"{cell}.gds", cell)
    placed = leaf_diodes(read_library(library or library_path()), figures)
    simulated = simulate(leaf, corner, figures, Path(folder) / f"{cell}_{corner_name}", extracted)
    rows = [Charges(move, hand_charge(placed, move, corner.temp), *simulated[move.net]) for move in moves(corner)]
    return corner, state_text(leaf, *held_state(leaf)), rows


# THE FIFO'S LOAD

def fifo_load(corner_name, folder=OUT, extracted=EXTRACTED, gds=GDS, library=None):
    """Charge of each move on the 4 by 8 FIFO: the isolation junctions by hand, once per contiguous well, and
    each leaf's own charge, simulated, times its count. Returns the corner and rows of (move, isolation, own)
    in C."""
    parsed = read_library(library or library_path())
    try:
        wells = bodyload.wells(gds_folder=gds)
    except bodyload.BodyLoadError as error:
        raise ChargeError(str(error)) from None
    placed = []
    for index, well in enumerate(wells):
        # A PWell well gives the dpwdnw its area and edge, the one substrate well the ddnwpsub.
        pwell = well.kind == "pwell"
        figures = junctions.Junctions(f"well {index}", *((well.area_um2, well.perimeter_um) if pwell else (0.0, 0.0)),
                                      *((0.0, 0.0) if pwell else (well.area_um2, well.perimeter_um)))
        placed += leaf_diodes(parsed, figures)
    corner, own = None, {}
    for cell, count in bodyload.fifo_counts().items():
        corner, _, rows = run(cell, corner_name, folder, extracted, gds, library)
        for row in rows:
            own[row.move.net] = own.get(row.move.net, 0.0) + count * row.own
    return corner, [(move, hand_charge(placed, move, corner.temp), own[move.net]) for move in moves(corner)]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge that moving VBN and VBP takes on one leaf, by hand "
                                                 "from the kit's diode models and simulated on the extracted leaf.")
    parser.add_argument("cell", nargs="?", default=DEFAULT_CELL)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder holding CELL.spice")
    parser.add_argument("--gds", default=str(GDS), help="folder holding CELL.gds")
    parser.add_argument("--fifo", action="store_true", help="the load of the 4 by 8 FIFO's leaves on each net")
    args = parser.parse_args(argv)
    if args.fifo:
        try:
            corner, rows = fifo_load(args.corner, args.out, args.extracted, args.gds)
        except (ChargeError, characterise.CharacteriseError, junctions.JunctionError, OSError) as error:
            print(f"CHARGE ERROR {error}", file=sys.stderr)
            return 2
        print(f"4 by 8 FIFO at {corner.name}: charge into the net from its source")
        for move, isolation, own in rows:
            swing = move.after - move.before
            total = isolation + own
            print(f"{str(move):<18} isolation {isolation * 1e12:8.4f} pC by hand, leaves' own {own * 1e12:8.4f} pC, "
                  f"total {total * 1e12:8.4f} pC, {total / swing * 1e12:.3f} pF over {swing:+.2f} V")
        return 0
    try:
        corner, state, rows = run(args.cell, args.corner, args.out, args.extracted, args.gds)
        holds, lines = report(args.cell, corner, state, rows)
    except (ChargeError, characterise.CharacteriseError, junctions.JunctionError, OSError) as error:
        print(f"CHARGE ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
