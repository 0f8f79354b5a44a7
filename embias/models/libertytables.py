import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# Backslash-newline is a line continuation, in and out of strings.
TOKEN = re.compile(r"""
    (?P<space>(?:\s|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.|\\\r?\n)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?!/\*)[^\s{}():;,"\\]+)
""", re.VERBOSE | re.DOTALL)

TRANSITION_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


class LibertyError(Exception):
    pass


# GROUPS

@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text, source):
    starts = [0] + [match.end() for match in re.finditer(r"\n", text)]
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        line = bisect.bisect_right(starts, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: unclosed comment")
            if text[position] == '"':
                raise LibertyError(f"{source}:{line}: unclosed string")
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "string":
            found.append(("string", re.sub(r"\\\r?\n", "", match.group()[1:-1]), line))
        elif kind == "punct":
            found.append((match.group(), match.group(), line))
        elif kind == "word":
            found.append(("word", match.group(), line))
        position = match.end()
    return found


def parse(text, source="<text>"):
    """The top-level groups of a Liberty text."""
    tokens = _tokens(text, source)
    position = 0

    def take(*kinds):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{source}: text ends where {' or '.join(kinds)} was expected")
        token = tokens[position]
        if token[0] not in kinds:
            raise LibertyError(f"{source}:{token[2]}: expected {' or '.join(kinds)}, found {token[1]!r}")
        position += 1
        return token

    def body(group):
        nonlocal position
        while True:
            if position >= len(tokens):
                raise LibertyError(f"{source}:{group.line}: group {group.kind} ({', '.join(group.args)}) "
                                   "is never closed")
            if tokens[position][0] == "}":
                position += 1
                return
            statement(group)

    def statement(parent):
        nonlocal position
        _, name, line = take("word")
        separator = take(":", "(")
        if separator[0] == ":":
            words = []
            while position < len(tokens) and tokens[position][0] in ("word", "string"):
                words.append(tokens[position][1])
                position += 1
            take(";")
            if not words:
                raise LibertyError(f"{source}:{line}: attribute {name} has no value")
            if name in parent.attributes:
                raise LibertyError(f"{source}:{line}: attribute {name} given twice in {parent.kind}")
            parent.attributes[name] = " ".join(words)
            return
        args = []
        while position < len(tokens) and tokens[position][0] != ")":
            args.append(take("word", "string")[1])
            if position < len(tokens) and tokens[position][0] == ",":
                position += 1
        take(")")
        if position < len(tokens) and tokens[position][0] == "{":
            position += 1
            group = Group(name, tuple(args), line)
            body(group)
            parent.groups.append(group)
        else:
            take(";")
            parent.complex.setdefault(name, []).append((tuple(args), line))

    top = Group("", (), 0)
    while position < len(tokens):
        statement(top)
    return top.groups


# TABLES

@dataclass(frozen=True)
class Table:
    where: str
    variables: tuple
    indices: tuple
    values: object      # a number, a row, or rows per index_1 point

    def at(self, transition, load):
        """Bilinear interpolation at an input transition (ns) and a load (pF); no extrapolation."""
        point = []
        for variable, index in zip(self.variables, self.indices):
            if variable in TRANSITION_VARIABLES:
                x, name = transition, "input transition"
            elif variable in LOAD_VARIABLES:
                x, name = load, "load"
            else:
                raise LibertyError(f"{self.where}: variable {variable} is neither a transition nor a load")
            if not index[0] <= x <= index[-1]:
                raise LibertyError(f"{self.where}: {name} {x:g} is outside the table ({index[0]:g} to {index[-1]:g})")
            point.append(x)
        return _interpolate(self.indices, self.values, point)


def _interpolate(indices, values, point):
    if not indices:
        return values
    index, x = indices[0], point[0]
    if len(index) == 1:
        return _interpolate(indices[1:], values[0], point[1:])
    i = min(bisect.bisect_right(index, x), len(index) - 1)
    weight = (x - index[i - 1]) / (index[i] - index[i - 1])
    lower = _interpolate(indices[1:], values[i - 1], point[1:])
    upper = _interpolate(indices[1:], values[i], point[1:])
    return lower + weight * (upper - lower)


def numbers(text, where):
    found = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise LibertyError(f"{where}: {word.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {word.strip()!r} is not a finite number")
        found.append(value)
    return found


def make_table(where, variables, indices, rows):
    """A checked table: increasing indices, and one row of index_2 numbers per index_1 point."""
    variables, indices = tuple(variables), tuple(tuple(float(v) for v in index) for index in indices)
    if len(variables) != len(indices):
        raise LibertyError(f"{where}: {len(variables)} variables for {len(indices)} indices")
    for number, index in enumerate(indices, 1):
        if not index:
            raise LibertyError(f"{where}: index_{number} is empty")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{where}: index_{number} is not increasing")
    if not indices:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{where}: a scalar table needs exactly one value")
        return Table(where, (), (), float(rows[0][0]))
    if len(indices) == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0]):
            raise LibertyError(f"{where}: values hold {sum(len(row) for row in rows)} numbers, "
                               f"index_1 has {len(indices[0])}")
        return Table(where, variables, indices, tuple(float(v) for v in rows[0]))
    if len(indices) > 2:
        raise LibertyError(f"{where}: tables of more than two variables are not read")
    if len(rows) != len(indices[0]):
        raise LibertyError(f"{where}: values have {len(rows)} rows, index_1 has {len(indices[0])}")
    for number, row in enumerate(rows, 1):
        if len(row) != len(indices[1]):
            raise LibertyError(f"{where}: values row {number} has {len(row)} numbers, "
                               f"index_2 has {len(indices[1])}")
    return Table(where, variables, indices, tuple(tuple(float(v) for v in row) for row in rows))


def _table(group, templates, where, source):
    where = f"{source}:{group.line}: {where} {group.kind}"
    if "values" not in group.complex:
        raise LibertyError(f"{where} has no values")
    if len(group.args) != 1:
        raise LibertyError(f"{where} names no template")
    name = group.args[0]
    if name == "scalar":
        variables, defaults = (), {}
    elif name in templates:
        variables, defaults = templates[name]
    else:
        raise LibertyError(f"{where} uses template {name}, which the library does not define")
    indices = []
    for number, _ in enumerate(variables, 1):
        key = f"index_{number}"
        if key in group.complex:
            (args, _), *_ = group.complex[key]
            indices.append(numbers(", ".join(args), f"{where} {key}"))
        elif key in defaults:
            indices.append(defaults[key])
        else:
            raise LibertyError(f"{where} has no {key}, nor has its template")
    (args, _), *_ = group.complex["values"]
    rows = [numbers(row, f"{where} values") for row in args]
    return make_table(where, variables, indices, rows)


def _templates(library, source):
    found = {}
    for group in library.groups:
        if group.kind not in ("lu_table_template", "power_lut_template") or len(group.args) != 1:
            continue
        where = f"{source}:{group.line}: template {group.args[0]}"
        variables, defaults = [], {}
        for number in (1, 2, 3):
            variable = group.attributes.get(f"variable_{number}")
            if variable is None:
                break
            variables.append(variable)
            if f"index_{number}" in group.complex:
                (args, _), *_ = group.complex[f"index_{number}"]
                defaults[f"index_{number}"] = numbers(", ".join(args), f"{where} index_{number}")
        found[group.args[0]] = (tuple(variables), defaults)
    return found


# CELLS

def _condition(text):
    return re.sub(r"\s+", "", text)


@dataclass
class Arc:
    kind: str                   # timing or internal_power
    related_pins: tuple
    when: object
    timing_sense: object
    timing_type: object
    tables: dict
    where: str

    def table(self, name):
        if name not in self.tables:
            raise LibertyError(f"{self.where} has no {name} table")
        return self.tables[name]


@dataclass
class Pin:
    name: str
    cell: str
    direction: object
    attributes: dict
    timings: list
    powers: list
    where: str

    def capacitance(self, edge=None):
        """Input capacitance in pF; rise or fall where the file gives them, else the plain figure."""
        if edge not in (None, "rise", "fall"):
            raise LibertyError(f"{self.where}: edge {edge!r} is neither rise nor fall")
        for key in ([f"{edge}_capacitance"] if edge else []) + ["capacitance"]:
            if key in self.attributes:
                (value,) = numbers(self.attributes[key], f"{self.where} {key}")
                return value
        raise LibertyError(f"{self.where} gives no capacitance")

    def timing(self, related_pin, when=None):
        return _choose(self.timings, related_pin, when, None, f"{self.where}: timing")

    def table(self, related_pin, name, when=None):
        """The named table of the timing group related to related_pin, chosen by when where there are several."""
        return _choose(self.timings, related_pin, when, name, f"{self.where}: timing").table(name)

    def power_table(self, name, related_pin=None, when=None):
        return _choose(self.powers, related_pin, when, name, f"{self.where}: internal_power").table(name)


def _choose(arcs, related_pin, when, name, what):
    """One arc by related pin and when. Without a when, a single candidate or the single unconditional one."""
    related = [arc for arc in arcs if (related_pin in arc.related_pins if related_pin else not arc.related_pins)]
    label = f"related to {related_pin}" if related_pin else "without a related pin"
    if not related:
        raise LibertyError(f"{what}: no group {label}")
    candidates = [arc for arc in related if name is None or name in arc.tables]
    if not candidates:
        raise LibertyError(f"{what}: no {name} table {label}")
    if when is not None:
        chosen = [arc for arc in candidates if arc.when is not None and _condition(arc.when) == _condition(when)]
        if not chosen:
            conditions = ", ".join(f'"{arc.when}"' if arc.when else "none" for arc in candidates)
            raise LibertyError(f'{what}: no group {label} has when "{when}" (conditions: {conditions})')
    elif len(candidates) == 1:
        chosen = candidates
    else:
        chosen = [arc for arc in candidates if arc.when is None]
        if len(chosen) != 1:
            conditions = ", ".join(f'"{arc.when}"' for arc in candidates if arc.when)
            raise LibertyError(f"{what}: {len(candidates)} groups {label}; choose one by its when ({conditions})")
    if len(chosen) > 1:
        raise LibertyError(f'{what}: {len(chosen)} groups {label} have when "{when}"')
    return chosen[0]


@dataclass
class Cell:
    name: str
    attributes: dict
    pins: dict
    where: str

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.where} has no pin {name}")
        return self.pins[name]

    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]


@dataclass
class Library:
    name: str
    path: Path
    attributes: dict
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def number(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.path}: library gives no {key}")
        (value,) = numbers(self.attributes[key], f"{self.path} {key}")
        return value


def _arc(group, templates, cell, pin, source):
    related = tuple(group.attributes.get("related_pin", "").split())
    label = f"{cell}/{pin} {group.kind}" + (f" related to {' '.join(related)}" if related else "")
    when = group.attributes.get("when")
    if when is not None:
        label += f' when "{when}"'
    tables = {}
    for child in group.groups:
        if "values" in child.complex:
            if child.kind in tables:
                raise LibertyError(f"{source}:{child.line}: {label} has two {child.kind} tables")
            tables[child.kind] = _table(child, templates, label, source)
    return Arc(group.kind, related, when, group.attributes.get("timing_sense"),
               group.attributes.get("timing_type"), tables, f"{source}:{group.line}: {label}")


def _check_units(library, source):
    time_unit = library.attributes.get("time_unit")
    if time_unit is not None and time_unit.replace(" ", "").lower() != "1ns":
        raise LibertyError(f"{source}: time_unit is {time_unit}, but tables are read in ns")
    for args, line in library.complex.get("capacitive_load_unit", []):
        if [arg.replace(" ", "").lower() for arg in args] not in (["1", "pf"], ["1.0", "pf"]):
            raise LibertyError(f"{source}:{line}: capacitive_load_unit is {args}, but loads are read in pF")


def read(path):
    """Cells, pins, capacitances and timing and power tables of a Liberty file, in ns and pF."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file not found: {path}")
    groups = parse(path.read_text(), str(path))
    libraries = [group for group in groups if group.kind == "library"]
    if len(groups) != 1 or len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group, found {[group.kind for group in groups]}")
    (library,) = libraries
    _check_units(library, path)
    templates = _templates(library, path)

    cells = {}
    for group in library.children("cell"):
        if len(group.args) != 1:
            raise LibertyError(f"{path}:{group.line}: cell group needs one name")
        name = group.args[0]
        if name in cells:
            raise LibertyError(f"{path}:{group.line}: cell {name} appears twice")
        pins = {}
        for pin_group in group.children("pin"):
            for pin_name in pin_group.args:
                if pin_name in pins:
                    raise LibertyError(f"{path}:{pin_group.line}: pin {pin_name} of {name} appears twice")
                where = f"{path}:{pin_group.line}: {name}/{pin_name}"
                timings = [_arc(child, templates, name, pin_name, path) for child in pin_group.children("timing")]
                powers = [_arc(child, templates, name, pin_name, path)
                          for child in pin_group.children("internal_power")]
                pins[pin_name] = Pin(pin_name, name, pin_group.attributes.get("direction"),
                                     pin_group.attributes, timings, powers, where)
        cells[name] = Cell(name, group.attributes, pins, f"{path}:{group.line}: cell {name}")
    return Library(library.args[0] if library.args else "", path, library.attributes, cells)
