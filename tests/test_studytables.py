import pytest

from embias.study import studytables
from embias.study.leakage import LeakageError


def point(vrbn, vrbp, ratio, worse=(), holds=True):
    return {"corner": "ss", "vrbn": vrbn, "vrbp": vrbp, "stress": {"holds": holds},
            "cells": {"c2keeper_1": {"ratio": ratio, "worse_states": list(worse)}}}


def test_sweep_table_marks_stress_and_worse_states():
    rows = [point(0.0, 1.08, 1.0), point(0.0, 1.18, 0.93, ["a1b1q1"]),
            point(-0.1, 1.08, 0.86), point(-0.1, 1.18, 0.5, holds=False)]
    text = studytables.sweep_table(rows, "ss", "c2keeper_1")
    lines = text.splitlines()
    assert lines[3].split() == ["0", "1.00", "0.93*"]
    assert lines[4].split() == ["-0.1", "0.86", "stress"]


def test_sweep_table_with_a_hole_fails():
    rows = [point(0.0, 1.08, 1.0), point(0.0, 1.18, 0.93), point(-0.1, 1.08, 0.86)]
    with pytest.raises(LeakageError, match="lacks VRBN -0.1 V, VRBP 1.18 V"):
        studytables.sweep_table(rows, "ss", "c2keeper_1")


def test_sweep_table_without_the_corner_fails():
    with pytest.raises(LeakageError, match="no point at tt"):
        studytables.sweep_table([point(0.0, 1.08, 1.0)], "tt", "c2keeper_1")


def test_stress_table_with_a_figure_not_measured_fails():
    figures = {figure: {"value": 1.0, "limit": 2.0, "device": "x1", "quantity": "VGB"}
               for figure in studytables.STRESS_NAMES}
    figures["iso_junction_max_v"] = None
    with pytest.raises(LeakageError, match="iso_junction_max_v was not measured"):
        studytables.stress_table({"ss": {"stress": {"figures": figures}}})


def test_stress_table_gives_the_margin():
    figures = {figure: {"value": 1.6, "limit": 1.65, "device": "x1", "quantity": "VGB"}
               for figure in studytables.STRESS_NAMES}
    text = studytables.stress_table({"tt": {"stress": {"figures": figures}}})
    assert "1.60       1.65       0.05" in text


# LEAKAGE TABLE

def leaf(rail, standby=None):
    if standby is None:
        return {"rail_pw": rail}
    return {"rail_pw": rail, "standby_pw": standby, "ratio": standby / rail, "ratio_devices": standby / rail,
            "worst_state": "a1b1q1", "worst_state_ratio": 0.9, "standby_junction_pw": 0.0}


def results():
    return {"c2keeper_1": leaf(180.0, 108.0), "c2plus_1": leaf(120.0, 60.0), "c2reset_1": leaf(200.0, 120.0),
            "c2sutherland_1": leaf(120.0, 60.0), "ringend": dict(leaf(1.0, 1.4), ratio_devices=None),
            "inv_1": leaf(40.0, 30.0), "nand2_1": leaf(88.0, 60.0), "kitref_c2": leaf(270.0),
            "kitref_c2reset": leaf(400.0), "kitref_c2plus": leaf(150.0), "kitref_inv": leaf(60.0),
            "kitref_nand2": leaf(80.0)}


def test_leakage_table_puts_each_leaf_beside_its_own_reference():
    lines = studytables.leakage_table({"tt": {"results": results()}}).splitlines()[3:-1]
    assert [line.split()[0] for line in lines] == ["c2keeper_1", "c2sutherland_1", "ringend", "kit", "c2reset_1",
                                                   "resettable", "c2plus_1", "plus", "inv_1", "sg13g2_inv_1",
                                                   "nand2_1", "sg13g2_nand2_1"]
    # Rails over the own reference: 180 over 270, 120 over 270, 200 over 400, 120 over 150, 40 over 60, 88 over 80.
    assert [lines[k].split()[-1] for k in (0, 1, 4, 6, 8, 10)] == ["0.67", "0.44", "0.50", "0.80", "0.67", "1.10"]
    assert lines[2].split()[-1] == "0.0%"
    assert lines[3].startswith("kit reference ") and lines[5].startswith("resettable kit reference ")


@pytest.mark.parametrize("reference", ["kitref_c2plus", "kitref_nand2"])
def test_leakage_table_without_a_reference_fails(reference):
    figures = results()
    del figures[reference]
    with pytest.raises(LeakageError, match=f"no {reference}"):
        studytables.leakage_table({"tt": {"results": figures}})
