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
