import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from embias.block import netlist as blocknet
from embias.block.netlist import DONE, ENABLE, PLUS_IN, PLUS_OUT, RESET, RING_OUT, BlockError
from embias.models import characterise
from embias.models.characterise import CELLS, CellModel

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def block():
    return blocknet.block()


def tree_inputs(netlist):
    names = {f"{blocknet.stem(cell)}_in{k}" for cell in blocknet.symmetric() for k in range(blocknet.TREE_INPUTS)}
    return [port for port in netlist.ports if port in names]


def outputs(netlist):
    return [port for port, direction in netlist.ports.items() if direction == "output"]


def models(netlist):
    return [ROOT / "cells" / f"{master}.v" for master in netlist.counts()]


def outside_ring(netlist):
    return Counter(instance.master for instance in netlist.instances if not instance.name.startswith("ring_"))


# STIMULUS

def sequence(inputs):
    """Input vectors: reset held low, then every input left low and left high last, raised in both orders."""
    level = dict.fromkeys([*inputs, RESET, PLUS_IN, ENABLE], 0)
    steps = []

    def apply(port, value):
        level[port] = value
        steps.append(dict(level))

    for port in inputs + inputs:
        apply(port, 1 - level[port])
    apply(RESET, 1)

    cycle = 0
    for order in (inputs, inputs[::-1]):
        for last in inputs:
            others = [port for port in order if port != last]
            apply(PLUS_IN, cycle % 2)
            for port in others + [last]:
                apply(port, 1)
            apply(PLUS_IN, 1 - cycle % 2)
            for port in others + [last]:
                apply(port, 0)
            cycle += 1

    # reset while done is high
    for port in inputs:
        apply(port, 1)
    apply(RESET, 0)
    for port in inputs:
        apply(port, 0)
    apply(RESET, 1)
    return steps


def expected(inputs, steps):
    """done as one C-element over every tree input, cleared by reset_n, and plus_out after it."""
    done = plus = 0
    found = []
    for vector in steps:
        levels = {vector[port] for port in inputs}
        done = 0 if not vector[RESET] else levels.pop() if len(levels) == 1 else done
        plus = characterise.c_element_plus((done, vector[PLUS_IN]), plus)
        found.append({DONE: done, PLUS_OUT: plus})
    return found


def evaluate(netlist, steps, sensed=(DONE, PLUS_OUT)):
    values, found = {}, []
    for vector in steps:
        values = blocknet.settle(netlist, values | vector)
        found.append({port: values[port] for port in sensed})
    return found


# LOGIC

def test_trees_take_every_symmetric_slice(block):
    trees = [name for name, cell in CELLS.items() if cell.next_state is characterise.c_element]
    counts = outside_ring(block)
    assert len(trees) >= 3
    assert all(counts[name] == 7 for name in trees)
    assert counts["embias_c2reset_1"] == len(trees) - 1
    assert counts["embias_c2plus_1"] == 1
    assert len(tree_inputs(block)) == 8 * len(trees)


def test_ring_joins_the_block(block):
    ring = block.counts() - outside_ring(block)
    assert ring == {blocknet.RING_CELL: 8, blocknet.NAND_CELL: 1, blocknet.INVERTER_CELL: 7}
    assert len(block.instances) == 40
    assert block.ports[ENABLE] == "input" and block.ports[RING_OUT] == "output"


def test_done_is_a_completion_over_every_input(block):
    inputs = tree_inputs(block)
    steps = sequence(inputs)
    found = evaluate(block, steps)
    assert found == expected(inputs, steps)

    # done low under reset, and exactly one rise and one fall per cycle
    assert all(result[DONE] == 0 for vector, result in zip(steps, found) if not vector[RESET])
    rises = sum(1 for before, after in zip(found, found[1:]) if after[DONE] > before[DONE])
    assert rises == 2 * len(inputs) + 1


def test_ring_rests_high_with_enable_low(block):
    steps = sequence(tree_inputs(block))
    assert all(vector[ENABLE] == 0 for vector in steps)
    assert all(result[RING_OUT] == 1 for result in evaluate(block, steps, (RING_OUT,)))


def test_plus_out_takes_every_arc(block):
    inputs = tree_inputs(block)
    found = evaluate(block, sequence(inputs))
    seen = {(a[DONE], a[PLUS_OUT], b[DONE], b[PLUS_OUT]) for a, b in zip(found, found[1:])}
    assert {(0, 0, 1, 1), (0, 0, 1, 0), (1, 0, 1, 1), (1, 1, 0, 0)} <= seen


def test_settle_is_bounded(block):
    vector = dict.fromkeys(tree_inputs(block), 1) | {RESET: 1}
    with pytest.raises(BlockError, match="does not settle"):
        blocknet.settle(block, vector, limit=5)


def chain(stages):
    netlist = blocknet.Netlist("chain")
    net = netlist.port("chain_in", "input")
    for index in range(stages):
        output = netlist.port("chain_out", "output") if index == stages - 1 else f"chain_{index}"
        net = netlist.place(blocknet.INVERTER_CELL, f"chain_inverter_{index}", (net,), output)
    blocknet.check(netlist)
    return netlist


def falling_edge(netlist):
    """The chain settled with its input high, then the input lowered, so each inverter moves exactly once."""
    return blocknet.settle(netlist, {"chain_in": 1}) | {"chain_in": 0}


def test_settle_takes_exactly_its_default_limit():
    netlist = chain(1000)
    _, toggles = blocknet.run(netlist, falling_edge(netlist), 5000)
    assert sum(toggles.values()) == 1000
    values = blocknet.settle(netlist, falling_edge(netlist))
    assert values["chain_out"] == 0 and values["chain_998"] == 1


def test_settle_fails_one_event_past_its_default_limit():
    netlist = chain(1001)
    _, toggles = blocknet.run(netlist, falling_edge(netlist), 5000)
    assert sum(toggles.values()) == 1001
    with pytest.raises(BlockError, match="chain does not settle within 1000 events"):
        blocknet.settle(netlist, falling_edge(netlist))


def test_new_symmetric_slice_joins(monkeypatch):
    extra = CellModel("embias_c2extra_1", ("A", "B"), "Q", characterise.BODIES, characterise.c_element,
                      characterise.C_ELEMENT_WALK)
    monkeypatch.setitem(CELLS, extra.name, extra)
    netlist = blocknet.block()
    assert outside_ring(netlist)[extra.name] == 7
    assert "extra_in7" in netlist.ports
    inputs = tree_inputs(netlist)
    steps = sequence(inputs)
    assert evaluate(netlist, steps) == expected(inputs, steps)


# STRUCTURE

def test_block_is_clean(block):
    assert blocknet.problems(block) == []


def test_written_netlist_reads_back(block, tmp_path):
    path = blocknet.write(block, tmp_path / "embias_block.v")
    assert blocknet.read(path) == block
    text = path.read_text()
    for word in ("VDD", "VSS", "VBN", "VBP", "[", "\\", "assign"):
        assert word not in text


def test_open_tree_input_is_caught():
    found = blocknet.problems(blocknet.read(CASES / "block_open_input.v"))
    assert "tree_1: pin B is not connected" in found
    assert "net c drives nothing" in found


def test_cell_fed_twice_is_caught():
    assert blocknet.problems(blocknet.read(CASES / "block_fed_twice.v")) == ["net b drives nothing"]


def test_two_drivers_are_caught():
    found = blocknet.problems(blocknet.read(CASES / "block_two_drivers.v"))
    assert any(problem.startswith("net done has 2 drivers") for problem in found)


def test_dropped_pin_is_caught(block):
    first = block.instances[0]
    open_pin = blocknet.Instance(first.name, first.master, {"A": first.pins["A"], "Q": first.pins["Q"]})
    broken = blocknet.Netlist(block.name, dict(block.ports), [open_pin] + block.instances[1:])
    with pytest.raises(BlockError, match=f"{first.name}: pin B is not connected"):
        blocknet.check(broken)


def test_small_clean_case_passes():
    assert blocknet.problems(blocknet.read(CASES / "block_clean.v")) == []


def test_truncated_netlist_fails():
    with pytest.raises(BlockError, match="not one complete module"):
        blocknet.read(CASES / "block_truncated.v")


def test_missing_netlist_fails():
    with pytest.raises(BlockError, match="not found"):
        blocknet.read(CASES / "block_no_such.v")


# COMMAND

def test_command_writes_and_counts(tmp_path, capsys):
    path = tmp_path / "block" / "embias_block.v"
    assert blocknet.main(["--out", str(path)]) == 0
    assert path.is_file()
    assert "7 embias_c2sutherland_1" in capsys.readouterr().out


@pytest.mark.parametrize("tree, message", [("embias_c2nothing_1", "no cell model"),
                                           ("embias_c2plus_1", "not a symmetric C-element")])
def test_command_refuses_a_wrong_tree(tmp_path, capsys, tree, message):
    assert blocknet.main(["--out", str(tmp_path / "x.v"), "--tree", tree, "--tree", "embias_c2keeper_1"]) == 2
    assert message in capsys.readouterr().out


def test_command_fails_on_an_unwritable_path(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert blocknet.main(["--out", str(tmp_path / "file" / "x.v")]) == 2
    assert "BLOCK NETLIST ERROR" in capsys.readouterr().out


# ICARUS

# The ring enable stays low in these steps. The cell models run without delays here, so a running
# ring would hold the simulation at one time step and never return.
def test_icarus_agrees_with_the_cell_functions(block, tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    inputs = [port for port, direction in block.ports.items() if direction == "input"]
    sensed = outputs(block)
    steps = sequence(tree_inputs(block))

    connections = [f".{port}(drive[{k}])" for k, port in enumerate(inputs)]
    connections += [f".{port}(sense[{k}])" for k, port in enumerate(sensed)]
    (tmp_path / "block_ports.vh").write_text(",\n".join(connections) + "\n")
    (tmp_path / "vectors.txt").write_text("".join("".join(str(vector[port]) for port in reversed(inputs)) + "\n"
                                                  for vector in steps))
    netlist = blocknet.write(block, tmp_path / "embias_block.v")

    compile_ = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "bench.vvp"), "-I", str(tmp_path),
                               f"-DINPUTS={len(inputs)}", f"-DOUTPUTS={len(sensed)}", f"-DSTEPS={len(steps)}",
                               str(CASES / "block_bench.v"), str(netlist), *map(str, models(block))],
                              capture_output=True, text=True)
    assert compile_.returncode == 0, compile_.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp"), f"+vectors={tmp_path / 'vectors.txt'}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if set(line) <= {"0", "1", "x", "z"} and line]
    assert len(lines) == len(steps), run.stdout[-500:]
    icarus = [{port: int(line[-1 - k]) if line[-1 - k] in "01" else line[-1 - k] for k, port in enumerate(sensed)}
              for line in lines]
    assert icarus == evaluate(block, steps, sensed)
