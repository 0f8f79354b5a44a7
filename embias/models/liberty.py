import argparse
import json
import re
from pathlib import Path

import numpy as np

from embias.models import characterise
from embias.models.libertytables import LibertyError

ROOT = Path(__file__).resolve().parents[2]
CELLS_WITHOUT_LOGIC = ("embias_ringend", "embias_fill_1")
DEFAULT_CELLS = list(CELLS_WITHOUT_LOGIC) + sorted(characterise.CELLS)

# Rows take the inputs in the model's order. RN low wins in the resettable table.
STATE_TABLES = {
    characterise.c_element: "L L : - : L, H H : - : H, L H : - : N, H L : - : N",
    characterise.c_element_reset: "- - L : - : L, L L H : - : L, H H H : - : H, L H H : - : N, H L H : - : N",
    characterise.c_element_plus: "L - : - : L, H H : - : H, H L : - : N",
}
LEVELS = {"L": (0,), "H": (1,), "-": (0, 1)}
TIMING_KINDS = ("delay_ns", "transition_ns")

# Output functions of the combinational cells over the model's inputs.
FUNCTIONS = {
    characterise.inverter: "!A",
    characterise.nand: "!(A&B)",
}
FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!&*|+()])")


def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
        rows = [f'{pad}    "{numbers(row)}"' for row in values]
        lines.append(f"{pad}  values ( \\")
        lines.append(", \\\n".join(rows) + " \\")
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{numbers(values)}");')
    lines.append(f"{pad}}}")
    return lines


def area_from_lef(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def condition(inputs, vector, output=None, state=None):
    terms = [pin if level else f"!{pin}" for pin, level in zip(inputs, vector)]
    if output is not None:
        terms.append(output if state else f"!{output}")
    return "&".join(terms)


def held_vectors(cell):
    """Input vectors at which the output keeps whichever level it had."""
    return [vector for vector in characterise.vectors(len(cell.inputs))
            if cell.next_state(vector, 0) != cell.next_state(vector, 1)]


def holds_state(cell):
    return bool(held_vectors(cell))


def leakage_condition(cell, vector, state):
    """The when of one leakage state: over the inputs and the output of a cell that holds a state, else the inputs."""
    if holds_state(cell):
        return condition(cell.inputs, vector, cell.output, state)
    return condition(cell.inputs, vector)


def pg_pins():
    lines = []
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VBN", "pwell"), ("VBP", "nwell")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f"      voltage_name : {pin};", "    }"]
    return lines


# STATE TABLE

def state_table(cell):
    """The statetable rows of a cell, checked against its next-state function on every input vector and state."""
    if cell.next_state not in STATE_TABLES:
        raise LibertyError(f"{cell.name}: no statetable for its function")
    text = STATE_TABLES[cell.next_state]
    rows = []
    for row in text.split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(cell.inputs) or len(fields[1]) != 1 or len(fields[2]) != 1 \
                or any(level not in LEVELS for level in fields[0] + fields[1]) or fields[2][0] not in ("L", "H", "N"):
            raise LibertyError(f"{cell.name}: cannot read statetable row {row.strip()!r}")
        rows.append(fields)
    for vector in characterise.vectors(len(cell.inputs)):
        for state in (0, 1):
            outcomes = {state if after == "N" else int(after == "H") for levels, (now,), (after,) in rows
                        if all(bit in LEVELS[level] for bit, level in zip(vector, levels)) and state in LEVELS[now]}
            expected = cell.next_state(vector, state)
            if outcomes != {expected}:
                raise LibertyError(f"{cell.name}: statetable gives {sorted(outcomes) or 'nothing'} for inputs "
                                   f"{list(vector)} and state {state}, the function {expected}")
    return text


# FUNCTION

def evaluate(text, levels, where):
    """Level of a Liberty function: ! for not, & or * for and, | or + for or, over the pins in levels."""
    tokens, position, end = [], 0, len(text.rstrip())
    while position < end:
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{where}: cannot read function {text!r} at {text[position:].strip()!r}")
        tokens.append(match.group(1))
        position = match.end()
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{where}: function {text!r} ends too early")
        position += 1
        return tokens[position - 1]

    def either():
        nonlocal position
        value = both()
        while position < len(tokens) and tokens[position] in ("|", "+"):
            position += 1
            value |= both()
        return value

    def both():
        nonlocal position
        value = single()
        while position < len(tokens) and tokens[position] in ("&", "*"):
            position += 1
            value &= single()
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            if take() != ")":
                raise LibertyError(f"{where}: function {text!r} has an unclosed bracket")
            return value
        if token in ("0", "1"):
            return int(token)
        if token not in levels:
            raise LibertyError(f"{where}: function {text!r} names {token}, which is no input")
        return levels[token]

    value = either()
    if position != len(tokens):
        raise LibertyError(f"{where}: cannot read function {text!r} past {' '.join(tokens[:position])!r}")
    return value


def output_function(cell):
    """The function of a combinational output, checked against the next-state function on every vector and state."""
    held = held_vectors(cell)
    if held:
        raise LibertyError(f"{cell.name}: {cell.output} depends on the held state at inputs {list(held[0])}, "
                           "which a function without a statetable cannot describe")
    if cell.next_state not in FUNCTIONS:
        raise LibertyError(f"{cell.name}: no function string for its function")
    text = FUNCTIONS[cell.next_state]
    for vector in characterise.vectors(len(cell.inputs)):
        value = evaluate(text, dict(zip(cell.inputs, vector)), cell.name)
        for state in (0, 1):
            expected = cell.next_state(vector, state)
            if value != expected:
                raise LibertyError(f"{cell.name}: function {text!r} gives {value} for inputs {list(vector)} "
                                   f"and state {state}, the function {expected}")
    return text


def side_inputs(vector, column):
    """The levels of the other inputs in a side state's vector."""
    return tuple(vector[:column]) + tuple(vector[column + 1:])


def timing_sense(cell, pin, others=None):
    """Positive where every arc of the pin moves the output the way the pin moved, negative where every arc turns it.

    With others, only the arcs from side states whose other inputs are at those levels count.
    """
    column = cell.inputs.index(pin)
    same = {(side[0][column] == 0) == (edge == "rise") for name, edge, side in cell.arcs()
            if name == pin and (others is None or side_inputs(side[0], column) == others)}
    if not same:
        raise LibertyError(f"{cell.name}: {pin} has no arc")
    return "non_unate" if len(same) == 2 else "positive_unate" if same == {True} else "negative_unate"


# CELLS

def figure(figures, where, *keys):
    value = figures
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise LibertyError(f"{where} has no {'.'.join(keys)}")
        value = value[key]
    return value


def checked_table(values, shape, where):
    try:
        found = np.shape(values)
    except ValueError:
        found = "ragged"
    if found != shape:
        raise LibertyError(f"{where} holds a table of shape {found}, the grid is {shape}")
    for value in np.ravel(np.array(values, dtype=object)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise LibertyError(f"{where} holds {value!r}, not a finite number")
    return np.asarray(values, dtype=float)


def side_tables(cell, figures, where, pin, edge, grid):
    """The default delay and transition tables of one arc, and those of each of its side states.

    An arc written before side states were kept has no sides. It is read where the function gives it one side state,
    whose tables are then the default ones.
    """
    expected = {side for name, out_edge, side in cell.arcs() if (name, out_edge) == (pin, edge)}
    arc = figure(figures, where, "arcs", pin, edge)
    label = f"arcs.{pin}.{edge}"
    default = {kind: checked_table(figure(figures, where, "arcs", pin, edge, kind), grid, f"{where} {label}.{kind}")
               for kind in TIMING_KINDS}
    if "sides" not in arc:
        if len(expected) != 1:
            raise LibertyError(f"{where} has no {label}.sides, but {cell.name} moves {cell.output} from "
                               f"{len(expected)} side states there")
        return {next(iter(expected)): default}, default

    sides = {}
    if not isinstance(arc["sides"], list):
        raise LibertyError(f"{where} {label}.sides is not a list")
    for number, entry in enumerate(arc["sides"]):
        entry_label = f"{label}.sides[{number}]"
        try:
            inputs, state = entry["inputs"], entry["state"]
            tables = {kind: checked_table(entry[kind], grid, f"{where} {entry_label}.{kind}") for kind in TIMING_KINDS}
        except (KeyError, TypeError) as error:
            raise LibertyError(f"{where} {entry_label} is not a side state with its tables ({error!r})") from None
        if not isinstance(inputs, list) or any(level not in (0, 1) or isinstance(level, bool)
                                               for level in inputs + [state]):
            raise LibertyError(f"{where} {entry_label} gives inputs {inputs!r} and state {state!r}, not levels")
        side = (tuple(inputs), state)
        if side in sides:
            raise LibertyError(f"{where} {entry_label} repeats side state {characterise.side_name(side)}")
        sides[side] = tables
    if set(sides) != expected:
        missing = ", ".join(characterise.side_name(side) for side in sorted(expected - set(sides))) or "none"
        foreign = ", ".join(characterise.side_name(side) for side in sorted(set(sides) - expected)) or "none"
        raise LibertyError(f"{where}: side states of {label} differ from the function of {cell.name} "
                           f"(missing: {missing}; not in the function: {foreign})")

    # The default arc is what a tool takes without a state, so it must bound every side state.
    for kind in TIMING_KINDS:
        worst = np.max([tables[kind] for tables in sides.values()], axis=0)
        if np.abs(worst - default[kind]).max() > 1e-9:
            raise LibertyError(f"{where} {label}.{kind} is not the worst of its side states")
    return sides, default


def sdf_condition(pins, vector):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in zip(pins, vector))


def timing_group(pin, sense, tables, slews, loads, others=None):
    """One timing group of the output related to pin; others are the levels of the other inputs for a when arc."""
    lines = ["      timing () {", f'        related_pin : "{pin}";']
    if others is not None:
        lines.append(f'        sdf_cond : "{sdf_condition(*others)}";')
    lines += [f"        timing_sense : {sense};", "        timing_type : combinational;"]
    if others is not None:
        lines.append(f'        when : "{condition(*others)}";')
    for edge in ("rise", "fall"):
        if edge in tables:
            lines += table(f"cell_{edge}", "embias_delay", slews, loads, tables[edge]["delay_ns"], 8)
            lines += table(f"{edge}_transition", "embias_delay", slews, loads, tables[edge]["transition_ns"], 8)
    lines.append("      }")
    return lines


def logic_cell(cell, area, figures, where):
    slews, loads = figure(figures, where, "slews_ns"), figure(figures, where, "loads_pf")
    grid = (len(slews), len(loads))

    # ARCS AND STATES
    expected = {(pin, edge) for pin, edge, _ in cell.arcs()}
    found = {(pin, edge) for pin, edges in figure(figures, where, "arcs").items() for edge in edges}
    if found != expected:
        missing = ", ".join(f"{pin} {edge}" for pin, edge in sorted(expected - found)) or "none"
        foreign = ", ".join(f"{pin} {edge}" for pin, edge in sorted(found - expected)) or "none"
        raise LibertyError(f"{where}: arcs differ from the function of {cell.name} "
                           f"(missing: {missing}; not in the function: {foreign})")
    leakage = figure(figures, where, "leakage_pw")
    states = sorted((tuple(row["inputs"]), row["state"]) for row in leakage)
    if states != sorted(cell.legal_states()):
        raise LibertyError(f"{where}: leakage states {states} are not the legal states of {cell.name}")

    sequential = holds_state(cell)
    function = "IQ" if sequential else output_function(cell)

    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.4f};",
             f"    cell_leakage_power : {sum(r['power_pw'] for r in leakage) / len(leakage):.4f};"]
    lines += pg_pins()
    for row in leakage:
        lines += ["    leakage_power () {",
                  f'      when : "{leakage_condition(cell, row["inputs"], row["state"])}";',
                  f"      value : {row['power_pw']:.4f};", "    }"]
    if sequential:
        lines += [f'    statetable ("{" ".join(cell.inputs)}", "IQ") {{', f'      table : "{state_table(cell)}";',
                  "    }", "    pin (IQ) {", '      direction : "internal";', '      internal_node : "IQ";', "    }"]

    # INPUTS
    holds = characterise.hold_edges(cell.next_state, cell.inputs)
    for pin in cell.inputs:
        rise = figure(figures, where, "capacitance_pf", pin, "rise")
        fall = figure(figures, where, "capacitance_pf", pin, "fall")
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_transition : {slews[-1]:g};",
                  f"      capacitance : {(rise['mean'] + fall['mean']) / 2:.6f};",
                  f"      rise_capacitance : {rise['mean']:.6f};",
                  f"      rise_capacitance_range ({rise['range'][0]:.6f}, {rise['range'][1]:.6f});",
                  f"      fall_capacitance : {fall['mean']:.6f};",
                  f"      fall_capacitance_range ({fall['range'][0]:.6f}, {fall['range'][1]:.6f});"]
        # An input edge that always moves the output has its energy in the output's tables instead.
        edges = [edge for edge in ("rise", "fall") if (pin, edge) in holds]
        if edges:
            lines.append("      internal_power () {")
            for edge in edges:
                passive = figure(figures, where, "passive_energy_pj", pin, edge)
                lines += table(f"{edge}_power", "embias_passive", slews, None,
                               checked_table(passive, (len(slews),), f"{where} passive_energy_pj.{pin}.{edge}"), 8)
            lines.append("      }")
        lines.append("    }")

    # OUTPUT
    lines += [f"    pin ({cell.output}) {{", '      direction : "output";', f'      function : "{function}";',
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
              f"      max_capacitance : {loads[-1]:g};"]
    for pin in cell.inputs:
        edges = [edge for edge in ("rise", "fall") if (pin, edge) in expected]
        column = cell.inputs.index(pin)
        others = side_inputs(cell.inputs, column)
        sides, defaults = {}, {}
        for edge in edges:
            sides[edge], defaults[edge] = side_tables(cell, figures, where, pin, edge, grid)

        # When arcs and the default
        if any(len(found) > 1 for found in sides.values()):
            by_levels = {}
            for edge, found in sides.items():
                for (vector, _), tables in found.items():
                    by_levels.setdefault(side_inputs(vector, column), {})[edge] = tables
            for levels in sorted(by_levels, reverse=True):
                lines += timing_group(pin, timing_sense(cell, pin, levels), by_levels[levels], slews, loads,
                                      (others, levels))
        lines += timing_group(pin, timing_sense(cell, pin), defaults, slews, loads)

        # Energy is kept as the worst over the side states only, so internal power stays one group per pin.
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for edge in edges:
            values = figure(figures, where, "energy_pj", pin, edge)
            lines += table(f"{edge}_power", "embias_energy", slews, loads,
                           checked_table(values, grid, f"{where} energy_pj.{pin}.{edge}"), 8)
        lines += ["      }"]
    lines += ["    }", "  }"]
    return lines


def physical(name, area):
    return [f"  cell ({name}) {{", f"    area : {area:.4f};", "    cell_leakage_power : 0;",
            "    dont_touch : true;", "    dont_use : true;"] + pg_pins() + ["  }"]


def library(corner, cells, figures_folder, lef_folder):
    slews, loads = characterise.KIT_SLEWS, characterise.KIT_LOADS
    vbn, vbp = corner.supply("VBN"), corner.supply("VBP")
    lines = [f"library (embias_{corner.name}) {{",
             f'  comment : "EMBIAS cells at {corner.name}, written by embias/models/liberty.py from our own ngspice runs on the netlists of signoff extract";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;",
              f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
              f"  voltage_map (VBN, {vbn:g});", f"  voltage_map (VBP, {vbp:g});",
              f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
              f"  default_operating_conditions : {corner.name};",
              "  lu_table_template (embias_delay) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }",
              "  power_lut_template (embias_energy) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }",
              "  power_lut_template (embias_passive) {", "    variable_1 : input_transition_time;",
              f'    index_1 ("{numbers(slews)}");', "  }"]
    for name in cells:
        area = area_from_lef(Path(lef_folder) / f"{name}.lef")
        if name in CELLS_WITHOUT_LOGIC:
            lines += physical(name, area)
            continue
        if name not in characterise.CELLS:
            raise LibertyError(f"{name} has no cell model")
        path = Path(figures_folder) / name / f"{corner.name}.json"
        if not path.is_file():
            raise LibertyError(f"no characterisation of {name} at {corner.name} ({path})")
        try:
            figures = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: {error}") from None
        if figures.get("corner") != corner.name or figures.get("cell") != name:
            raise LibertyError(f"{path} holds {figures.get('cell')} at {figures.get('corner')}")
        if abs(figures["vdd"] - corner.vdd) > 1e-9 or abs(figures["bias"]["VBN"] - vbn) > 1e-9 \
                or abs(figures["bias"]["VBP"] - vbp) > 1e-9:
            raise LibertyError(f"{path} was run at other supplies than corner {corner.name} now sets")
        lines += logic_cell(characterise.CELLS[name], area, figures, path)
    lines += ["}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write one Liberty library per corner from the characterisation.")
    parser.add_argument("--cells", nargs="*", default=DEFAULT_CELLS)
    parser.add_argument("--figures", default=str(characterise.OUT))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in characterise.corners().values():
        (out / f"embias_{corner.name}.lib").write_text(library(corner, args.cells, args.figures, args.lef))
    print(f"wrote {len(characterise.corners())} Liberty files under {out}")


if __name__ == "__main__":
    main()
