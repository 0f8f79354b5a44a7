from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from embias.models import characterise, spiceraw
from embias.models.characterise import CELLS, KIT_REFERENCES, CharacteriseError, Corner
from embias.models.spiceraw import RawError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
SUTHERLAND = CELLS["embias_c2sutherland_1"]
RESET = CELLS["embias_c2reset_1"]
PLUS = CELLS["embias_c2plus_1"]
TT = Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})


# CORNERS

def test_lock_corners_carry_their_bias():
    found = characterise.corners()
    assert set(found) == {"tt", "ss", "tt_standby", "ss_standby"}
    assert found["tt_standby"].supply("VBN") == -0.4
    assert found["ss_standby"].supply("VBP") == pytest.approx(found["ss_standby"].vdd + 0.2)
    assert found["ss"].supply("VBP") == found["ss"].vdd


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "no limits file"),
    ("corners_garbled.toml", "corners_garbled.toml"),
    ("corners_no_vbp.toml", "sets no vbp"),
    ("corners_no_vdd.toml", "incomplete"),
    ("corners_none.toml", "defines no corner"),
])
def test_bad_corner_files_fail(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.corners(CASES / case)


# GRIDS

def test_grids_are_the_kit_delay_template():
    # index_1 and index_2 of TIMING_DELAY_7x7ds1, the same in the kit's typical and slow Liberty files.
    slews = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    loads = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert characterise.KIT_SLEWS == slews
    assert characterise.KIT_LOADS == loads


# WALK

def test_c_element_walk_switches_each_edge_once():
    steps, _, _ = characterise.plan(SUTHERLAND, 0.05)
    arcs = sorted((s.pin, s.after_state) for s in steps if s.switches)
    assert arcs == [("A", 0), ("A", 1), ("B", 0), ("B", 1)]
    holds = sorted((s.pin, s.rising) for s in steps if not s.switches)
    assert holds == [("A", False), ("A", True), ("B", False), ("B", True)]


def test_walk_side_states_are_the_enabling_ones():
    steps, _, _ = characterise.plan(SUTHERLAND, 0.05)
    for step in steps:
        if step.switches:
            other = step.before[1 - SUTHERLAND.inputs.index(step.pin)]
            assert other == step.after_state


def test_walk_step_with_two_edges_fails():
    cell = replace(SUTHERLAND, walk=((0, 0), (1, 1)))
    with pytest.raises(CharacteriseError, match="changes 2 inputs"):
        characterise.plan(cell, 0.05)


def test_walk_from_a_hold_state_fails():
    cell = replace(SUTHERLAND, walk=((0, 1), (1, 1)))
    with pytest.raises(CharacteriseError, match="holds either output"):
        characterise.plan(cell, 0.05)


def test_ramp_is_the_slew_over_the_threshold_span():
    _, ramp, _ = characterise.plan(SUTHERLAND, 0.06)
    assert ramp == pytest.approx(0.1e-9)


def test_c_element_legal_states():
    assert SUTHERLAND.legal_states() == [((0, 0), 0), ((0, 1), 0), ((0, 1), 1),
                                         ((1, 0), 0), ((1, 0), 1), ((1, 1), 1)]


# FUNCTIONS AND THEIR ARCS

def test_reset_low_clears_whatever_the_inputs():
    for vector in characterise.vectors(2):
        for state in (0, 1):
            assert characterise.c_element_reset(vector + (0,), state) == 0
            assert characterise.c_element_reset(vector + (1,), state) == characterise.c_element(vector, state)


def test_plus_truth_table():
    found = {(vector, state): characterise.c_element_plus(vector, state)
             for vector in characterise.vectors(2) for state in (0, 1)}
    assert found == {((0, 0), 0): 0, ((0, 0), 1): 0, ((0, 1), 0): 0, ((0, 1), 1): 0,
                     ((1, 0), 0): 0, ((1, 0), 1): 1, ((1, 1), 0): 1, ((1, 1), 1): 1}


def test_c_element_arcs_come_from_the_enabling_side_states():
    assert SUTHERLAND.arcs() == {("A", "rise", ((0, 1), 0)), ("A", "fall", ((1, 0), 1)),
                                 ("B", "rise", ((1, 0), 0)), ("B", "fall", ((0, 1), 1))}


def test_reset_arcs():
    assert RESET.arcs() == {
        ("A", "rise", ((0, 1, 1), 0)), ("A", "fall", ((1, 0, 1), 1)),
        ("B", "rise", ((1, 0, 1), 0)), ("B", "fall", ((0, 1, 1), 1)),
        ("RN", "rise", ((1, 1, 0), 0)),
        ("RN", "fall", ((1, 1, 1), 1)), ("RN", "fall", ((1, 0, 1), 1)), ("RN", "fall", ((0, 1, 1), 1))}
    assert len(RESET.legal_states()) == 10


def test_plus_input_b_has_a_rise_arc_only():
    assert PLUS.arcs() == {("A", "rise", ((0, 1), 0)), ("A", "fall", ((1, 1), 1)), ("A", "fall", ((1, 0), 1)),
                           ("B", "rise", ((1, 0), 0))}
    assert characterise.hold_edges(PLUS.next_state, PLUS.inputs) == {
        ("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}


def test_arcs_of_a_pin_that_never_switches():
    def follows_a(inputs, state):
        return inputs[0]

    assert characterise.function_arcs(follows_a, ("A", "B")) == {
        ("A", "rise", ((0, 0), 0)), ("A", "rise", ((0, 1), 0)), ("A", "fall", ((1, 0), 1)), ("A", "fall", ((1, 1), 1))}
    assert characterise.hold_edges(follows_a, ("A", "B")) == {("B", "rise"), ("B", "fall")}


@pytest.mark.parametrize("name", sorted(CELLS) + sorted(KIT_REFERENCES))
def test_every_walk_takes_every_arc_and_hold_edge(name):
    cell = characterise.model(name)
    assert characterise.walk_gaps(cell) == ([], [])
    characterise.check_walk(cell)


@pytest.mark.parametrize("name", sorted(KIT_REFERENCES))
def test_each_kit_reference_has_the_function_of_its_cells(name):
    cells = [cell for cell in CELLS.values() if cell.reference == name]
    assert cells
    for cell in cells:
        reference = KIT_REFERENCES[name]
        assert (reference.inputs, reference.output, reference.arcs()) == (cell.inputs, cell.output, cell.arcs())


def test_walk_that_misses_an_arc_fails():
    cell = replace(PLUS, walk=PLUS.walk[:-1])
    with pytest.raises(CharacteriseError, match=r"misses A to Q fall from \[1, 1\] Q=1$"):
        characterise.check_walk(cell)


def test_walk_that_misses_a_hold_edge_fails():
    cell = replace(PLUS, walk=PLUS.walk[2:])
    with pytest.raises(CharacteriseError, match="misses A fall holding Q$"):
        characterise.check_walk(cell)


def test_walk_from_one_side_state_of_several_fails():
    # Q is cleared by B from 01 where the full walk lowers RN, so RN falls from 11 and 10 only.
    walk = RESET.walk[:8] + ((0, 0, 1), (0, 1, 1)) + RESET.walk[10:]
    arcs, _ = characterise.walk_gaps(replace(RESET, walk=walk))
    assert arcs == [("RN", "fall", ((0, 1, 1), 1))]


def test_unknown_cell_fails():
    with pytest.raises(CharacteriseError, match="no cell model embias_nokit"):
        characterise.model("embias_nokit")


def test_kit_reference_wrapper_names_the_kit_cells_in_their_port_order():
    assert KIT_REFERENCES["embias_kitref_c2"].wrapper == (
        ".subckt embias_kitref_c2 A B Q VDD VSS\n"
        "Xnh nh A B Q VDD VSS sg13g2_o21ai_1\n"
        "Xh h nh VDD VSS sg13g2_inv_1\n"
        "Xq Q A B h VDD VSS sg13g2_a21o_1\n"
        ".ends\n")
    assert KIT_REFERENCES["embias_kitref_c2reset"].includes == (
        "sg13g2_o21ai_1", "sg13g2_inv_1", "sg13g2_a21o_1", "sg13g2_and2_1")
    assert "Xnq nq B Q A VDD VSS sg13g2_o21ai_1\n" in KIT_REFERENCES["embias_kitref_c2plus"].wrapper


def test_kit_reference_cells_are_extracted_by_the_makefile():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("KIT_REFERENCE_CELLS"))
    used = {cell for reference in KIT_REFERENCES.values() for cell in reference.includes}
    assert set(line.split(":=")[1].split()) == used


# WORST OVER SIDE STATES

@pytest.mark.parametrize("flip", [False, True])
def test_worst_over_sides_takes_delay_and_transition_each_on_its_own(flip):
    # The side state with the greater delay has the shorter transition at both points.
    slow = (np.array([[0.30, 0.50]]), np.array([[0.040, 0.080]]))
    fast = (np.array([[0.26, 0.45]]), np.array([[0.050, 0.095]]))
    delay, transition = characterise.worst_over_sides([fast, slow] if flip else [slow, fast])
    assert delay.tolist() == [[0.30, 0.50]]
    assert transition.tolist() == [[0.050, 0.095]]


def test_worst_over_no_side_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.worst_over_sides([])


@pytest.mark.parametrize("gap", ["delay", "transition"])
def test_side_state_with_a_gap_fails(gap):
    table = np.array([np.nan, 1.0])
    pair = (table, np.array([1.0, 1.0])) if gap == "delay" else (np.array([1.0, 1.0]), table)
    with pytest.raises(CharacteriseError, match="gaps"):
        characterise.worst_over_sides([(np.array([1.0, 1.0]), np.array([1.0, 1.0])), pair])


@pytest.mark.parametrize("pair", [
    (np.array([1.0, 1.0, 1.0]), np.array([1.0, 1.0, 1.0])),
    (np.array([1.0, 1.0]), np.array([[1.0, 1.0]])),
])
def test_side_states_of_unequal_shapes_fail(pair):
    with pytest.raises(CharacteriseError, match="differ in shape"):
        characterise.worst_over_sides([(np.array([1.0, 1.0]), np.array([1.0, 1.0])), pair])


# BENDS

def test_straight_table_has_no_bend():
    index = [1.0, 2.0, 4.0, 8.0]
    assert characterise.bends(index, np.array([[1.0, 2.0], [2.0, 3.0], [4.0, 5.0], [8.0, 9.0]])) == []


@pytest.mark.parametrize("miss, found", [(0.095, False), (0.105, True)])
def test_bend_just_inside_and_just_past_the_share(miss, found):
    # The middle point sits miss above the line through its neighbours, as a share of itself.
    middle = 1.0 / (1.0 - miss)
    table = np.array([[0.0], [middle], [2.0]])
    assert (characterise.bends([0.0, 1.0, 2.0], table) == [1]) is found


def test_bend_under_the_floor_is_ignored():
    table = np.array([[0.0], [0.0015], [0.0]])
    assert characterise.bends([0.0, 1.0, 2.0], table) == []


def test_added_points_sit_beside_the_sharpest_bend():
    index = [0.0, 1.0, 2.0, 3.0, 4.0]
    table = np.array([[0.0], [0.0], [0.0], [1.0], [2.0]])
    assert characterise.added_points(index, [table]) == [1.5, 2.5]


@pytest.mark.parametrize("first, second", [("sharp at 2", "sharp at 6"), ("sharp at 6", "sharp at 2")])
def test_added_points_rank_a_bend_by_its_best_place_in_any_table(monkeypatch, first, second):
    # Points 2 and 6 are each the sharpest bend of one table and the last of the other, point 4 is second in both.
    ranked = {"sharp at 2": [2, 4, 6], "sharp at 6": [6, 4, 2]}
    monkeypatch.setattr(characterise, "bends", lambda index, table: ranked[table])
    index = [float(i) for i in range(9)]
    assert characterise.added_points(index, [first, second], limit=4) == [1.5, 2.5, 5.5, 6.5]


# MEASUREMENT ERRORS

def test_unsettled_output_fails():
    steps, _, stop = characterise.plan(SUTHERLAND, 0.05)
    time = np.linspace(0.0, stop + 0.5e-9, 2001)
    vectors = {"time": time, "v(a_0)": np.zeros_like(time), "v(b_0)": np.zeros_like(time),
               "v(q_0)": np.full_like(time, 0.6)}
    with pytest.raises(CharacteriseError, match="not settled"):
        characterise.measure_transient(SUTHERLAND, TT, 0.05, (0.001,), steps, vectors)


def test_leakage_state_that_flipped_fails():
    states = SUTHERLAND.legal_states()[:1]
    vectors = {"v(q_0)": np.array([1.2])}
    vectors.update({f"i(v{p}_0)": np.array([0.0]) for p in ("a", "b", "vdd", "vbn", "vbp")})
    with pytest.raises(CharacteriseError, match="settled at 1.200 V"):
        characterise.measure_leakage(SUTHERLAND, TT, states, vectors)


def test_leakage_power_counts_every_supply_at_its_level():
    corner = Corner("tt_standby", "tt", 1.2, 25, {"vbn": -0.4, "vbp": 1.6})
    states = [((1, 1), 1)]
    vectors = {"v(q_0)": np.array([1.2]), "i(va_0)": np.array([-1e-12]), "i(vb_0)": np.array([0.0]),
               "i(vvdd_0)": np.array([-100e-12]), "i(vvbn_0)": np.array([10e-12]),
               "i(vvbp_0)": np.array([-10e-12])}
    (row,) = characterise.measure_leakage(SUTHERLAND, corner, states, vectors)
    assert row["power_pw"] == pytest.approx(120 + 4 + 16)
    assert row["input_power_pw"] == pytest.approx(1.2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.transient_deck(SUTHERLAND, TT, 0.05, (0.001,), extracted=tmp_path)


def test_deck_has_one_thread_and_the_corner_models(tmp_path):
    (tmp_path / "embias_c2sutherland_1.spice").write_text("* empty\n")
    deck, _, _ = characterise.transient_deck(SUTHERLAND, TT, 0.05, (0.001, 0.3), extracted=tmp_path)
    assert "set num_threads=1" in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert "Cload_1 q_1 0 0.3p" in deck


# NGSPICE FAILURES

def test_deck_that_ngspice_refuses_fails(tmp_path):
    deck = "* refused\nX1 a b nosuchcell\n.control\nop\nwrite leakage.raw v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise.simulate(tmp_path, deck, "leakage.raw", ["v(a)"], least_points=1)


def test_run_that_writes_no_raw_file_fails(tmp_path):
    deck = "* no output\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(RawError, match="no raw file"):
        characterise.simulate(tmp_path, deck, "leakage.raw", ["v(a)"], least_points=1)


def test_empty_raw_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="not an ngspice binary raw file"):
        spiceraw.read(tmp_path / "empty.raw")


# INPUT CHARGE

def walk_rows(cell, charge_pc):
    """Transient and leakage rows of one table point along the cell's walk, every edge drawing charge_pc."""
    rows, state = [], cell.next_state(cell.walk[0], 0)
    for before, after in zip(cell.walk, cell.walk[1:]):
        column = next(k for k in range(len(before)) if before[k] != after[k])
        rising = bool(after[column])
        end_state = cell.next_state(after, state)
        rows.append({"load": 0, "pin": cell.inputs[column], "rising": rising, "before": list(before),
                     "state": state, "switches": end_state != state, "delay_ns": 0.1, "transition_ns": 0.05,
                     "input_charge_pc": charge_pc(cell.inputs[column], rising), "supply_energy_pj": 0.01,
                     "window_ns": 2.0})
        state = end_state
    leakage = [{"inputs": list(vector), "state": q, "power_pw": 100.0, "input_power_pw": 0.0}
               for vector, q in cell.legal_states()]
    return [((0, {0: 0}), rows)], leakage


def assembled(charge_pc):
    transient, leakage = walk_rows(SUTHERLAND, charge_pc)
    return characterise.assemble(SUTHERLAND, TT, [0.05], [0.015], transient, leakage)


def test_input_charge_gives_the_pin_capacitance():
    result = assembled(lambda pin, rising: 0.0036 if rising else -0.0024)
    assert result["capacitance_pf"]["A"]["rise"]["mean"] == pytest.approx(0.003)
    assert result["capacitance_pf"]["B"]["fall"]["mean"] == pytest.approx(0.002)


@pytest.mark.parametrize("charge", [0.0, -1e-6])
@pytest.mark.parametrize("pin, edge", [("A", True), ("B", False)])
def test_a_pin_that_draws_no_charge_fails(pin, edge, charge):
    def charge_pc(name, rising):
        if (name, rising) == (pin, edge):
            return charge if rising else -charge
        return 0.0036 if rising else -0.0036

    with pytest.raises(CharacteriseError, match=f"{pin} drew no charge"):
        assembled(charge_pc)


def test_a_pin_that_draws_a_little_charge_passes():
    result = assembled(lambda pin, rising: 1e-6 if rising else -1e-6)
    assert result["capacitance_pf"]["A"]["rise"]["mean"] > 0


# ARCS OF THE ASSEMBLED FIGURES

def test_plus_figures_have_a_rise_arc_from_b_only():
    transient, leakage = walk_rows(PLUS, lambda pin, rising: 0.0036 if rising else -0.0036)
    result = characterise.assemble(PLUS, TT, [0.05], [0.015], transient, leakage)
    assert {pin: sorted(edges) for pin, edges in result["arcs"].items()} == {"A": ["fall", "rise"], "B": ["rise"]}
    assert sorted(result["energy_pj"]["B"]) == ["rise"]
    assert result["arcs"]["A"]["fall"]["side_states"] == ["[1, 0] Q=1", "[1, 1] Q=1"]
    assert sorted(result["passive_energy_pj"]["B"]) == ["fall", "rise"]


def test_reset_figures_take_every_side_state_of_rn():
    transient, leakage = walk_rows(RESET, lambda pin, rising: 0.0036 if rising else -0.0036)
    result = characterise.assemble(RESET, TT, [0.05], [0.015], transient, leakage)
    assert sorted(result["arcs"]["RN"]["fall"]["side_states"]) == ["[0, 1, 1] Q=1", "[1, 0, 1] Q=1", "[1, 1, 1] Q=1"]
    assert len(result["leakage_pw"]) == 10


def test_figures_missing_an_arc_of_the_function_fail():
    transient, leakage = walk_rows(PLUS, lambda pin, rising: 0.0036 if rising else -0.0036)
    rows = transient[0][1]
    transient[0] = (transient[0][0], [row for row in rows if not (row["pin"] == "B" and row["switches"])])
    with pytest.raises(CharacteriseError, match=r"missing: B to Q rise from \[1, 0\] Q=0; not in the function: none"):
        characterise.assemble(PLUS, TT, [0.05], [0.015], transient, leakage)


def test_figures_with_an_arc_outside_the_function_fail():
    transient, leakage = walk_rows(PLUS, lambda pin, rising: 0.0036 if rising else -0.0036)
    hold = next(row for row in transient[0][1] if row["pin"] == "B" and not row["switches"])
    hold["switches"] = True
    with pytest.raises(CharacteriseError, match=r"missing: none; not in the function: B to Q fall from \[0, 0\] Q=0"):
        characterise.assemble(PLUS, TT, [0.05], [0.015], transient, leakage)


# GATES

def test_inverter_figures_have_no_passive_energy():
    cell = CELLS["embias_inv_1"]
    transient, leakage = walk_rows(cell, lambda pin, rising: 0.0036 if rising else -0.0036)
    result = characterise.assemble(cell, TT, [0.05], [0.015], transient, leakage)
    assert sorted(result["arcs"]["A"]) == ["fall", "rise"]
    assert result["passive_energy_pj"] == {}
    assert sorted(result["capacitance_pf"]["A"]) == ["fall", "rise"]
    assert [(row["inputs"], row["state"]) for row in result["leakage_pw"]] == [([0], 1), ([1], 0)]


def test_nand_figures_have_passive_energy_on_both_inputs():
    cell = CELLS["embias_nand2_1"]
    transient, leakage = walk_rows(cell, lambda pin, rising: 0.0036 if rising else -0.0036)
    result = characterise.assemble(cell, TT, [0.05], [0.015], transient, leakage)
    assert {pin: sorted(edges) for pin, edges in result["passive_energy_pj"].items()} == {
        "A": ["fall", "rise"], "B": ["fall", "rise"]}
    assert len(result["leakage_pw"]) == 4


def test_nand_without_a_hold_edge_fails():
    cell = CELLS["embias_nand2_1"]
    transient, leakage = walk_rows(cell, lambda pin, rising: 0.0036 if rising else -0.0036)
    rows = transient[0][1]
    transient[0] = (transient[0][0], [row for row in rows if row["pin"] != "B" or row["switches"]])
    with pytest.raises(CharacteriseError, match="hold edges of B miss some slews"):
        characterise.assemble(cell, TT, [0.05], [0.015], transient, leakage)


@pytest.mark.parametrize("name", ["embias_inv_1", "embias_nand2_1", "embias_kitref_inv", "embias_kitref_nand2"])
def test_gate_walks_take_every_arc_and_hold_edge(name):
    characterise.check_walk(characterise.model(name))


# SIDE STATES IN THE ASSEMBLED FIGURES

RN_FALL_SIDES = ((1, 1, 1), (0, 1, 1), (1, 0, 1))


def reset_rows(figures, slews=1):
    """Rows of the resettable cell at each slew, the RN fall edges taking (delay, transition) of their side state."""
    transient, leakage = walk_rows(RESET, lambda pin, rising: 0.0036 if rising else -0.0036)
    runs = []
    for index in range(slews):
        rows = [dict(row) for row in transient[0][1]]
        for row in rows:
            side = tuple(row["before"])
            if row["pin"] == "RN" and row["switches"] and not row["rising"] and side in figures:
                row["delay_ns"], row["transition_ns"] = figures[side]
        runs.append(((index, {0: 0}), rows))
    return runs, leakage


@pytest.mark.parametrize("flip", [False, True])
def test_reset_default_takes_each_worst_and_sides_keep_their_own(flip):
    slow, fast = (0.30, 0.040), (0.26, 0.050)
    if flip:
        slow, fast = (0.30, 0.050), (0.26, 0.040)
    figures = {(1, 1, 1): slow, (0, 1, 1): fast, (1, 0, 1): (0.27, 0.045)}
    transient, leakage = reset_rows(figures)
    arc = characterise.assemble(RESET, TT, [0.05], [0.015], transient, leakage)["arcs"]["RN"]["fall"]
    assert arc["delay_ns"] == [[0.30]] and arc["transition_ns"] == [[0.050]]
    assert arc["side_states"] == ["[0, 1, 1] Q=1", "[1, 0, 1] Q=1", "[1, 1, 1] Q=1"]
    found = {tuple(side["inputs"]): (side["state"], side["delay_ns"], side["transition_ns"]) for side in arc["sides"]}
    assert found == {vector: (1, [[delay]], [[transition]]) for vector, (delay, transition) in figures.items()}


def test_single_side_state_arcs_keep_their_side():
    transient, leakage = reset_rows({})
    result = characterise.assemble(RESET, TT, [0.05], [0.015], transient, leakage)
    (side,) = result["arcs"]["RN"]["rise"]["sides"]
    assert (side["inputs"], side["state"]) == ([1, 1, 0], 0)
    assert side["delay_ns"] == result["arcs"]["RN"]["rise"]["delay_ns"] == [[0.1]]


def test_side_state_missing_at_one_slew_fails():
    transient, leakage = reset_rows({}, slews=2)
    index, rows = transient[1]
    transient[1] = (index, [row for row in rows if not (row["pin"] == "RN" and row["switches"]
                                                          and tuple(row["before"]) == (0, 1, 1))])
    with pytest.raises(CharacteriseError, match="RN fall: side-state tables hold gaps"):
        characterise.assemble(RESET, TT, [0.05, 0.1], [0.015], transient, leakage)


def refinement_case(side_transition):
    slews, loads = [0.1, 0.2, 0.3, 0.4], [0.001, 0.002]
    straight = [[0.1 * (i + 1), 0.1 * (i + 1) + 0.01] for i in range(len(slews))]
    side = {"inputs": [1, 0], "state": 1, "delay_ns": straight, "transition_ns": side_transition}
    arc = {"delay_ns": straight, "transition_ns": straight, "sides": [side]}
    return {"slews_ns": slews, "loads_pf": loads, "arcs": {"A": {"fall": arc}}}


def test_refinement_finds_a_bend_in_a_side_state_alone():
    bent = [[0.1, 0.11], [0.3, 0.31], [0.3, 0.31], [0.4, 0.41]]
    new_slews, new_loads = characterise.refinement(refinement_case(bent))
    assert new_slews == [0.15, 0.25] and new_loads == []


def test_refinement_of_straight_side_states_adds_nothing():
    straight = [[0.1 * (i + 1), 0.1 * (i + 1) + 0.01] for i in range(4)]
    assert characterise.refinement(refinement_case(straight)) == ([], [])
