from pathlib import Path

import pytest

from embias.block import netlist as blocknet
from embias.block import ring
from embias.block.netlist import ENABLE, RING_OUT, RING_STAGES, BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ONES = (1 << RING_STAGES) - 1
ALTERNATE = int("10" * (RING_STAGES // 2), 2)


@pytest.fixture(scope="module")
def netlist():
    return blocknet.ring_block()


@pytest.fixture(scope="module")
def logic(netlist):
    return ring.analyse(netlist)


@pytest.fixture(scope="module")
def deadlock():
    return ring.analyse(blocknet.ring_block(enable_on="acknowledge"))


# STRUCTURE

def test_ring_cells_and_nets(netlist):
    counts = netlist.counts()
    assert counts == {blocknet.RING_CELL: RING_STAGES, blocknet.NAND_CELL: 1, blocknet.INVERTER_CELL: RING_STAGES - 1}
    assert netlist.ports == {ENABLE: "input", RING_OUT: "output"}
    stages = {instance.name: instance.pins for instance in netlist.instances if instance.master == blocknet.RING_CELL}
    assert stages["ring_c2_0"] == {"A": "ring_request", "B": "ring_ack_0", "Q": "ring_stage_0"}
    assert stages["ring_c2_3"] == {"A": "ring_stage_2", "B": "ring_ack_3", "Q": "ring_stage_3"}
    assert stages["ring_c2_7"] == {"A": "ring_stage_6", "B": "ring_stage_0", "Q": RING_OUT}
    nand = next(instance for instance in netlist.instances if instance.master == blocknet.NAND_CELL)
    assert nand.pins == {"A": ENABLE, "B": RING_OUT, "Y": "ring_request"}


def test_deadlock_form_has_the_same_cells():
    variant = blocknet.ring_block(enable_on="acknowledge")
    assert variant.counts() == blocknet.ring_block().counts()
    stages = {instance.name: instance.pins for instance in variant.instances if instance.master == blocknet.RING_CELL}
    assert stages["ring_c2_0"] == {"A": RING_OUT, "B": "ring_ack_0", "Q": "ring_stage_0"}
    assert stages["ring_c2_7"] == {"A": "ring_stage_6", "B": "ring_ack_7", "Q": RING_OUT}


def test_block_holds_the_same_ring(netlist):
    part = ring.ring_part(blocknet.block())
    assert part.instances == netlist.instances
    assert part.ports == netlist.ports


def test_committed_block_holds_the_ring(netlist):
    part = ring.ring_part(blocknet.read(ROOT / "blocks" / "embias_block.v"))
    assert part.instances == netlist.instances


def test_ring_needs_eight_stages():
    assert blocknet.ring_block(RING_STAGES).counts()[blocknet.RING_CELL] == RING_STAGES
    with pytest.raises(BlockError, match="at least 8 stages"):
        blocknet.ring_block(RING_STAGES - 1)


def test_unknown_enable_form_fails():
    with pytest.raises(BlockError, match="request or the acknowledge"):
        blocknet.ring_block(enable_on="both")


# LOGIC

def test_ring_settles_with_enable_low(logic):
    assert not logic.low_cycles
    assert logic.from_zeros == [ONES]
    assert ONES in logic.settled
    assert 0 < logic.low_events < 100


def test_ring_runs_with_enable_high(logic):
    assert logic.stopping == []
    assert logic.hazards == []
    assert logic.stoppable == []
    assert logic.may_stop == logic.must_stop == 0
    assert logic.short_runs == []
    assert logic.least[1] >= ring.TOGGLES


def test_ring_logic_is_clean(logic):
    assert logic.problems() == []


def test_enable_on_acknowledge_deadlocks(deadlock):
    assert {0, ONES, ALTERNATE, ONES ^ ALTERNATE} == set(deadlock.stopping)
    assert deadlock.may_stop == deadlock.must_stop == len(deadlock.stopping)
    assert len(deadlock.stoppable) == RING_STAGES
    found = deadlock.problems()
    assert any(problem.startswith("with the enable high the ring stops in 4 states") for problem in found)
    assert "from all zeros the ring settles to 00000000, not all ones" in found


def test_toggle_count_just_short_fails(logic):
    stage, count = logic.least
    assert logic.problems(toggles=count) == []
    assert logic.problems(toggles=count + 1) == [f"{stage} toggles {count} times in {logic.events} events, "
                                                 f"fewer than {count + 1}"]


def test_least_toggles_in_both_orders():
    assert ring.least_toggles({"a": 3, "b": 2}, ["a", "b"]) == ("b", 2)
    assert ring.least_toggles({"a": 2, "b": 3}, ["a", "b"]) == ("a", 2)
    assert ring.least_toggles({"a": 2}, ["a", "b"]) == ("b", 0)


def test_fixed_order_takes_the_least_run_in_both_orders(netlist):
    high = ring.Network(netlist, {ENABLE: 1})
    starts = [high.start(ONES), high.start(ONES >> 1)]
    alone = [ring.fixed_order(netlist, high, [start], 40)[0][1] for start in starts]
    assert alone == [3, 2]
    assert ring.fixed_order(netlist, high, starts, 40)[0][1] == 2
    assert ring.fixed_order(netlist, high, starts[::-1], 40)[0][1] == 2


def test_fixed_order_run_that_stops_is_reported(netlist):
    low = ring.Network(netlist, {ENABLE: 0})
    least, short = ring.fixed_order(netlist, low, [low.start(ONES)], 10)
    assert least[1] == 0
    assert short == [(ONES, 0)]


# SEARCH

def test_search_stops_just_past_its_limit(netlist):
    low = ring.Network(netlist, {ENABLE: 0})
    count = len(low.explore(low.starts()))
    assert len(low.explore(low.starts(), limit=count)) == count
    with pytest.raises(BlockError, match=f"more than {count - 1} reachable states"):
        low.explore(low.starts(), limit=count - 1)


def test_longest_run_and_cycles():
    chain = {0: [(0, 1), (1, 2)], 1: [(1, 3)], 2: [], 3: []}
    assert ring.longest(chain) == 2
    assert ring.longest(chain, [0, 2]) == 1
    cycle = {0: [(0, 1)], 1: [(0, 0), (1, 2)], 2: []}
    assert ring.longest(cycle) is None
    assert ring.longest(cycle, [1, 2]) == 1


def test_endless_and_reaching():
    graph = {0: [(0, 1), (1, 3)], 1: [(0, 2)], 2: [(0, 1)], 3: [], 4: [(0, 3)]}
    assert ring.endless(graph) == {0, 1, 2}
    assert ring.reaching(graph, [3]) == {0, 3, 4}


def test_settle_limit_on_the_ring(netlist):
    _, toggles = blocknet.run(netlist, {ENABLE: 0}, 1000)
    count = sum(toggles.values())
    assert count < 1000
    assert blocknet.settle(netlist, {ENABLE: 0}, limit=count)[RING_OUT] == 1
    with pytest.raises(BlockError, match="does not settle"):
        blocknet.settle(netlist, {ENABLE: 0}, limit=count - 1)


def test_running_ring_never_settles(netlist):
    values, toggles = blocknet.run(netlist, {ENABLE: 1}, 500)
    assert sum(toggles.values()) == 500
    with pytest.raises(BlockError, match="does not settle within 1000 events"):
        blocknet.settle(netlist, values)


# INPUTS

def test_missing_enable_level_fails(netlist):
    with pytest.raises(BlockError, match="inputs are"):
        ring.Network(netlist, {})


def test_garbled_enable_level_fails(netlist):
    with pytest.raises(BlockError, match="must be 0 or 1"):
        ring.Network(netlist, {ENABLE: 2})


def test_open_acknowledge_fails():
    with pytest.raises(BlockError, match="ring_c2_3: pin B is not connected"):
        ring.analyse(blocknet.read(CASES / "ring_open_acknowledge.v"))


def test_gate_loop_fails():
    with pytest.raises(BlockError, match="gates do not settle"):
        ring.analyse(blocknet.read(CASES / "ring_gate_loop.v"))


def test_netlist_without_a_ring_fails():
    with pytest.raises(BlockError, match="holds no ring"):
        ring.ring_part(blocknet.read(CASES / "block_clean.v"))


def test_netlist_without_state_fails():
    netlist = blocknet.Netlist("gates", {ENABLE: "input", RING_OUT: "output"})
    netlist.place(blocknet.INVERTER_CELL, "ring_inverter_0", (ENABLE,), RING_OUT)
    with pytest.raises(BlockError, match="holds no state"):
        ring.analyse(netlist)


# COMMAND

def test_command_passes_the_ring(monkeypatch, capsys, logic):
    monkeypatch.setattr(ring, "analyse", lambda netlist, events: logic)
    assert ring.main([]) == 0
    assert "enable low from all zeros: 11111111" in capsys.readouterr().out


def test_command_fails_the_deadlock_form(monkeypatch, capsys, deadlock):
    monkeypatch.setattr(ring, "analyse", lambda netlist, events: deadlock)
    assert ring.main(["--enable-on", "acknowledge"]) == 1
    assert "FAIL with the enable high the ring stops" in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [
    (["--stages", "7"], "at least 8 stages"),
    (["--netlist", str(CASES / "block_no_such.v")], "not found"),
    (["--netlist", str(CASES / "block_truncated.v")], "not one complete module"),
])
def test_command_refuses_bad_input(capsys, argv, message):
    assert ring.main(argv) == 2
    out = capsys.readouterr().out
    assert "RING ERROR" in out and message in out
