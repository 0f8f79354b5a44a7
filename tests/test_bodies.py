import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from copies import changed
from embias.models import characterise
from embias.study import bodies
from embias.study.bodies import BodiesError
from embias.study.stress import Mos

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SWITCH = ROOT / "cells" / "embias_biasswitch.spice"
ON_VBN = CASES / "biasswitch_shifter_on_vbn.spice"
ON_VBP = CASES / "biasswitch_shifter_on_vbp.spice"
CORNERS = characterise.corners()
SWITCH_DEVICES = ["xswitch.xrail_n", "xswitch.xrail_p"]

RAILS = {"0": 0.0, "vss": 0.0, "vdd": 1.2, "vrbn": -0.4, "vrbp": 1.6, "mid": 0.6}
BODIES = {"active": {"vbn": 0.0, "vbp": 1.2}, "standby": {"vbn": -0.4, "vbp": 1.6}}


def levels(active=None, standby=None):
    """Hand levels at tt, with any node overridden per mode."""
    return {mode: {**RAILS, **BODIES[mode], **(extra or {})}
            for mode, extra in (("active", active), ("standby", standby))}


def check(mos, found):
    return bodies.check(mos, found, "vss", "vdd", "vbn", "vbp")


def device(name, kind, body, d="mid", g="mid", s="mid"):
    return Mos(name, kind, d, g, s, body)


# RANGE ENDS

RANGES = {                                  # allowed range at tt, tolerance included
    ("vbn", "active"): (-0.01, 1.21),
    ("vbn", "standby"): (-0.41, 1.21),
    ("vbp", "active"): (-0.01, 1.21),
    ("vbp", "standby"): (-0.01, 1.61),
}


@pytest.mark.parametrize("body, mode", RANGES)
@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("attribute, terminal", [("d", "drain"), ("g", "gate"), ("s", "source")])
@pytest.mark.parametrize("past", [True, False])
def test_a_terminal_just_past_each_end_fails_and_just_inside_passes(body, mode, end, attribute, terminal, past):
    low, high = RANGES[body, mode]
    outward = 1 if end else -1
    level = (low, high)[end] + outward * (0.001 if past else -0.001)
    kind = "nmos" if body == "vbn" else "pmos"
    other = "standby" if mode == "active" else "active"
    report = check([device("xm", kind, body, **{attribute: "x"})], levels(**{mode: {"x": level}, other: {"x": 0.6}}))

    assert report.holds is not past
    worst = report.worst[0]
    assert (worst.device, worst.terminal, worst.node, worst.mode) == ("xm", terminal, "x", mode)
    assert (worst.level, worst.low, worst.high) == pytest.approx((level, low, high), abs=1e-9)
    assert worst.margin == pytest.approx(-0.001 if past else 0.001, abs=1e-9)
    assert report.violations == ([worst] if past else [])


def test_the_tolerance_is_10_mv():
    assert bodies.TOLERANCE_V == 0.010


# OWN BODY

@pytest.mark.parametrize("kind, body, level", [("nmos", "vbn", -0.2), ("pmos", "vbp", 1.4)])
def test_a_terminal_between_a_rail_and_its_own_body_passes(kind, body, level):
    report = check([device("xm", kind, body, s="x")], levels(active={"x": 0.6}, standby={"x": level}))
    assert report.holds
    assert report.worst[0].margin == pytest.approx(0.21, abs=1e-9)


@pytest.mark.parametrize("kind, body, level", [("pmos", "vbp", -0.2), ("nmos", "vbn", 1.4)])
def test_a_terminal_toward_the_other_body_fails(kind, body, level):
    report = check([device("xm", kind, body, s="x")], levels(active={"x": 0.6}, standby={"x": level}))
    assert [(reading.terminal, reading.mode) for reading in report.violations] == [("source", "standby")]
    assert report.violations[0].margin == pytest.approx(-0.19, abs=1e-9)


def test_a_gate_at_vrbn_on_a_vbn_body_passes_in_standby_and_fails_while_active():
    report = check([Mos("xrail_n", "nmos", "vbn", "vrbn", "vss", "vbn")], levels())
    (violation,) = report.violations
    assert (violation.device, violation.terminal, violation.node, violation.mode) == (
        "xrail_n", "gate", "vrbn", "active")
    assert (violation.level, violation.low, violation.high) == pytest.approx((-0.4, -0.01, 1.21), abs=1e-9)
    assert report.worst == [violation]


# WORST FIRST

@pytest.mark.parametrize("order", [1, -1])
def test_two_violations_come_worst_first_in_either_order(order):
    mos = [device("xa", "pmos", "vbp", d="a"), device("xb", "nmos", "vbn", d="b")][::order]
    report = check(mos, levels(active={"a": 1.3, "b": 1.5}, standby={"a": 0.6, "b": 0.6}))
    assert [reading.device for reading in report.violations] == ["xb", "xa"]
    assert [reading.margin for reading in report.violations] == pytest.approx([-0.29, -0.09], abs=1e-9)
    assert [reading.device for reading in report.worst] == [m.path for m in mos]


@pytest.mark.parametrize("drain, source, terminal", [(1.0, 1.2, "source"), (1.2, 1.0, "drain")])
def test_the_worst_terminal_of_a_device_in_either_order(drain, source, terminal):
    found = levels(active={"x": drain, "y": source}, standby={"x": 0.6, "y": 0.6})
    report = check([device("xm", "nmos", "vbn", d="x", s="y")], found)
    assert report.holds
    assert (report.worst[0].terminal, report.worst[0].mode) == (terminal, "active")
    assert report.worst[0].margin == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("active, standby, mode", [(1.205, 0.6, "active"), (0.6, 1.205, "standby")])
def test_the_worst_mode_of_a_device_in_either_order(active, standby, mode):
    report = check([device("xm", "nmos", "vbn", d="x")], levels(active={"x": active}, standby={"x": standby}))
    assert (report.worst[0].mode, report.worst[0].margin) == (mode, pytest.approx(0.005, abs=1e-9))


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("node, mode", [("x", "standby"), ("x", "active"), ("vbn", "standby"), ("vdd", "active")])
def test_a_node_with_no_level_fails(node, mode):
    found = levels(active={"x": 0.6}, standby={"x": 0.6})
    del found[mode][node]
    with pytest.raises(BodiesError, match=f"node {node} has no {mode} level"):
        check([device("xm", "nmos", "vbn", g="x")], found)


@pytest.mark.parametrize("value", [float("nan"), "high", None])
def test_a_garbled_level_fails(value):
    with pytest.raises(BodiesError, match="node x has the standby level"):
        check([device("xm", "nmos", "vbn", g="x")], levels(active={"x": 0.6}, standby={"x": value}))


def test_a_missing_mode_fails():
    found = levels()
    del found["standby"]
    with pytest.raises(BodiesError, match="no levels for the standby mode"):
        check([device("xm", "nmos", "vbn")], found)


@pytest.mark.parametrize("mos", [[], [device("xn", "nmos", "vss"), device("xp", "pmos", "vdd")]])
def test_no_device_on_vbn_or_vbp_fails(mos):
    with pytest.raises(BodiesError, match="no device has its body on vbn or vbp"):
        check(mos, levels())


# DECK

def test_the_deck_takes_both_model_libraries_and_the_standby_supplies():
    text = bodies.deck(SWITCH, CORNERS["ss"])
    assert "cornerMOSlv.lib mos_ss\n" in text and "cornerMOShv.lib mos_ss\n" in text
    for line in (".temp 125", "Vvdd vdd 0 1.08", "Vvrbn vrbn 0 -0.4", "Vvrbp vrbp 0 1.28", "Vsleep sleep 0 0",
                 "set num_threads=1", "alter vsleep dc=1.08", bodies.INSTANCE):
        assert f"\n{line}\n" in text


def test_a_corner_without_standby_supplies_fails():
    corner = characterise.Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})
    with pytest.raises(BodiesError, match="corner tt gives no usable vrbn and vrbp"):
        bodies.deck(SWITCH, corner)


# SIMULATED

@dataclass(frozen=True)
class Run:
    code: int
    printed: list
    out: Path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One command per netlist, each simulating tt and ss once."""
    found = {}
    for netlist in (SWITCH, ON_VBN, ON_VBP):
        out = tmp_path_factory.mktemp(netlist.stem)
        command = subprocess.run([sys.executable, "-m", "embias.study.bodies", str(netlist), "--out", str(out)],
                                 cwd=ROOT, capture_output=True, text=True)
        found[netlist] = Run(command.returncode, command.stdout.splitlines(), out)
    return found


def report_of(run, netlist, corner, tmp_path):
    found = bodies.read_levels(run.out / corner, CORNERS[corner].vdd)
    return bodies.check(bodies.switch_devices(netlist, tmp_path), found, "vss", "vdd", "vbn", "vbp"), found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_schematic_passes(runs, corner, tmp_path):
    run = runs[SWITCH]
    assert run.code == 0, run.printed
    assert f"BODIES PASS 2 devices on VBN or VBP bodies at {corner}" in run.printed
    report, found = report_of(run, SWITCH, corner, tmp_path)
    assert report.holds
    assert [reading.device for reading in report.worst] == SWITCH_DEVICES
    assert min(reading.margin for reading in report.worst) == pytest.approx(bodies.TOLERANCE_V, abs=1e-6)

    # The switch must have moved the bodies, or the standby point judges nothing new.
    params = CORNERS[corner].params
    assert (found["active"]["vbn"], found["active"]["vbp"]) == pytest.approx((0.0, CORNERS[corner].vdd), abs=1e-3)
    assert (found["standby"]["vbn"], found["standby"]["vbp"]) == pytest.approx(
        (params["vrbn"], params["vrbp"]), abs=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("netlist, name, node, mode, supply", [
    (ON_VBN, "xswitch.xhigh_pulldown_rail", "xswitch.rail_p_gate", "standby", "vrbp"),
    (ON_VBP, "xswitch.xlow_pullup_bias", "xswitch.bias_n_gate", "active", "vrbn"),
])
def test_a_shifter_input_on_a_biased_body_fails(runs, corner, tmp_path, netlist, name, node, mode, supply):
    run = runs[netlist]
    assert run.code == 1, run.printed
    verdicts = [line for line in run.printed if line.startswith("BODIES")]
    assert len(verdicts) == 2
    verdict = next(line for line in verdicts if line.startswith(f"BODIES FAIL at {corner}: "))
    assert f"{name} drain ({node}) at " in verdict and f" in {mode}" in verdict

    report, _ = report_of(run, netlist, corner, tmp_path)
    assert {reading.device for reading in report.violations} == {name}
    first = report.violations[0]
    assert (first.terminal, first.node, first.mode) == ("drain", node, mode)
    assert first.level == pytest.approx(CORNERS[corner].params[supply], abs=1e-3)
    assert {reading.device for reading in report.worst} == {*SWITCH_DEVICES, name}


def test_each_raw_file_must_hold_its_own_operating_point(runs, tmp_path):
    source = runs[SWITCH].out / "tt"
    for mode in bodies.MODES:
        (tmp_path / f"{mode}.raw").write_bytes((source / "active.raw").read_bytes())
    with pytest.raises(BodiesError, match="standby.raw has SLEEP at 0 V, not 1.2 V"):
        bodies.read_levels(tmp_path, 1.2)


def test_a_missing_or_truncated_raw_file_fails(runs, tmp_path):
    with pytest.raises(BodiesError, match="no raw file"):
        bodies.read_levels(tmp_path, 1.2)
    source = runs[SWITCH].out / "tt"
    (tmp_path / "active.raw").write_bytes((source / "active.raw").read_bytes()[:-8])
    with pytest.raises(BodiesError, match="bytes of data"):
        bodies.read_levels(tmp_path, 1.2)


# COMMAND FAULTS

def error_of(capsys, argv):
    assert bodies.main(argv) == 2
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("BODIES ERROR ")
    return printed[0]


def test_a_missing_netlist_exits_2(tmp_path, capsys):
    line = error_of(capsys, [str(CASES / "biasswitch_missing.spice"), "--corner", "tt", "--out", str(tmp_path)])
    assert "no netlist" in line and line.endswith(" at tt")


def test_an_unparsed_netlist_exits_2(tmp_path, capsys):
    netlist = changed(tmp_path, SWITCH, "XRAIL_N VBN rail_n_gate VSS VBN", "XRAIL_N VBN rail_n_gate VSS")
    line = error_of(capsys, [str(netlist), "--corner", "tt", "--out", str(tmp_path / "out")])
    assert "xrail_n has 3 nodes" in line


def test_a_netlist_without_the_switch_exits_2(tmp_path, capsys):
    netlist = changed(tmp_path, SWITCH, ".subckt embias_biasswitch ", ".subckt embias_other ")
    assert "names embias_biasswitch" in error_of(capsys, [str(netlist), "--corner", "tt", "--out", str(tmp_path)])


def test_an_ngspice_failure_exits_2(tmp_path, capsys):
    netlist = changed(tmp_path, SWITCH, "sg13_lv_nmos w=0.15u l=0.13u", "sg13_lv_nmos w={nowidth} l=0.13u")
    assert "ngspice failed" in error_of(capsys, [str(netlist), "--corner", "tt", "--out", str(tmp_path / "out")])


def test_a_missing_kit_exits_2(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "no model library" in error_of(capsys, [str(SWITCH), "--corner", "tt", "--out", str(tmp_path)])


def test_an_unknown_corner_exits_2(tmp_path, capsys):
    assert "no corner nocorner" in error_of(capsys, [str(SWITCH), "--corner", "nocorner", "--out", str(tmp_path)])
