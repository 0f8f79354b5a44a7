from pathlib import Path

import numpy as np
import pytest

from embias.study import leakage
from embias.study.leakage import LEAVES, RAIL, REFERENCES, STANDBY, LeakageError

CASES = Path(__file__).resolve().parent / "cases"
KEEPER = LEAVES["embias_c2keeper_1"]
RINGEND = LEAVES["embias_ringend"]
FIGURES = {"aw": 7.7e-12, "pw": 8.6e-6, "ab": 2.2e-11, "pb": 8.6e-6}
VDD = 1.2
STANDBY_LEVELS = (-0.4, 1.6)


def operating_point(leaf, bias, vector, state, supplies_pa, inputs_pa=0.0, junctions_pa=(0.0, 0.0),
                    output=None, vectors=None):
    """Node voltages and source currents of one instance, as ngspice writes them (a delivering source reads negative)."""
    vectors = {} if vectors is None else vectors
    label = leakage.tag(leaf, bias, leakage.state_name(leaf, vector, state))
    vbn, vbp = (0.0, VDD) if bias == RAIL else STANDBY_LEVELS
    levels = {"VDD": VDD, "VSS": 0.0, "VBN": vbn, "VBP": vbp}
    levels.update({pin: VDD * level for pin, level in zip(leaf.inputs, vector)})
    for port, level in levels.items():
        if port not in leaf.supplies + leaf.inputs:
            continue
        node = f"{port.lower()}_{label}"
        vectors[f"v({node})"] = np.array([level])
        delivered = supplies_pa.get(port, 0.0) if port in leaf.supplies else inputs_pa
        vectors[f"i(v{node})"] = np.array([-delivered * 1e-12])
    if state is not None:
        level = state * VDD if output is None else output
        vectors[f"v({leaf.output.lower()}_{label})"] = np.array([level])
    # The diodes hang from VBP through 0 V sources, so their reverse current reads positive.
    vectors[f"i(vjw_{label})"] = np.array([junctions_pa[0] * 1e-12])
    vectors[f"i(vjb_{label})"] = np.array([junctions_pa[1] * 1e-12])
    return vectors


# DECK

def test_deck_holds_every_state_at_both_biases_and_the_references_at_the_rails():
    text = leakage.bench_deck([KEEPER], {KEEPER.name: FIGURES})
    assert text.splitlines()[0].startswith("Static power")
    assert text.count(" embias_c2keeper_1\n") == 12
    assert text.count(" sg13g2_a21o_1\n") == 6 + 10
    assert text.count(" sg13g2_and2_1\n") == 10
    assert text.count(" sg13g2_inv_1\n") == 6 + 10 + 5 + 2
    assert text.count(" sg13g2_nand2_1\n") == 4
    assert "_standby_" not in "".join(line for line in text.splitlines() if "kitref" in line)
    assert "Xjw_c2keeper_1_standby_a1b0q1 vbn_c2keeper_1_standby_a1b0q1 jw_c2keeper_1_standby_a1b0q1 dpwdnw" in text
    assert "Vvbn_c2keeper_1_standby_a0b0q0 vbn_c2keeper_1_standby_a0b0q0 0 {vrbn}" in text
    assert "Vvbp_c2keeper_1_rail_a0b0q0 vbp_c2keeper_1_rail_a0b0q0 0 {vdd}" in text
    assert "option gmin=1e-18" in text


def test_held_nodes_are_set_opposite_to_the_output():
    text = leakage.bench_deck([KEEPER], {KEEPER.name: FIGURES})
    assert ".nodeset v(q_c2keeper_1_rail_a1b0q1)={1*vdd}" in text
    assert ".nodeset v(xc2keeper_1_rail_a1b0q1.nq)={0*vdd}" in text
    assert ".nodeset v(h_kitref_c2_rail_a0b1q1)={1*vdd}" in text
    assert ".nodeset v(nh_kitref_c2_rail_a0b1q1)={0*vdd}" in text
    assert ".nodeset v(h_kitref_c2reset_rail_a1b1rn0q0)={0*vdd}" in text
    assert ".nodeset v(nq_kitref_c2plus_rail_a1b0q1)={0*vdd}" in text


def test_every_loop_node_of_the_reset_reference_is_set():
    # Without a node set on the a21o output, the whole bench needed gmin stepping at tt, and a keeper
    # hold state fell into the other one on the way.
    text = leakage.bench_deck([], {})
    for state, levels in (("a1b1rn0q0", (1, 0, 1)), ("a1b0rn1q1", (0, 1, 1)), ("a0b1rn1q0", (1, 0, 0))):
        label = f"kitref_c2reset_rail_{state}"
        nh, h, g = levels
        assert f".nodeset v(nh_{label})={{{nh}*vdd}}" in text
        assert f".nodeset v(h_{label})={{{h}*vdd}}" in text
        assert f".nodeset v(g_{label})={{{g}*vdd}}" in text


def test_reset_reference_is_wired_through_the_and2():
    text = leakage.bench_deck([], {})
    label = "kitref_c2reset_rail_a1b1rn0q0"
    assert (f"Xq_{label} q_{label} g_{label} rn_{label} vdd_{label} vss_{label} sg13g2_and2_1") in text
    assert f"Vrn_{label} rn_{label} 0 0" in text
    assert f"Xnq_kitref_c2plus_rail_a1b0q1 nq_kitref_c2plus_rail_a1b0q1 b_kitref_c2plus_rail_a1b0q1" in text


def test_ring_end_gets_no_pwell_diode():
    figures = {"aw": 0.0, "pw": 0.0, "ab": 7.3e-12, "pb": 7.9e-6}
    text = leakage.bench_deck([RINGEND], {RINGEND.name: figures})
    assert "dpwdnw" not in text
    assert text.count("ddnwpsub") == 2


def test_deck_without_junction_figures_fails():
    with pytest.raises(LeakageError, match="no junction figures"):
        leakage.bench_deck([KEEPER], {})


# ONE OPERATING POINT

def test_power_is_voltage_times_delivered_current_with_junctions_apart():
    vectors = operating_point(KEEPER, STANDBY, (1, 0), 1, {"VDD": 100.0, "VBN": -2.0, "VBP": 10.0},
                              inputs_pa=5.0, junctions_pa=(1.0, 3.0))
    row = leakage.measure_instance(vectors, KEEPER, STANDBY, (1, 0), 1, FIGURES)
    assert row["supplies_pw"]["VDD"] == pytest.approx(120.0)
    assert row["supplies_pw"]["VBN"] == pytest.approx(0.8)        # the VBN source sinks current at -0.4 V
    assert row["supplies_pw"]["VBP"] == pytest.approx(16.0)
    assert row["power_pw"] == pytest.approx(136.8)
    assert row["junction_pw"] == pytest.approx(2.0 * 1.0 + 1.6 * 3.0)
    assert row["input_pw"] == pytest.approx(6.0)


@pytest.mark.parametrize("state, level", [(1, 1.2 * 0.89), (0, 1.2 * 0.11)])
def test_operating_point_in_the_other_state_fails(state, level):
    vectors = operating_point(KEEPER, RAIL, (0, 1), state, {"VDD": 100.0}, output=level)
    with pytest.raises(LeakageError, match="settled at"):
        leakage.measure_instance(vectors, KEEPER, RAIL, (0, 1), state, FIGURES)


def test_operating_point_just_inside_the_state_band_passes():
    vectors = operating_point(KEEPER, RAIL, (0, 1), 1, {"VDD": 100.0}, output=1.2 * 0.91)
    assert leakage.measure_instance(vectors, KEEPER, RAIL, (0, 1), 1, FIGURES)["power_pw"] == pytest.approx(120.0)


def test_missing_current_fails():
    vectors = operating_point(KEEPER, RAIL, (0, 0), 0, {"VDD": 100.0})
    del vectors["i(vvbp_c2keeper_1_rail_a0b0q0)"]
    with pytest.raises(LeakageError, match="lacks the current of vvbp_c2keeper_1_rail_a0b0q0"):
        leakage.measure_instance(vectors, KEEPER, RAIL, (0, 0), 0, FIGURES)


def test_branch_names_of_a_plain_write_are_read_too():
    vectors = operating_point(KEEPER, RAIL, (0, 0), 0, {"VDD": 100.0})
    renamed = {(name[2:-1] + "#branch" if name.startswith("i(") else name): value for name, value in vectors.items()}
    assert leakage.measure_instance(renamed, KEEPER, RAIL, (0, 0), 0, FIGURES)["power_pw"] == pytest.approx(120.0)


# STATE AVERAGES

def rows(rail, standby):
    names = [f"s{k}" for k in range(len(rail))]
    made = [{"state": name, "bias": RAIL, "power_pw": power, "junction_pw": 1.0} for name, power in zip(names, rail)]
    made += [{"state": name, "bias": STANDBY, "power_pw": power, "junction_pw": 2.0}
             for name, power in zip(names, standby)]
    return made


def test_ratio_is_mean_standby_over_mean_rail():
    result = leakage.summary(rows([100.0, 300.0], [50.0, 110.0]))
    assert result["ratio"] == pytest.approx(80.0 / 200.0)
    assert result["ratio_devices"] == pytest.approx(78.0 / 199.0)
    assert result["worse_states"] == []


@pytest.mark.parametrize("rail, standby, worst", [
    ([100.0, 300.0], [90.0, 150.0], "s0"),
    ([300.0, 100.0], [150.0, 90.0], "s1"),
])
def test_worst_state_is_the_greatest_standby_over_rail(rail, standby, worst):
    result = leakage.summary(rows(rail, standby))
    assert result["worst_state"] == worst
    assert result["worst_state_ratio"] == pytest.approx(0.9)


def test_state_leaking_more_in_standby_is_listed():
    assert leakage.summary(rows([100.0, 300.0], [100.1, 100.0]))["worse_states"] == ["s0"]
    assert leakage.summary(rows([100.0, 300.0], [100.0002, 100.0]))["worse_states"] == ["s0"]


def test_standby_equal_to_the_rails_within_solver_noise_is_not_worse():
    assert leakage.summary(rows([100.0, 300.0], [100.00005, 300.0]))["worse_states"] == []


def test_non_positive_rail_power_fails():
    with pytest.raises(LeakageError, match="cannot be a ratio"):
        leakage.summary(rows([0.0, -1.0], [1.0, 1.0]))


def test_leaf_without_devices_has_no_device_ratio():
    made = [{"state": "static", "bias": RAIL, "power_pw": 1.0, "junction_pw": 1.0},
            {"state": "static", "bias": STANDBY, "power_pw": 1.4, "junction_pw": 1.4}]
    result = leakage.summary(made)
    assert result["ratio"] == pytest.approx(1.4)
    assert result["ratio_devices"] is None


# COUNT OF LEAVES

def test_specification_names_ten_leaves_at_0_9():
    found = leakage.ratio_rows()
    assert len(found) == 10
    assert set(found.values()) == {0.9}
    assert "ringend" in found and "c2keeper_1" in found


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "cannot read"),
    ("corners_garbled.toml", "cannot read"),
    ("corners_none.toml", "no leakage ratio rows"),
    ("leakage_row_no_max.toml", "has no max"),
])
def test_bad_specification_fails(case, message):
    with pytest.raises(LeakageError, match=message):
        leakage.ratio_rows(CASES / case)


def test_count_takes_the_bound_itself_and_misses_just_past_it():
    results = {"c2keeper_1": {"ratio": 0.9}, "ringend": {"ratio": 0.9001}}
    met, missed, absent = leakage.cut_leaves(results, {"c2keeper_1": 0.9, "ringend": 0.9, "inv_1": 0.9})
    assert (met, missed, absent) == (["c2keeper_1"], ["ringend"], ["inv_1"])


def test_figure_lines_name_each_leaf_and_the_count():
    result = leakage.summary(rows([100.0, 300.0], [50.0, 110.0]))
    for row in result["states"]:
        row["input_pw"] = 0.0
    lines = leakage.figure_lines({"c2keeper_1": result}, {"c2keeper_1": 0.9, "inv_1": 0.9})
    assert "c2keeper_1_ratio = 0.4" in lines
    assert "c2keeper_1_standby_s1_pw = 110" in lines
    assert "cut_leaves = 1" in lines
    assert "leaves not built, counted as misses: inv_1" in lines


# SIGNOFF RUN FOLDER

def test_post_without_raw_file_fails(tmp_path):
    with pytest.raises(LeakageError, match="no raw file"):
        leakage.post(tmp_path)


def test_post_with_garbled_raw_file_fails(tmp_path):
    (tmp_path / leakage.RAW).write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(LeakageError):
        leakage.post(tmp_path)


def test_post_command_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert leakage.main(["post"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_references_have_no_bodies_of_their_own():
    assert [kit.short for kit in REFERENCES] == ["kitref_c2", "kitref_c2reset", "kitref_c2plus", "kitref_inv",
                                                 "kitref_nand2"]
    assert [kit.supplies for kit in REFERENCES] == [("VDD", "VSS")] * 5
    assert [len(kit.states) for kit in REFERENCES] == [6, 10, 5, 2, 4]


# GATES

NAND2, INVERTER = LEAVES["embias_nand2_1"], LEAVES["embias_inv_1"]


def test_gate_states_are_named_by_their_output():
    assert [leakage.state_name(NAND2, vector, state) for vector, state in NAND2.states] == [
        "a0b0y1", "a0b1y1", "a1b0y1", "a1b1y0"]
    assert [leakage.state_name(INVERTER, vector, state) for vector, state in INVERTER.states] == ["a0y1", "a1y0"]


def test_gate_deck_sets_the_output_and_no_inner_node():
    text = leakage.bench_deck([NAND2], {NAND2.name: FIGURES})
    assert text.count(" embias_nand2_1\n") == 8
    assert ".nodeset v(y_nand2_1_standby_a1b1y0)={0*vdd}" in text
    assert not [line for line in text.splitlines() if line.startswith(".nodeset v(xnand2_1")]
    assert "Xy_kitref_nand2_rail_a1b0y1 y_kitref_nand2_rail_a1b0y1 a_kitref_nand2_rail_a1b0y1" in text


def test_gate_in_the_wrong_state_fails():
    vectors = operating_point(NAND2, RAIL, (1, 1), 0, {"VDD": 100.0}, output=1.2 * 0.11)
    with pytest.raises(LeakageError, match="Y settled at 0.132 V"):
        leakage.measure_instance(vectors, NAND2, RAIL, (1, 1), 0, FIGURES)
    vectors = operating_point(NAND2, RAIL, (1, 1), 0, {"VDD": 100.0}, output=1.2 * 0.09)
    assert leakage.measure_instance(vectors, NAND2, RAIL, (1, 1), 0, FIGURES)["state"] == "a1b1y0"
