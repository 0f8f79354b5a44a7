import json

import pytest

from embias.models import characterise
from embias.study import switchleakage
from embias.study.leakage import LeakageError
from embias.study.switchleakage import fifo_power, mode_power, summary

LEVELS = {"vdd": 1.2, "vss": 0.0, "vrbn": -0.4, "vrbp": 1.6, "sleep": 0.0}


def vectors(currents, levels=LEVELS):
    """An operating point: node levels, and source currents in A as ngspice writes them (into the + node)."""
    found = {f"v({node})": [level] for node, level in levels.items()}
    found.update({f"i(v{node})": [-current] for node, current in currents.items()})
    return found


# POWER

def test_power_of_each_supply_against_hand_values():
    # VDD delivers 10 pA, VRBP 2 pA; VSS takes 11 pA back and VRBN 1 pA.
    power = mode_power(vectors({"vdd": 10e-12, "vss": -11e-12, "vrbn": -1e-12, "vrbp": 2e-12, "sleep": 0.0}), "case")
    assert power["VDD"] == pytest.approx(12.0)
    assert power["VSS"] == 0.0
    assert power["VRBN"] == pytest.approx(0.4)
    assert power["VRBP"] == pytest.approx(3.2)
    assert power["SLEEP"] == 0.0


@pytest.mark.parametrize("returned, holds", [(-99.01e-12, True), (-98.99e-12, False)])
def test_currents_that_do_not_add_up_fail_just_past_one_percent(returned, holds):
    # 100 pA out of VDD, and 1 pA short of that back into VSS is the limit.
    point = vectors({"vdd": 100e-12, "vss": returned, "vrbn": 0.0, "vrbp": 0.0, "sleep": 0.0})
    if holds:
        mode_power(point, "case")
    else:
        with pytest.raises(LeakageError, match="add up to"):
            mode_power(point, "case")


def test_missing_source_current_fails():
    point = vectors({"vdd": 1e-12, "vss": -1e-12, "vrbn": 0.0, "vrbp": 0.0})
    with pytest.raises(LeakageError, match="vsleep"):
        mode_power(point, "case")


def test_ratio_leaves_the_sleep_input_out():
    active = {"VDD": 20.0, "VSS": 0.0, "VRBN": 1.0, "VRBP": 4.0, "SLEEP": 0.0}
    standby = {"VDD": 8.0, "VSS": 0.0, "VRBN": 0.5, "VRBP": 1.5, "SLEEP": 3.0}
    result = summary(active, standby)
    assert result["ratio"] == pytest.approx(10.0 / 25.0)
    assert result["standby_sleep_pw"] == 3.0


@pytest.mark.parametrize("active_pw", [0.0, -1.0])
def test_no_ratio_on_a_base_at_or_under_zero(active_pw):
    active = {"VDD": active_pw, "VSS": 0.0, "VRBN": 0.0, "VRBP": 0.0, "SLEEP": 0.0}
    with pytest.raises(LeakageError, match="ratio's base"):
        summary(active, active)


def test_deck_holds_both_modes_and_the_kit_solver():
    corner = characterise.corners()["ss"]
    text = switchleakage.deck(corner, "/path/switch.spice")
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert "vrbp=1.28" in text
    assert text.index("write active.raw") < text.index("alterparam sleep_level=1") < text.index("write standby.raw")
    assert "klu" in text


def test_missing_netlist_fails(tmp_path):
    corner = characterise.corners()["tt"]
    with pytest.raises(LeakageError, match="no netlist"):
        switchleakage.run(corner, tmp_path / "absent.spice", tmp_path / "run")


# THE FIFO'S LEAVES

def study_run(path, results):
    path.write_text(json.dumps({"results": results}))
    return path


def test_fifo_power_counts_every_leaf_and_the_ring_ends(tmp_path):
    names = ("c2reset_1", "inv_1", "nand2_1", "c2keeper_1", "ringend")
    study_run(tmp_path / "tt.json", {name: {"rail_pw": 1.0, "standby_pw": 0.5} for name in names})
    total = fifo_power("tt", tmp_path)
    assert total == {"rail_pw": 64 + 72 + 32 + 24 + 16, "standby_pw": (64 + 72 + 32 + 24 + 16) / 2}


def test_fifo_power_fails_on_a_missing_leaf(tmp_path):
    study_run(tmp_path / "tt.json", {"inv_1": {"rail_pw": 1.0, "standby_pw": 0.5}})
    with pytest.raises(LeakageError, match="no figures for c2reset_1"):
        fifo_power("tt", tmp_path)


@pytest.mark.parametrize("text, message", [(None, "no leakage study run"), ("{", "tt.json"), ("{}", "results")])
def test_fifo_power_fails_on_a_missing_or_garbled_run(tmp_path, text, message):
    if text is not None:
        (tmp_path / "tt.json").write_text(text)
    with pytest.raises(LeakageError, match=message):
        fifo_power("tt", tmp_path)
