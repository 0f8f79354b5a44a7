from pathlib import Path

import pytest

from embias.study import leakagestudy
from embias.study.leakage import RAIL, STANDBY, LeakageError

CASES = Path(__file__).resolve().parent / "cases"
LIBRARIES = {RAIL: CASES / "leakage_tt.lib", STANDBY: CASES / "leakage_tt_standby.lib"}


def bench(rail_pw, standby_pw, junction_pw=(0.0, 0.0), state="a1b1q1"):
    return {"c2keeper_1": {"states": [
        {"bias": RAIL, "state": state, "power_pw": rail_pw, "junction_pw": junction_pw[0]},
        {"bias": STANDBY, "state": state, "power_pw": standby_pw, "junction_pw": junction_pw[1]},
    ]}}


# LIBERTY READING

def test_liberty_leakage_of_one_state():
    assert leakagestudy.liberty_leakage(LIBRARIES[RAIL], "embias_c2keeper_1", "A&B&Q") == 166.0
    assert leakagestudy.liberty_leakage(LIBRARIES[STANDBY], "embias_c2keeper_1", "A&B&Q") == 138.0


@pytest.mark.parametrize("case, cell, when, message", [
    ("missing.lib", "embias_c2keeper_1", "A&B&Q", "no Liberty file"),
    ("leakage_garbled.lib", "embias_c2keeper_1", "A&B&Q", "leakage_garbled.lib"),
    ("leakage_nw.lib", "embias_c2keeper_1", "A&B&Q", "leakage_power_unit"),
    ("leakage_tt.lib", "embias_c2nokit_1", "A&B&Q", "no cell"),
    ("leakage_tt.lib", "embias_c2keeper_1", "A&B&!Q", "0 leakage_power groups"),
    ("leakage_no_value.lib", "embias_c2keeper_1", "A&B&Q", "no numeric value"),
])
def test_bad_liberty_fails(case, cell, when, message):
    with pytest.raises(LeakageError, match=message):
        leakagestudy.liberty_leakage(CASES / case, cell, when)


# SECOND SIMULATION AGAINST LIBERTY

def test_bench_equal_to_liberty_once_junctions_are_out():
    holds, lines = leakagestudy.compare(bench(176.0, 150.0, (10.0, 12.0)), LIBRARIES)
    assert holds
    assert "bench 166.0000 pW without junctions, Liberty 166.0000 pW" in lines[0]


@pytest.mark.parametrize("rail_pw", [166.0 * 1.051, 166.0 * 0.949])
def test_just_past_the_share_either_way_fails(rail_pw):
    holds, lines = leakagestudy.compare(bench(rail_pw, 138.0), LIBRARIES)
    assert not holds
    assert "past 5%" in lines[0]


def test_just_inside_the_share_holds():
    assert leakagestudy.compare(bench(166.0 * 1.049, 138.0 * 0.951), LIBRARIES)[0]


def test_rail_and_standby_exchanged_fails():
    assert not leakagestudy.compare(bench(138.0, 166.0), LIBRARIES)[0]


def test_junctions_left_in_fail():
    assert not leakagestudy.compare(bench(176.0, 150.0, (0.0, 0.0)), LIBRARIES)[0]


def test_bench_without_the_state_fails():
    with pytest.raises(LeakageError, match="no rail figure"):
        leakagestudy.compare(bench(166.0, 138.0, state="a0b0q0"), LIBRARIES)


# SECOND SIMULATION OF A GATE

NAND2_LIBRARIES = {RAIL: CASES / "leakage_nand2_tt.lib", STANDBY: CASES / "leakage_nand2_tt_standby.lib"}


def gate_bench(rail_pw, standby_pw):
    return {"nand2_1": {"states": [
        {"bias": RAIL, "state": "a1b1y0", "power_pw": rail_pw, "junction_pw": 4.0},
        {"bias": STANDBY, "state": "a1b1y0", "power_pw": standby_pw, "junction_pw": 6.0},
    ]}}


def test_gate_state_is_found_by_its_inputs_alone():
    holds, lines = leakagestudy.compare(gate_bench(169.0, 126.0), NAND2_LIBRARIES, "embias_nand2_1", ((1, 1), 0))
    assert holds
    assert lines[0].startswith("embias_nand2_1 a1b1y0 rail: bench 165.0000 pW without junctions, Liberty 165.0000 pW")


@pytest.mark.parametrize("rail_pw", [4.0 + 165.0 * 1.051, 4.0 + 165.0 * 0.949])
def test_gate_just_past_the_share_fails(rail_pw):
    holds, lines = leakagestudy.compare(gate_bench(rail_pw, 126.0), NAND2_LIBRARIES, "embias_nand2_1", ((1, 1), 0))
    assert not holds and "past 5%" in lines[0]


def test_gate_leakage_listed_with_its_output_is_not_found():
    libraries = {RAIL: CASES / "leakage_nand2_output_when.lib"}
    with pytest.raises(LeakageError, match='0 leakage_power groups when "A&B"'):
        leakagestudy.compare(gate_bench(169.0, 126.0), libraries, "embias_nand2_1", ((1, 1), 0))


# SECOND SIMULATION AGAINST THE ISOLBOX MODEL

def junction_bench(shares):
    return {"c2keeper_1": {"states": [{"bias": STANDBY, "state": f"s{k}", "junction_pw": share}
                                      for k, share in enumerate(shares)]}}


def test_junction_share_equal_to_isolbox():
    assert leakagestudy.compare_junctions(junction_bench([58.0, 58.0]), 58.0)[0]


@pytest.mark.parametrize("isolbox_pw", [58.0 / 1.051, 58.0 / 0.949, 29.0, 116.0])
def test_junction_share_past_the_share_fails(isolbox_pw):
    assert not leakagestudy.compare_junctions(junction_bench([58.0]), isolbox_pw)[0]


def test_junction_share_that_differs_between_states_fails():
    with pytest.raises(LeakageError, match="2 different"):
        leakagestudy.compare_junctions(junction_bench([58.0, 59.0]), 58.0)


def test_isolbox_without_current_fails():
    with pytest.raises(LeakageError, match="isolbox run gives"):
        leakagestudy.compare_junctions(junction_bench([58.0]), 0.0)


# SWEEP

def point(corner, vrbn, vrbp, ratio, holds=True):
    return {"corner": corner, "vrbn": vrbn, "vrbp": vrbp, "stress": {"holds": holds},
            "cells": {"c2keeper_1": {"ratio": ratio}}}


@pytest.mark.parametrize("first, second", [(0.6, 0.5), (0.5, 0.6)])
def test_best_bias_is_the_lowest_ratio_in_either_order(first, second):
    rows = [point("tt", -0.3, 1.5, first), point("tt", -0.4, 1.6, second)]
    vrbn, vrbp, ratio = leakagestudy.best_bias(rows, "c2keeper_1")["tt"]
    assert ratio == 0.5
    assert (vrbn, vrbp) == ((-0.3, 1.5) if first < second else (-0.4, 1.6))


def test_best_bias_skips_points_past_the_stress_limits():
    rows = [point("ss", -0.5, 1.58, 0.4, holds=False), point("ss", -0.4, 1.28, 0.6)]
    assert leakagestudy.best_bias(rows, "c2keeper_1")["ss"] == (-0.4, 1.28, 0.6)


def test_sweep_with_no_allowed_point_fails():
    with pytest.raises(LeakageError, match="no bias point"):
        leakagestudy.best_bias([point("ss", -0.6, 1.68, 0.3, holds=False)], "c2keeper_1")


def test_sweep_grid_runs_from_the_rails_past_the_stress_limits():
    from embias.models import characterise
    from embias.study import leakage

    corner = characterise.corners()["ss"]
    leaves = [leakage.LEAVES["embias_c2keeper_1"]]
    tasks = leakagestudy.sweep_tasks(corner, leaves, {})
    grid = {(task[1]["vrbn"], task[1]["vrbp"]) for task in tasks}
    assert (0.0, 1.08) in grid
    assert (-0.6, 1.68) in grid
    assert len(grid) == leakagestudy.SWEEP_STEPS ** 2


def test_deck_without_extracted_netlist_fails(tmp_path):
    from embias.models import characterise
    from embias.study import leakage

    corner = characterise.corners()["tt"]
    leaf = leakage.LEAVES["embias_c2keeper_1"]
    figures = {leaf.name: {"aw": 1e-12, "pw": 1e-6, "ab": 1e-12, "pb": 1e-6}}
    with pytest.raises(LeakageError, match="no extracted netlist"):
        leakagestudy.deck(corner, dict(corner.params), [leaf], figures, extracted=tmp_path)


def test_netlists_name_every_kit_cell_of_the_references_once(tmp_path):
    from embias.study import leakage

    leaf = leakage.LEAVES["embias_c2reset_1"]
    names = [path.name for path in leakagestudy.netlists([leaf], tmp_path)]
    assert names == ["embias_c2reset_1.spice", "sg13g2_o21ai_1.spice", "sg13g2_inv_1.spice", "sg13g2_a21o_1.spice",
                     "sg13g2_and2_1.spice", "sg13g2_nand2_1.spice"]
    assert [path.name for path in leakagestudy.netlists([leaf], tmp_path, reference=False)] == ["embias_c2reset_1.spice"]


def test_deck_without_the_and2_netlist_fails(tmp_path):
    from embias.models import characterise
    from embias.study import leakage

    for name in ("embias_c2plus_1", "sg13g2_o21ai_1", "sg13g2_inv_1", "sg13g2_a21o_1"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    corner = characterise.corners()["tt"]
    leaf = leakage.LEAVES["embias_c2plus_1"]
    figures = {leaf.name: {"aw": 1e-12, "pw": 1e-6, "ab": 1e-12, "pb": 1e-6}}
    with pytest.raises(LeakageError, match="sg13g2_and2_1.spice"):
        leakagestudy.deck(corner, dict(corner.params), [leaf], figures, extracted=tmp_path)


# STRESS MARGIN

def stress_report(gate_v, bulk_v):
    from embias.study.stress import Limits, Report, Worst

    worst = {"vgs_max_v": Worst("vgs_max_v", gate_v, "x1", "VGB", 0),
             "vdb_nmos_max_v": Worst("vdb_nmos_max_v", bulk_v, "x1", "VDB", 0),
             "vdb_pmos_max_v": None, "forward_max_v": None, "iso_junction_max_v": None}
    return Report(Limits(), 1, worst)


@pytest.mark.parametrize("gate_v, bulk_v, figure, margin", [
    (1.60, 1.60, "vgs_max_v", 0.05),
    (1.00, 1.70, "vdb_nmos_max_v", 0.10),
])
def test_least_margin_is_the_figure_closest_to_its_limit(gate_v, bulk_v, figure, margin):
    least = leakagestudy.least_margin(stress_report(gate_v, bulk_v))
    assert least["figure"] == figure
    assert least["margin_v"] == pytest.approx(margin)


def test_least_margin_without_figures_fails():
    from embias.study.stress import Limits, Report

    with pytest.raises(LeakageError, match="measured no figure"):
        leakagestudy.least_margin(Report(Limits(), 1, {"vgs_max_v": None}))
