import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from embias.models import spiceraw
from embias.study import stress
from embias.study.stress import Isolation, Limits, Mos, StressError
from rawfiles import write_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NMOS = CASES / "stress_nmos.spice"
PMOS = CASES / "stress_pmos.spice"
TWO_NMOS = CASES / "stress_two_nmos.spice"
HV_NMOS = CASES / "stress_hv_nmos.spice"
HV_PMOS = CASES / "stress_hv_pmos.spice"
ISOLATION = CASES / "stress_isolation.spice"
HIERARCHY = [CASES / "stress_top.spice", CASES / "stress_leaf.spice"]
ISOLATION_NODES = ("d", "g", "s", "b", "iso", "nw", "nwt", "sub", "isob", "nwb", "subb")


def terminals(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


# LIMITS

def test_limits_are_those_of_thin_oxide_devices():
    limits = Limits()
    assert (limits.vgs_max_v, limits.vdb_nmos_max_v, limits.vdb_pmos_max_v) == (1.65, 1.80, 2.00)
    assert (limits.forward_max_v, limits.iso_junction_max_v) == (0.30, 8.7)


@pytest.mark.parametrize("netlist, voltages, figure, quantity, value, past", [
    (NMOS, terminals(0.5, 1.66, 0.0, 0.0), "vgs_max_v", "VGS", 1.66, True),
    (NMOS, terminals(0.5, 1.64, 0.0, 0.0), "vgs_max_v", "VGS", 1.64, False),
    (NMOS, terminals(0.0, 1.66, 1.2, 0.2), "vgs_max_v", "VGD", 1.66, True),
    (NMOS, terminals(1.2, 1.2, 1.2, -0.46), "vgs_max_v", "VGB", 1.66, True),
    (NMOS, terminals(1.2, 1.2, 1.2, -0.44), "vgs_max_v", "VGB", 1.64, False),
    (PMOS, terminals(0.7, -0.46, 1.2, 1.2), "vgs_max_v", "VGS", 1.66, True),
    (PMOS, terminals(0.7, -0.44, 1.2, 1.2), "vgs_max_v", "VGS", 1.64, False),
    (NMOS, terminals(1.81, 1.2, 0.0, 0.0), "vdb_nmos_max_v", "VDB", 1.81, True),
    (NMOS, terminals(1.79, 1.2, 0.0, 0.0), "vdb_nmos_max_v", "VDB", 1.79, False),
    (NMOS, terminals(0.0, 1.0, 1.81, 0.0), "vdb_nmos_max_v", "VSB", 1.81, True),
    (NMOS, terminals(1.9, 1.2, 0.0, 0.0), "vdb_nmos_max_v", "VDB", 1.9, True),
    (PMOS, terminals(0.0, 0.5, 1.9, 1.9), "vdb_pmos_max_v", "VDB", 1.9, False),
    (PMOS, terminals(0.0, 0.5, 2.01, 2.01), "vdb_pmos_max_v", "VDB", 2.01, True),
    (PMOS, terminals(0.0, 0.5, 1.99, 1.99), "vdb_pmos_max_v", "VDB", 1.99, False),
    (PMOS, terminals(1.8, 1.3, 0.0, 1.8), "vdb_pmos_max_v", "VSB", 1.8, False),
    (NMOS, terminals(0.0, 0.0, 0.1, 0.31), "forward_max_v", "body to drain", 0.31, True),
    (NMOS, terminals(0.0, 0.0, 0.1, 0.29), "forward_max_v", "body to drain", 0.29, False),
    (NMOS, terminals(0.1, 0.0, 0.0, 0.31), "forward_max_v", "body to source", 0.31, True),
    (PMOS, terminals(1.51, 1.2, 1.2, 1.2), "forward_max_v", "drain to body", 0.31, True),
    (PMOS, terminals(1.49, 1.2, 1.2, 1.2), "forward_max_v", "drain to body", 0.29, False),
    (PMOS, terminals(1.2, 1.2, 1.51, 1.2), "forward_max_v", "source to body", 0.31, True),
    # thick-oxide devices are held to the same limits
    (HV_NMOS, terminals(0.5, 1.66, 0.0, 0.0), "vgs_max_v", "VGS", 1.66, True),
    (HV_NMOS, terminals(0.5, 1.64, 0.0, 0.0), "vgs_max_v", "VGS", 1.64, False),
    (HV_NMOS, terminals(1.81, 1.2, 0.0, 0.0), "vdb_nmos_max_v", "VDB", 1.81, True),
    (HV_PMOS, terminals(0.0, 0.5, 2.01, 2.01), "vdb_pmos_max_v", "VDB", 2.01, True),
    (HV_PMOS, terminals(0.0, 0.5, 1.99, 1.99), "vdb_pmos_max_v", "VDB", 1.99, False),
    (HV_PMOS, terminals(1.51, 1.2, 1.2, 1.2), "forward_max_v", "drain to body", 0.31, True),
])
def test_one_device_just_past_and_just_inside(tmp_path, netlist, voltages, figure, quantity, value, past):
    report = stress.check([netlist], write_raw(tmp_path / "op.raw", voltages))
    worst = report.worst[figure]
    assert worst.value == pytest.approx(value, abs=1e-9)
    assert worst.quantity == quantity
    assert report.holds is not past
    assert {v.figure for v in report.violations} == ({figure} if past else set())


@pytest.mark.parametrize("voltages, figure, device, quantity, value, past", [
    ({"iso": -0.4, "nw": 8.31}, "iso_junction_max_v", "xwell", "NWell to isolated PWell", 8.71, True),
    ({"iso": -0.4, "nw": 8.29}, "iso_junction_max_v", "xwell", "NWell to isolated PWell", 8.69, False),
    ({"isob": -0.4, "nwb": 8.31}, "iso_junction_max_v", "xbox", "NWell to isolated PWell", 8.71, True),
    ({"iso": 0.31}, "forward_max_v", "xwell", "isolated PWell to NWell", 0.31, True),
    ({"iso": 0.29}, "forward_max_v", "xwell", "isolated PWell to NWell", 0.29, False),
    ({"sub": 0.31}, "forward_max_v", "xtub", "substrate to NWell", 0.31, True),
    ({"subb": 0.31}, "forward_max_v", "xbox", "substrate to NWell", 0.31, True),
    ({"isob": 0.31}, "forward_max_v", "xbox", "isolated PWell to NWell", 0.31, True),
])
def test_isolation_diodes_just_past_and_just_inside(tmp_path, voltages, figure, device, quantity, value, past):
    levels = {node: voltages.get(node, 0.0) for node in ISOLATION_NODES}
    report = stress.check([ISOLATION], write_raw(tmp_path / "op.raw", levels))
    worst = report.worst[figure]
    assert (worst.device, worst.quantity) == (device, quantity)
    assert worst.value == pytest.approx(value, abs=1e-9)
    assert report.holds is not past


# WORST

@pytest.mark.parametrize("first, second, device", [(1.0, 1.3, "x2"), (1.3, 1.0, "x1")])
def test_worst_of_two_devices_in_both_orders(tmp_path, first, second, device):
    voltages = {"d1": 0.0, "g1": first, "s1": 0.0, "b1": -0.2 * first,
                "d2": 0.0, "g2": second, "s2": 0.0, "b2": -0.2 * second}
    report = stress.check([TWO_NMOS], write_raw(tmp_path / "op.raw", voltages))
    gate = report.worst["vgs_max_v"]
    assert (gate.device, gate.quantity, gate.value) == (device, "VGB", pytest.approx(1.2 * max(first, second)))
    # Every junction is reverse-biased, so the worst is the least negative one.
    forward = report.worst["forward_max_v"]
    assert forward.value == pytest.approx(-0.2 * min(first, second))
    assert forward.device == ("x1" if device == "x2" else "x2")


@pytest.mark.parametrize("gate, point", [((1.0, 1.3), 1), ((1.3, 1.0), 0)])
def test_worst_of_two_time_points_in_both_orders(tmp_path, gate, point):
    time = [0.0, 1e-9]
    raw = write_raw(tmp_path / "tran.raw", terminals(0.0, gate, 0.0, 0.0), time=time)
    worst = stress.check([NMOS], raw).worst["vgs_max_v"]
    assert (worst.point, worst.time, worst.value) == (point, time[point], 1.3)


def test_selection_keeps_only_the_devices_it_names(tmp_path):
    voltages = {"d1": 0.0, "g1": 1.0, "s1": 0.0, "b1": 0.0, "d2": 0.0, "g2": 1.7, "s2": 0.0, "b2": 0.0}
    raw = write_raw(tmp_path / "op.raw", voltages)
    assert not stress.check([TWO_NMOS], raw).holds
    kept = stress.check([TWO_NMOS], raw, select=lambda path: path == "x1")
    assert kept.holds
    assert kept.worst["vgs_max_v"].device == "x1"


def test_selection_that_keeps_no_device_fails(tmp_path):
    raw = write_raw(tmp_path / "op.raw", {"d1": 0, "g1": 0, "s1": 0, "b1": 0, "d2": 0, "g2": 0, "s2": 0, "b2": 0})
    with pytest.raises(StressError, match="that the selection keeps"):
        stress.check([TWO_NMOS], raw, select=lambda path: False)


def test_violations_list_each_device_worst_first(tmp_path):
    voltages = {"d1": 0.5, "g1": 1.7, "s1": 0.0, "b1": 0.0, "d2": 0.5, "g2": 1.8, "s2": 0.0, "b2": 0.0}
    report = stress.check([TWO_NMOS], write_raw(tmp_path / "op.raw", voltages))
    assert [(v.device, v.quantity, v.value) for v in report.violations] == [
        ("x2", "VGS", 1.8), ("x2", "VGB", 1.8), ("x1", "VGS", 1.7), ("x1", "VGB", 1.7)]


# SIGN AND SENSE

def test_body_above_drain_is_forward_on_nmos_and_reverse_on_pmos(tmp_path):
    raw = write_raw(tmp_path / "op.raw", terminals(0.0, 0.0, 0.0, 0.5))
    nmos = stress.check([NMOS], raw)
    pmos = stress.check([PMOS], raw)
    assert nmos.worst["forward_max_v"].value == 0.5
    assert not nmos.holds
    assert pmos.worst["forward_max_v"].value == -0.5
    assert pmos.holds


def test_pmos_and_nmos_bulk_figures_stay_apart(tmp_path):
    report = stress.check([PMOS], write_raw(tmp_path / "op.raw", terminals(0.0, 0.5, 1.9, 1.9)))
    assert report.worst["vdb_pmos_max_v"].value == 1.9
    assert not report.measured("vdb_nmos_max_v")
    assert not report.measured("iso_junction_max_v")


# NETLISTS

def test_hierarchy_maps_ports_and_names_inner_nodes():
    mos, isolation = stress.devices(HIERARCHY)
    assert isolation == []
    found = {device.path: device for device in mos}
    assert sorted(found) == ["x1.x2.mm", "x1.x2.xn", "x1.x2.xp", "x1.x3.mm", "x1.x3.xn", "x1.x3.xp"]
    assert found["x1.x2.xn"] == Mos("x1.x2.xn", "nmos", "x1.mid", "in", "x1.x2.inner", "vbn")
    assert found["x1.x2.mm"] == Mos("x1.x2.mm", "nmos", "x1.x2.inner", "in", "0", "vbn")
    assert found["x1.x3.xp"] == Mos("x1.x3.xp", "pmos", "out", "x1.mid", "vdd", "vbp")


def test_hierarchy_reads_nodes_two_subcircuits_deep(tmp_path):
    voltages = {"in": 0.0, "out": 1.55, "vdd": 1.2, "vbn": 0.0, "vbp": 1.2,
                "x1.mid": 1.2, "x1.x2.inner": 0.0, "x1.x3.inner": 0.0}
    worst = stress.check(HIERARCHY, write_raw(tmp_path / "op.raw", voltages)).worst["forward_max_v"]
    assert (worst.device, worst.quantity, worst.value) == ("x1.x3.xp", "drain to body", 0.35)
    del voltages["x1.x2.inner"]
    with pytest.raises(StressError, match=r"lacks the device nodes x1\.x2\.inner"):
        stress.check(HIERARCHY, write_raw(tmp_path / "short.raw", voltages))


def test_bare_node_names_are_read_too(tmp_path):
    raw = write_raw(tmp_path / "op.raw", terminals(0.0, 1.0, 0.0, 0.0), wrap=False)
    assert stress.check([NMOS], raw).worst["vgs_max_v"].value == 1.0


def test_isolation_diodes_keep_their_port_order():
    _, isolation = stress.devices([ISOLATION])
    assert isolation == [Isolation("xwell", "dpwdnw", "nw", isosub="iso"),
                         Isolation("xtub", "ddnwpsub", "nwt", substrate="sub"),
                         Isolation("xbox", "isolbox", "nwb", isosub="isob", substrate="subb")]


def test_global_node_keeps_its_name_inside_a_subcircuit(tmp_path):
    path = tmp_path / "global.spice"
    path.write_text(".global vbn\n.subckt cell a y\nXn y a gnd vbn sg13_lv_nmos\n.ends\nX1 a y cell\n")
    mos, _ = stress.devices([path])
    assert mos == [Mos("x1.xn", "nmos", "y", "a", "0", "vbn")]


@pytest.mark.parametrize("text, message", [
    ("Xn d g s sg13_lv_nmos\n", "has 3 nodes"),
    ("Mn d g s b nokit_nmos\n", "unparsed line"),
    ("X1 a b inv\n.subckt inv a y vdd\nXn y a 0 0 sg13_lv_nmos\n.ends\n", "where inv has 3 ports"),
    (".subckt loop a\nX1 a loop\n.ends\nX1 a loop\n", "instance of itself"),
    (".subckt open a\nXn a a a a sg13_lv_nmos\n", "has no .ends"),
    (".subckt twice a\n.ends\n.subckt twice a\n.ends\n", "defined twice"),
    (".if (1)\nXn d g s b sg13_lv_nmos\n.endif\n", "unparsed line"),
    ("Xn d g s b sg13_lv_nmos\nXn d g s b sg13_lv_nmos\n", "appear twice"),
    ("+ w=1u\n", "continuation"),
    (".control\nop\n", "no .endc"),
])
def test_netlist_faults_fail(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(StressError, match=message):
        stress.devices([path])


# NGSPICE

def test_operating_point_of_ngspice_against_hand_values(tmp_path):
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    deck = shutil.copy(CASES / "stress_ngspice.spice", tmp_path / "deck.sp")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    raw = tmp_path / "stress.raw"

    # ngspice writes the inner drain as v(x1.x2.dn).
    assert spiceraw.read(raw, least_points=1)["v(x1.x2.dn)"][0] == pytest.approx(0.3)
    report = stress.check([deck], raw)
    found = {figure: (worst.device, worst.quantity, worst.value) for figure, worst in report.worst.items()}
    assert found == {
        "vgs_max_v": ("x1.x2.xn", "VGB", pytest.approx(1.6, abs=1e-6)),
        "vdb_nmos_max_v": ("x1.x2.xn", "VDB", pytest.approx(0.7, abs=1e-6)),
        "vdb_pmos_max_v": ("xp", "VDB", pytest.approx(1.0, abs=1e-6)),
        "forward_max_v": ("xp", "source to body", pytest.approx(-0.3, abs=1e-6)),
        "iso_junction_max_v": ("xbox", "NWell to isolated PWell", pytest.approx(1.9, abs=1e-6)),
    }
    assert report.holds
    assert report.worst["vgs_max_v"].time is None


# INPUT FAULTS

def garbled_raw(path):
    write_raw(path, terminals(0.0, 1.0, 0.0, 0.0))
    path.write_bytes(path.read_bytes()[:-8])
    return path


@pytest.mark.parametrize("netlist, raw, message", [
    (NMOS, lambda folder: folder / "none.raw", "no raw file"),
    (NMOS, lambda folder: garbled_raw(folder / "garbled.raw"), "bytes of data"),
    (CASES / "stress_missing.spice", lambda folder: write_raw(folder / "op.raw", {"d": 0.0, "g": 0.0}),
     "no netlist"),
    (CASES / "stress_unparsed.spice", lambda folder: write_raw(folder / "op.raw", {"d": 0.0, "g": 0.0}),
     "unparsed line 'D1 g 0 dantenna'"),
    (CASES / "stress_unknown.spice", lambda folder: write_raw(folder / "op.raw", {"d": 0.0, "g": 0.0}),
     "names nosuchcell"),
    (NMOS, lambda folder: write_raw(folder / "op.raw", {"d": 0.0, "g": 1.0, "s": 0.0}), "lacks the device nodes b"),
    (CASES / "stress_no_mos.spice", lambda folder: write_raw(folder / "op.raw", {"d": 0.0, "g": 0.0}),
     "no MOS device"),
])
def test_input_faults_fail_in_the_check_and_the_command(tmp_path, capsys, netlist, raw, message):
    path = raw(tmp_path)
    with pytest.raises(StressError, match=message):
        stress.check([netlist], path)
    assert stress.main(["--raw", str(path), str(netlist)]) == 2
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1
    assert printed[0].startswith("STRESS ERROR")


# COMMAND

def test_command_prints_figures_places_and_verdict(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_standby")
    raw = write_raw(tmp_path / "op.raw", terminals(0.3, 1.2, 0.0, -0.4))
    assert stress.main(["--raw", str(raw), str(NMOS)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "vgs_max_v = 1.6",
        "vdb_nmos_max_v = 0.7",
        "vdb_pmos_max_v not measured, as the netlists hold no PMOS device",
        "forward_max_v = -0.4",
        "iso_junction_max_v not measured, as the netlists hold no isolation diode (dpwdnw or isolbox)",
        "vgs_max_v: VGB of xn at point 0, corner tt_standby",
        "vdb_nmos_max_v: VDB of xn at point 0, corner tt_standby",
        "forward_max_v: body to source of xn at point 0, corner tt_standby",
        "STRESS PASS every limit holds over 1 point at corner tt_standby",
    ]


def test_command_exits_1_past_a_limit(tmp_path):
    raw = write_raw(tmp_path / "tran.raw", terminals(0.0, (0.0, 1.7), 0.0, 0.0), time=[0.0, 2e-9])
    run = subprocess.run([sys.executable, "-m", "embias.study.stress", "--raw", str(raw), str(NMOS), "--corner", "ss"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    printed = run.stdout.splitlines()
    assert printed[0] == "vgs_max_v = 1.7"
    assert "vgs_max_v: VGS of xn at point 1 (time 2e-09 s), corner ss" in printed
    assert printed[-1] == "STRESS FAIL vgs_max_v 1.7 V over 1.65 V at corner ss"
