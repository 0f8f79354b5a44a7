import argparse
import re
import sys
from collections import Counter, defaultdict, deque
from dataclasses import dataclass, field
from itertools import islice
from pathlib import Path

from embias.models import characterise
from embias.models.characterise import CELLS

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "block" / "embias_block.v"
MODULE = "embias_block"

TREE_INPUTS = 8
RESET_CELL = "embias_c2reset_1"
PLUS_CELL = "embias_c2plus_1"
RESET = "reset_n"
DONE = "done"
PLUS_IN = "plus_in"
PLUS_OUT = "plus_out"

RING_STAGES = 8
RING_CELL = "embias_c2keeper_1"
INVERTER_CELL = "embias_inv_1"
NAND_CELL = "embias_nand2_1"
ENABLE = "ring_enable"
RING_OUT = "ring_out"
ENABLE_FORMS = ("request", "acknowledge")

WORD = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class BlockError(Exception):
    pass


# NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: dict      # pin to net


@dataclass
class Netlist:
    name: str = MODULE
    ports: dict = field(default_factory=dict)        # port to "input" or "output"
    instances: list = field(default_factory=list)

    def port(self, name, direction):
        if name in self.ports:
            raise BlockError(f"port {name} is declared twice")
        self.ports[name] = direction
        return name

    def place(self, master, name, inputs, output):
        """One cell with its input nets in the order of its model's inputs."""
        if master not in CELLS:
            raise BlockError(f"no cell model {master}")
        cell = CELLS[master]
        if len(inputs) != len(cell.inputs):
            raise BlockError(f"{name}: {master} takes {len(cell.inputs)} inputs, not {len(inputs)}")
        pins = dict(zip(cell.inputs, inputs)) | {cell.output: output}
        self.instances.append(Instance(name, master, pins))
        return output

    @property
    def wires(self):
        nets = (net for instance in self.instances for net in instance.pins.values())
        return [net for net in dict.fromkeys(nets) if net not in self.ports]

    def counts(self):
        return Counter(instance.master for instance in self.instances)


def stem(master):
    """embias_c2sutherland_1 gives sutherland."""
    match = re.fullmatch(r"embias_(?:c2)?([a-z0-9]+)_\d+", master)
    if not match:
        raise BlockError(f"cannot name the nets of {master}")
    return match.group(1)


def symmetric():
    return [name for name, cell in CELLS.items() if cell.next_state is characterise.c_element]


# COMPLETION TREES

def tree(netlist, master, inputs):
    """A balanced tree of two-input C-elements over the inputs, returning its output net."""
    prefix, level = stem(master), 0
    while len(inputs) > 1:
        if len(inputs) % 2:
            raise BlockError(f"a balanced tree cannot take {len(inputs)} inputs at level {level}")
        joins = []
        for index in range(len(inputs) // 2):
            last = len(inputs) == 2
            output = f"{prefix}_done" if last else f"{prefix}_join_{level}_{index}"
            joins.append(netlist.place(master, f"{prefix}_tree_{level}_{index}",
                                       inputs[2 * index:2 * index + 2], output))
        inputs, level = joins, level + 1
    return inputs[0]


def completion_trees(netlist, masters):
    outputs = []
    for master in masters:
        if master not in CELLS:
            raise BlockError(f"no cell model {master}")
        if CELLS[master].next_state is not characterise.c_element:
            raise BlockError(f"{master} is not a symmetric C-element")
        inputs = [netlist.port(f"{stem(master)}_in{k}", "input") for k in range(TREE_INPUTS)]
        outputs.append(tree(netlist, master, inputs))
    return outputs


# RESET CHAIN

def reset_chain(netlist, joins):
    """Resettable C2s in a chain over the tree outputs, the last one driving done."""
    if len(joins) < 2:
        raise BlockError(f"the reset chain needs two tree outputs, not {len(joins)}")
    reset = netlist.port(RESET, "input")
    done = netlist.port(DONE, "output")
    chain = joins[0]
    for index, join in enumerate(joins[1:]):
        output = done if index == len(joins) - 2 else f"reset_join_{index}"
        chain = netlist.place(RESET_CELL, f"reset_chain_{index}", (chain, join, reset), output)
    return chain


# PLUS STAGE

def plus_stage(netlist, done):
    plus = netlist.port(PLUS_IN, "input")
    netlist.place(PLUS_CELL, "plus_stage", (done, plus), netlist.port(PLUS_OUT, "output"))


# RING

def ring(netlist, stages=RING_STAGES, enable_on="request"):
    """Self-timed ring of C2 stages, stage i on c[i-1] and !c[i+1], with NAND2(EN, c[N-1]) as the request of stage 0.

    The last stage takes c[0] uninverted. With enable_on="acknowledge" the NAND2 takes the acknowledge of
    stage 0 instead and every other acknowledge is inverted, which deadlocks.
    """
    if stages < RING_STAGES:
        raise BlockError(f"the ring needs at least {RING_STAGES} stages, not {stages}")
    if enable_on not in ENABLE_FORMS:
        raise BlockError(f"the enable goes on the request or the acknowledge, not {enable_on}")
    enable = netlist.port(ENABLE, "input")
    outputs = [f"ring_stage_{index}" for index in range(stages - 1)] + [netlist.port(RING_OUT, "output")]

    for index, output in enumerate(outputs):
        previous, following = outputs[index - 1], outputs[(index + 1) % stages]
        if index == 0 and enable_on == "request":
            request = netlist.place(NAND_CELL, "ring_nand", (enable, previous), "ring_request")
        else:
            request = previous
        if index == 0 and enable_on == "acknowledge":
            acknowledge = netlist.place(NAND_CELL, "ring_nand", (enable, following), "ring_ack_0")
        elif index == stages - 1 and enable_on == "request":
            acknowledge = following
        else:
            acknowledge = netlist.place(INVERTER_CELL, f"ring_inverter_{index}", (following,),
                                        f"ring_ack_{index}")
        netlist.place(RING_CELL, f"ring_c2_{index}", (request, acknowledge), output)
    return outputs


def ring_block(stages=RING_STAGES, enable_on="request"):
    """The ring alone, for its logic test."""
    netlist = Netlist("embias_ring")
    ring(netlist, stages, enable_on)
    check(netlist)
    return netlist


# BLOCK

def block(trees=None):
    netlist = Netlist()
    joins = completion_trees(netlist, symmetric() if trees is None else trees)
    plus_stage(netlist, reset_chain(netlist, joins))
    ring(netlist)
    check(netlist)
    return netlist


# CHECKS

def problems(netlist):
    """Every net driven exactly once and loaded, every cell pin connected, every name a plain word."""
    found = []
    drivers, loads = defaultdict(list), defaultdict(list)
    for port, direction in netlist.ports.items():
        (drivers if direction == "input" else loads)[port].append(f"port {port}")
    for instance in netlist.instances:
        cell = CELLS.get(instance.master)
        if cell is None:
            found.append(f"{instance.name}: no cell model {instance.master}")
            continue
        for pin in cell.inputs + (cell.output,):
            if pin not in instance.pins:
                found.append(f"{instance.name}: pin {pin} is not connected")
        for pin, net in instance.pins.items():
            if pin == cell.output:
                drivers[net].append(instance.name)
            elif pin in cell.inputs:
                loads[net].append(f"{instance.name}/{pin}")
            else:
                found.append(f"{instance.name}: {instance.master} has no pin {pin}")
    for net in dict.fromkeys([*drivers, *loads]):
        if len(drivers[net]) != 1:
            found.append(f"net {net} has {len(drivers[net])} drivers {drivers[net]}")
        if not loads[net]:
            found.append(f"net {net} drives nothing")

    names = Counter(instance.name for instance in netlist.instances)
    found += [f"instance {name} appears {count} times" for name, count in names.items() if count > 1]
    words = [netlist.name, *netlist.ports, *names, *netlist.wires]
    found += [f"{name} is not a plain name" for name in words if not WORD.fullmatch(name)]
    return found


def check(netlist):
    found = problems(netlist)
    if found:
        raise BlockError(f"{netlist.name}: " + "; ".join(found))


# LOGIC

def levels(netlist, values):
    """Every net of the netlist at its given value, or low."""
    return {net: values.get(net, 0) for net in [*netlist.ports, *netlist.wires]} | values


def events(netlist, values):
    """Output changes one cell at a time, first excited first evaluated, each applied to values as it is given."""
    fanout = defaultdict(list)
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if pin != CELLS[instance.master].output:
                fanout[net].append(instance)
    pending = deque(netlist.instances)
    while pending:
        instance = pending.popleft()
        cell = CELLS[instance.master]
        output = instance.pins[cell.output]
        state = cell.next_state(tuple(values[instance.pins[pin]] for pin in cell.inputs), values[output])
        if state == values[output]:
            continue
        values[output] = state
        yield output, state
        pending.extend(load for load in fanout[output] if load not in pending)


def settle(netlist, values, limit=1000):
    """Evaluates the cells one event at a time until no output moves, from the given net values."""
    values = levels(netlist, values)
    for count, _ in enumerate(events(netlist, values), 1):
        if count > limit:
            raise BlockError(f"{netlist.name} does not settle within {limit} events")
    return values


def run(netlist, values, count):
    """The net values after at most count events, and how often each net toggled."""
    values, toggles = levels(netlist, values), Counter()
    for net, _ in islice(events(netlist, values), count):
        toggles[net] += 1
    return values, toggles


# VERILOG

def verilog(netlist):
    lines = ["// Test block of completion trees, a reset chain, a plus stage and a self-timed ring, "
             "written by embias/block/netlist.py.",
             f"module {netlist.name} (",
             ",\n".join(f"  {port}" for port in netlist.ports),
             ");", ""]
    lines += [f"  {direction} {port};" for port, direction in netlist.ports.items()]
    lines += [""] + [f"  wire {net};" for net in netlist.wires] + [""]
    for instance in netlist.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.master} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(netlist, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog(netlist))
    return path


def read(path):
    """The module of a structural netlist in the form that verilog() writes."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist not found: {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    module = re.fullmatch(r"\s*module\s+(\w+)\s*\(([^()]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not module:
        raise BlockError(f"{path}: not one complete module")
    name, header, body = module.groups()
    order = [port.strip() for port in header.split(",") if port.strip()]
    netlist, declared = Netlist(name), set()
    directions = {}

    statements = body.split(";")
    if statements[-1].strip():
        raise BlockError(f"{path}: no semicolon after {statements[-1].strip()}")
    for statement in (s.strip() for s in statements[:-1]):
        words = statement.split(None, 1)
        if words and words[0] in ("input", "output", "wire"):
            names = [word.strip() for word in words[1].split(",")] if len(words) == 2 else []
            if not names or not all(WORD.fullmatch(word) for word in names):
                raise BlockError(f"{path}: cannot read {statement}")
            for word in names:
                if words[0] != "wire":
                    directions[word] = words[0]
                declared.add(word)
            continue
        cell = re.fullmatch(r"(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\s*\(\s*\w+\s*\)\s*,?)*)\)", statement, re.S)
        if not cell:
            raise BlockError(f"{path}: cannot read {statement}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", cell.group(3)):
            if pin in pins:
                raise BlockError(f"{path}: {cell.group(2)} connects {pin} twice")
            if net not in declared:
                raise BlockError(f"{path}: {cell.group(2)} uses undeclared net {net}")
            pins[pin] = net
        netlist.instances.append(Instance(cell.group(2), cell.group(1), pins))

    if set(order) != set(directions):
        raise BlockError(f"{path}: header ports {sorted(order)} differ from the declared {sorted(directions)}")
    netlist.ports = {port: directions[port] for port in order}
    return netlist


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Structural Verilog netlist of the EMBIAS test block.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--tree", action="append", metavar="CELL",
                        help="C-element of a completion tree, repeated (default: every symmetric slice)")
    args = parser.parse_args(argv)
    try:
        netlist = block(args.tree)
        path = write(netlist, args.out)
    except (BlockError, OSError) as error:
        print(f"BLOCK NETLIST ERROR {error}")
        return 2
    counts = ", ".join(f"{count} {master}" for master, count in netlist.counts().items())
    print(f"wrote {path}: {len(netlist.instances)} cells ({counts}), {len(netlist.ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
