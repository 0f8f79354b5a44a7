import argparse
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from embias.block import netlist as blocknet
from embias.block.netlist import ENABLE, BlockError, Netlist
from embias.models.characterise import CELLS

STATES = 100_000    # reachable states of one search, past which it stops
EVENTS = 200        # events of each fixed-order run with the enable high
TOGGLES = 2         # least toggles of every stage in that run


# STATE GRAPH

class Network:
    """A netlist's cell outputs as bits of one integer state, with its input ports held at given levels.

    Any excited cell may switch next and only one switches per step, so the successors of a state
    cover every order of gate delays.
    """

    def __init__(self, netlist, inputs):
        found = blocknet.problems(netlist)
        if found:
            raise BlockError(f"{netlist.name}: " + "; ".join(found))
        ports = {port for port, direction in netlist.ports.items() if direction == "input"}
        if set(inputs) != ports:
            raise BlockError(f"{netlist.name}: levels given for {sorted(inputs)}, inputs are {sorted(ports)}")
        if any(level not in (0, 1) for level in inputs.values()):
            raise BlockError(f"{netlist.name}: input levels must be 0 or 1, not {inputs}")

        self.netlist, self.inputs = netlist, dict(inputs)
        self.nets = [instance.pins[CELLS[instance.master].output] for instance in netlist.instances]
        self.position = {net: index for index, net in enumerate(self.nets)}
        self.cells = []
        for instance in netlist.instances:
            cell = CELLS[instance.master]
            self.cells.append((cell.next_state, tuple(instance.pins[pin] for pin in cell.inputs)))
        self.stages = [index for index, instance in enumerate(netlist.instances) if CELLS[instance.master].held]
        if not self.stages:
            raise BlockError(f"{netlist.name} holds no state")

    def level(self, state, net):
        return self.inputs[net] if net in self.inputs else state >> self.position[net] & 1

    def target(self, state, index):
        function, inputs = self.cells[index]
        return function(tuple(self.level(state, net) for net in inputs), state >> index & 1)

    def excited(self, state):
        return [index for index in range(len(self.cells)) if self.target(state, index) != state >> index & 1]

    def start(self, stage_levels):
        """The state with the stage outputs at the bits of stage_levels and every gate at its function."""
        state = sum(1 << index for position, index in enumerate(self.stages) if stage_levels >> position & 1)
        gates = [index for index in range(len(self.cells)) if index not in self.stages]
        for _ in range(len(gates) + 1):
            moving = [index for index in gates if self.target(state, index) != state >> index & 1]
            if not moving:
                return state
            for index in moving:
                state ^= 1 << index
        raise BlockError(f"{self.netlist.name}: the gates do not settle between stages")

    def starts(self):
        return [self.start(levels) for levels in range(1 << len(self.stages))]

    def stage_levels(self, state):
        return sum((state >> index & 1) << position for position, index in enumerate(self.stages))

    def explore(self, starts, limit=STATES):
        """Every state reachable from the starts, each with its (switching cell, next state) steps."""
        graph, pending = {}, deque(dict.fromkeys(starts))
        while pending:
            state = pending.popleft()
            if state in graph:
                continue
            if len(graph) == limit:
                raise BlockError(f"{self.netlist.name}: more than {limit} reachable states")
            graph[state] = [(index, state ^ 1 << index) for index in self.excited(state)]
            pending.extend(after for _, after in graph[state] if after not in graph)
        return graph


def longest(graph, states=None):
    """The most steps of any run among the given states (all by default), or None when they hold a cycle."""
    states = set(graph) if states is None else set(states)
    steps = {state: [after for _, after in graph[state] if after in states] for state in states}
    waiting = dict.fromkeys(steps, 0)
    for afters in steps.values():
        for after in afters:
            waiting[after] += 1
    ready = deque(state for state, count in waiting.items() if count == 0)
    depth = dict.fromkeys(steps, 0)
    done = 0
    while ready:
        state = ready.popleft()
        done += 1
        for after in steps[state]:
            depth[after] = max(depth[after], depth[state] + 1)
            waiting[after] -= 1
            if waiting[after] == 0:
                ready.append(after)
    return max(depth.values(), default=0) if done == len(steps) else None


def disabled(network, graph):
    """Steps after which a cell that was excited before them is no longer excited, as (state, switching, disabled)."""
    found = []
    for state, edges in graph.items():
        excited = {index for index, _ in edges}
        for index, after in edges:
            lost = excited - {index} - set(network.excited(after))
            found += [(state, index, other) for other in sorted(lost)]
    return found


def endless(graph):
    """States from which some run never ends."""
    alive = set(graph)
    changed = True
    while changed:
        changed = False
        for state in list(alive):
            if not any(after in alive for _, after in graph[state]):
                alive.discard(state)
                changed = True
    return alive


def reaching(graph, targets):
    """States from which some run reaches one of the targets."""
    back = {state: [] for state in graph}
    for state, edges in graph.items():
        for _, after in edges:
            back[after].append(state)
    found, pending = set(targets), deque(targets)
    while pending:
        for before in back[pending.popleft()]:
            if before not in found:
                found.add(before)
                pending.append(before)
    return found


def settled_from(graph, start):
    reached, pending = {start}, deque([start])
    while pending:
        for _, after in graph[pending.popleft()]:
            if after not in reached:
                reached.add(after)
                pending.append(after)
    return {state for state in reached if not graph[state]}


def word(levels, count):
    """Stage levels as a string, stage 0 first."""
    return "".join(str(levels >> position & 1) for position in range(count))


def least_toggles(toggles, stages):
    """The stage that toggled least and its count, the first such stage on a tie."""
    return min(((stage, toggles.get(stage, 0)) for stage in stages), key=lambda pair: pair[1])


def fixed_order(netlist, network, states, events):
    """A run of the given count of events in the order of blocknet.events from each state, with the network's inputs.

    Gives the stage that toggled least in some run with its count, and the runs that stopped early as
    (stage levels, events taken).
    """
    stages = [network.nets[index] for index in network.stages]
    fewest, short = {}, []
    for state in states:
        values = {net: state >> index & 1 for index, net in enumerate(network.nets)} | network.inputs
        _, toggles = blocknet.run(netlist, values, events)
        taken = sum(toggles.values())
        if taken < events:
            short.append((network.stage_levels(state), taken))
        for stage in stages:
            fewest[stage] = min(fewest.get(stage, toggles[stage]), toggles[stage])
    return least_toggles(fewest, stages), short


# ANALYSIS

@dataclass
class RingLogic:
    name: str
    stages: int
    starts: int = 0
    low_states: int = 0                 # reachable with the enable low, from the starts and the running ring
    low_cycles: bool = False
    low_events: int = 0                 # longest run to a stable state with the enable low
    low_hazards: int = 0                # steps that disable an excited cell with the enable low
    settled: list = field(default_factory=list)      # stage levels of the stable states with the enable low
    from_zeros: list = field(default_factory=list)
    high_states: int = 0                # reachable from the settled states once the enable rises
    stopping: list = field(default_factory=list)     # stable states with the enable high
    hazards: list = field(default_factory=list)      # (switching, disabled) cells with the enable high
    stoppable: list = field(default_factory=list)    # stages that some run stops toggling
    may_stop: int = 0                   # start states from which some run stops
    must_stop: int = 0                  # start states from which every run stops
    events: int = EVENTS
    least: tuple = ("", 0)              # stage that toggled least in a fixed-order run, and its count
    short_runs: list = field(default_factory=list)

    def problems(self, toggles=TOGGLES):
        found = []
        if self.low_cycles:
            found.append("with the enable low some run never settles")
        if self.from_zeros != [(1 << self.stages) - 1]:
            ends = " ".join(word(levels, self.stages) for levels in self.from_zeros) or "nothing"
            found.append(f"from all zeros the ring settles to {ends}, not all ones")
        if self.stopping:
            found.append(f"with the enable high the ring stops in {len(self.stopping)} states, "
                         f"{word(self.stopping[0], self.stages)} first")
        found += [f"with the enable high {switching} disables {other}" for switching, other in self.hazards]
        found += [f"with the enable high some run stops toggling {stage}" for stage in self.stoppable]
        stage, count = self.least
        if count < toggles:
            found.append(f"{stage} toggles {count} times in {self.events} events, fewer than {toggles}")
        found += [f"the fixed-order run from {word(levels, self.stages)} stops after {taken} events"
                  for levels, taken in self.short_runs]
        return found


def analyse(netlist, events=EVENTS, limit=STATES):
    """Runs of the ring under every order of gate delays from every start state of its stages."""
    low, high = Network(netlist, {ENABLE: 0}), Network(netlist, {ENABLE: 1})
    count = len(high.stages)
    logic = RingLogic(netlist.name, count, starts=1 << count, events=events)

    # ENABLE LOW, THEN HIGH
    # The enable falls in every state of the running ring too, so the two searches repeat until
    # the settled states are the same.
    settled, running = [], {}
    while True:
        graph = low.explore([*low.starts(), *running], limit)
        stable = sorted(state for state, edges in graph.items() if not edges)
        if stable == settled:
            break
        settled = stable
        running = high.explore(settled, limit)

    logic.low_states, logic.high_states = len(graph), len(running)
    depth = longest(graph)
    logic.low_cycles = depth is None
    logic.low_events = depth or 0
    logic.low_hazards = len(disabled(low, graph))
    logic.settled = [low.stage_levels(state) for state in settled]
    logic.from_zeros = sorted(low.stage_levels(state) for state in settled_from(graph, low.start(0)))

    logic.stopping = [levels for levels, start in enumerate(high.starts()) if not high.excited(start)]
    logic.hazards = sorted({(high.nets[index], high.nets[other]) for _, index, other in disabled(high, running)})

    # With no cell disabled, an excited stage switches sooner or later. A stage can stop only in a
    # stable state or in a cycle of states in which it is never excited.
    for index in high.stages:
        quiet = [state for state, edges in running.items() if all(cell != index for cell, _ in edges)]
        if any(not running[state] for state in quiet) or longest(running, quiet) is None:
            logic.stoppable.append(high.nets[index])

    logic.least, logic.short_runs = fixed_order(netlist, high, settled, events)

    # DEADLOCK FROM EVERY START
    graph = high.explore(high.starts(), limit)
    may = reaching(graph, [state for state, edges in graph.items() if not edges])
    must = set(graph) - endless(graph)
    logic.may_stop = sum(1 for start in high.starts() if start in may)
    logic.must_stop = sum(1 for start in high.starts() if start in must)
    return logic


def ring_part(netlist):
    """The cells of a block netlist named ring_*, with the block ports that they use."""
    instances = [instance for instance in netlist.instances if instance.name.startswith("ring_")]
    if not instances:
        raise BlockError(f"{netlist.name} holds no ring")
    nets = {net for instance in instances for net in instance.pins.values()}
    ports = {port: direction for port, direction in netlist.ports.items() if port in nets}
    return Netlist(netlist.name, ports, instances)


def report(logic):
    count = logic.stages
    low = "a cycle" if logic.low_cycles else f"every run settles within {logic.low_events} events"
    lines = [f"{logic.name}: {count} stages, {logic.starts} start states, stage levels written from stage 0",
             f"enable low: {logic.low_states} reachable states, {low}, {logic.low_hazards} steps that disable a cell",
             f"enable low settles in {len(logic.settled)} states: "
             + " ".join(word(levels, count) for levels in logic.settled),
             "enable low from all zeros: " + " ".join(word(levels, count) for levels in logic.from_zeros),
             f"enable high: {len(logic.stopping)} stable states, {logic.high_states} states reachable from the "
             f"settled ones, {len(logic.hazards)} disabled cells, {len(logic.stoppable)} stages that a run can stop",
             f"fixed-order runs of {logic.events} events: least toggles {logic.least[1]} ({logic.least[0]})",
             f"start states that can deadlock with the enable high: {logic.may_stop}, that must: {logic.must_stop}"]
    return "\n".join(lines)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic test of the self-timed ring over every start state.")
    parser.add_argument("--netlist", type=Path,
                        help="block netlist whose ring_* cells are taken (default: the ring alone)")
    parser.add_argument("--stages", type=int, default=blocknet.RING_STAGES)
    parser.add_argument("--enable-on", choices=blocknet.ENABLE_FORMS, default="request")
    parser.add_argument("--events", type=int, default=EVENTS)
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            netlist = ring_part(blocknet.read(args.netlist))
        else:
            netlist = blocknet.ring_block(args.stages, args.enable_on)
        logic = analyse(netlist, args.events)
    except BlockError as error:
        print(f"RING ERROR {error}")
        return 2
    print(report(logic))
    found = logic.problems()
    for problem in found:
        print(f"FAIL {problem}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
