import pytest

from embias.models import characterise
from embias.study import switchbench, switchcheck
from embias.study.switchbench import SwitchBenchError
from embias.study.switchcheck import compare_level, compare_wake, fine, measured


# WAKE

@pytest.mark.parametrize("coarse, holds", [(10.19, True), (10.21, False), (9.81, True), (9.79, False)])
def test_wake_just_inside_and_past_two_percent(coarse, holds):
    ok, line = compare_wake(coarse, 10.0)
    assert ok is holds
    assert ("within" if holds else "past") in line


def test_wake_of_half_the_fine_figure_fails():
    assert compare_wake(5.0, 10.0)[0] is False


def test_wake_without_a_fine_figure_fails():
    with pytest.raises(SwitchBenchError, match="wake time of 0"):
        compare_wake(10.0, 0.0)


def test_measured_wake_takes_the_later_body_net_in_both_orders():
    assert measured("measured 3.0e-07 3.1e-07 3.2e-07\n") == pytest.approx(2.0e-08)
    assert measured("measured 3.0e-07 3.2e-07 3.1e-07\n") == pytest.approx(2.0e-08)


@pytest.mark.parametrize("log", ["", "measured 3e-07 failed 3.1e-07\n", "measured 1 2 3\nmeasured 1 2 3\n"])
def test_missing_or_garbled_measurement_fails(log):
    with pytest.raises(SwitchBenchError):
        measured(log)


def test_fine_deck_replaces_the_step_and_measures_both_nets():
    text = fine(switchbench.bench_deck(), 1.08)
    assert "tran 0.01n 380n 0 0.01n" in text
    assert "meas tran sleep_fall when v(sleep)=0.54 fall=1" in text
    assert "meas tran vbn_in when v(vbn)=-0.01 rise=last" in text
    assert "meas tran vbp_in when v(vbp)=1.09 fall=last" in text
    assert "tran 1n" not in text


def test_fine_deck_needs_a_transient():
    with pytest.raises(SwitchBenchError, match="no 'tran"):
        fine("title\n.control\nop\n.endc\n.end\n", 1.2)


# LEVEL

@pytest.mark.parametrize("level, holds", [(0.149e-3, True), (0.151e-3, False), (0.0668e-3, True), (0.0666e-3, False)])
def test_level_within_a_factor_of_one_and_a_half(level, holds):
    # 20 nA through 5 kohm is 0.1 mV.
    ok, _ = compare_level(level, 20e-9, 5e3)
    assert ok is holds


def test_level_measured_against_the_wrong_target_fails():
    # The distance to VDD in standby, 200 mV, instead of the 0.1 mV to VRBP.
    assert compare_level(0.2, 20e-9, 5e3)[0] is False


@pytest.mark.parametrize("level, load", [(0.0, 20e-9), (1e-4, 0.0), (1e-4, -20e-9)])
def test_level_without_figures_fails(level, load):
    with pytest.raises(SwitchBenchError, match="cannot be set against"):
        compare_level(level, load, 5e3)


def test_resistance_deck_takes_the_schematic_sizes():
    corner = characterise.corners()["tt"]
    text = switchcheck.resistance_deck(corner)
    assert "Xprobe d g s s sg13_hv_pmos w=3u l=0.4u ng=1 m=1" in text
    assert "Vdrain d 0 {vrbp - 0.001}" in text


def test_resistance_deck_without_the_bias_pmos_fails(tmp_path):
    netlist = tmp_path / "switch.spice"
    netlist.write_text(".subckt embias_biasswitch SLEEP VBN VBP VDD VSS VRBN VRBP\n.ends\n")
    with pytest.raises(SwitchBenchError, match="0 XBIAS_P lines"):
        switchcheck.resistance_deck(characterise.corners()["tt"], netlist)


def test_header_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(SwitchBenchError, match="no netlist"):
        switchcheck.header(characterise.corners()["tt"], extracted=tmp_path)
