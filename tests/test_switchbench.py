import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from embias import build
from embias.study import bodyload, switchbench
from embias.study.switchbench import Levels, SwitchBenchError
from rawfiles import write_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = ROOT / "benches" / "switch.sp"
NS = 1e-9

# SYNTHETIC RUN
VDD, VRBN, VRBP = 1.2, -0.3, 1.6
RISE, FALL = 5.05 * NS, 300.05 * NS        # SLEEP through half of VDD
STEP = 0.01 * NS


def hand_time(tau_ns, swing_v):
    """Time in ns for an exponential of this swing to come within 10 mV of its end."""
    return tau_ns * math.log(swing_v / 0.010)


def run_vectors(sleep_taus=(3.0, 2.0), wake_taus=(1.0, 4.0), vbn_standby=VRBN, vbn_woken=0.0):
    """SLEEP up at 5 ns and down at 300 ns, each body net an exponential after each half-VDD crossing."""
    time = np.arange(0.0, 380.0 * NS + STEP / 2, STEP)
    sleep = np.interp(time, [0, 5 * NS, 5.1 * NS, 300 * NS, 300.1 * NS, 380 * NS], [0, 0, VDD, VDD, 0, 0])

    def body(active, standby, woken, sleep_tau, wake_tau):
        going = standby + (active - standby) * np.exp(-(time - RISE) / (sleep_tau * NS))
        reached = standby + (active - standby) * math.exp(-(FALL - RISE) / (sleep_tau * NS))
        coming = woken + (reached - woken) * np.exp(-(time - FALL) / (wake_tau * NS))
        return np.where(time < RISE, active, np.where(time < FALL, going, coming))

    vbn = body(0.0, vbn_standby, vbn_woken, sleep_taus[0], wake_taus[0])
    vbp = body(VDD, VRBP, VDD, sleep_taus[1], wake_taus[1])
    return time, {"sleep": sleep, "vbn": vbn, "vbp": vbp, "vdd": VDD, "vrbn": VRBN, "vrbp": VRBP}


def vectors_of(time, voltages):
    found = {"time": time}
    for node, values in voltages.items():
        found[f"v({node})"] = np.broadcast_to(np.asarray(values, dtype=float), time.shape)
    return found


ACTIVE = {"vbn": 0.0002, "vbp": 1.1997, "vdd": VDD, "vrbn": VRBN, "vrbp": VRBP}
STANDBY = {"vbn": -0.2993, "vbp": 1.5996, "vdd": VDD, "vrbn": VRBN, "vrbp": VRBP}


def signoff_folder(folder):
    """The three raw files of a run with its run.sp and cells.spice, as the post script finds them."""
    folder.mkdir(exist_ok=True)
    write_raw(folder / switchbench.ACTIVE_RAW, ACTIVE)
    write_raw(folder / switchbench.STANDBY_RAW, STANDBY)
    time, voltages = run_vectors()
    write_raw(folder / switchbench.TRANSIENT_RAW, voltages, time=time)
    shutil.copy(CASES / "switchbench_run.sp", folder / "run.sp")
    shutil.copy(CASES / "switchbench_cells.spice", folder / "cells.spice")
    return folder


# CROSSING

def test_crossing_rising_is_interpolated_on_a_straight_segment():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    signal = np.array([0.0, 0.0, 1.2, 1.2])
    assert switchbench.crossing(time, signal, 0.6, falling=False) == pytest.approx(1.5 * NS, abs=1e-18)
    assert switchbench.crossing(time, signal, 0.3, falling=False) == pytest.approx(1.25 * NS, abs=1e-18)


def test_crossing_falling_is_interpolated_on_a_straight_segment():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    signal = np.array([1.2, 1.2, 0.0, 0.0])
    assert switchbench.crossing(time, signal, 0.9, falling=True) == pytest.approx(1.25 * NS, abs=1e-18)


def test_crossing_takes_the_first_edge_after_the_given_time():
    time = np.arange(7) * NS
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 0.0])
    assert switchbench.crossing(time, signal, 0.6, falling=False) == pytest.approx(0.5 * NS)
    assert switchbench.crossing(time, signal, 0.6, falling=True, after=0.5 * NS) == pytest.approx(2.5 * NS)
    assert switchbench.crossing(time, signal, 0.6, falling=False, after=2.5 * NS) == pytest.approx(4.5 * NS)
    assert switchbench.crossing(time, signal, 0.6, falling=True, after=4.5 * NS) == pytest.approx(5.5 * NS)


def test_crossing_inside_the_segment_but_before_the_given_time_is_skipped():
    # The rise from 1 to 2 ns passes 0.6 V at 1.5 ns, before 1.8 ns, and the next rise does so at 4.5 ns.
    time = np.arange(6) * NS
    signal = np.array([0.0, 0.0, 1.2, 0.0, 0.0, 1.2])
    assert switchbench.crossing(time, signal, 0.6, falling=False, after=1.8 * NS) == pytest.approx(4.5 * NS)


@pytest.mark.parametrize("signal, falling, message", [
    ([0.0, 0.0, 0.5, 0.0], False, "never rises"),
    ([1.2, 1.2, 0.7, 1.2], True, "never falls"),
    ([1.2, 1.2, 0.0, 0.0], False, "never rises"),
])
def test_no_crossing_fails(signal, falling, message):
    time = np.arange(4) * NS
    with pytest.raises(SwitchBenchError, match=message):
        switchbench.crossing(time, np.array(signal), 0.6, falling=falling)


# SETTLING

def test_last_exit_one_nanosecond_after_the_edge():
    start = 2 * NS
    time = start + np.array([0.0, 0.2, 0.5, 1.5, 3.0]) * NS
    distance = np.array([0.3, 0.005, 0.02, 0.0, 0.0])    # dips into the band once before it leaves for good
    assert switchbench.settle_time(time, distance, start, time[-1]) == pytest.approx(1 * NS, abs=1e-18)


@pytest.mark.parametrize("last, settles", [(0.0105, False), (0.0095, True)])
def test_distance_at_the_end_of_the_window(last, settles):
    time = np.array([0.0, 1.0, 2.0]) * NS
    distance = np.array([0.05, 0.05, last])
    if settles:
        share = (0.05 - 0.010) / (0.05 - last)
        assert switchbench.settle_time(time, distance, 0.0, 2 * NS) == pytest.approx((1 + share) * NS, abs=1e-18)
    else:
        with pytest.raises(SwitchBenchError, match="still 10.5 mV"):
            switchbench.settle_time(time, distance, 0.0, 2 * NS)


def test_distance_that_never_leaves_reads_zero():
    time = np.array([0.0, 1.0, 2.0]) * NS
    assert switchbench.settle_time(time, np.full(3, 0.005), 0.0, 2 * NS) == 0.0


def test_points_outside_the_window_do_not_count():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    distance = np.array([0.5, 0.0, 0.0, 0.0, 0.5])
    assert switchbench.settle_time(time, distance, 1 * NS, 3 * NS) == 0.0


@pytest.mark.parametrize("start, end", [(1.2 * NS, 1.8 * NS), (5 * NS, 6 * NS)])
def test_empty_window_fails(start, end):
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(SwitchBenchError, match="no point in the settling window"):
        switchbench.settle_time(time, np.zeros(3), start, end)


# SLEEP AND WAKE TIMES

@pytest.mark.parametrize("wake_taus, wake_ns", [
    ((1.0, 4.0), hand_time(4.0, VRBP - VDD)),      # VBP settles last
    ((4.0, 1.0), hand_time(4.0, -VRBN)),           # VBN settles last
])
def test_wake_time_is_set_by_the_body_net_that_settles_last(wake_taus, wake_ns):
    time, voltages = run_vectors(wake_taus=wake_taus)
    _, wake_s = switchbench.transient_times(vectors_of(time, voltages), "run")
    assert wake_s == pytest.approx(wake_ns * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("sleep_taus, sleep_ns", [
    ((3.0, 2.0), hand_time(3.0, -VRBN)),           # VBN reaches VRBN last
    ((2.0, 3.0), hand_time(3.0, VRBP - VDD)),      # VBP reaches VRBP last
])
def test_sleep_time_is_set_by_the_body_net_that_settles_last(sleep_taus, sleep_ns):
    time, voltages = run_vectors(sleep_taus=sleep_taus)
    sleep_s, _ = switchbench.transient_times(vectors_of(time, voltages), "run")
    assert sleep_s == pytest.approx(sleep_ns * NS, abs=1e-3 * NS)


def test_hand_times_of_the_synthetic_run():
    assert hand_time(3.0, 0.3) == pytest.approx(10.2036, abs=1e-4)
    assert hand_time(4.0, 0.4) == pytest.approx(14.7555, abs=1e-4)


def test_bodies_11_mv_short_of_vrbn_when_sleep_falls_fail():
    time, voltages = run_vectors(vbn_standby=VRBN + 0.011)
    with pytest.raises(SwitchBenchError, match="11 mV from VRBN and VRBP when SLEEP fell"):
        switchbench.transient_times(vectors_of(time, voltages), "run")


def test_bodies_9_mv_short_of_vrbn_when_sleep_falls_pass():
    time, voltages = run_vectors(vbn_standby=VRBN + 0.009)
    sleep_s, _ = switchbench.transient_times(vectors_of(time, voltages), "run")

    # The distance to VRBN is 9 mV + 291 mV e^(-t/3 ns), so it enters the band at 3 ns ln(291).
    assert sleep_s == pytest.approx(3.0 * math.log(0.291 / 0.001) * NS, abs=1e-3 * NS)


def test_body_still_away_at_the_end_of_the_run_fails():
    time, voltages = run_vectors(vbn_woken=0.011)
    with pytest.raises(SwitchBenchError, match="still 11 mV from its target"):
        switchbench.transient_times(vectors_of(time, voltages), "run")


def test_sleep_that_never_falls_fails():
    time, voltages = run_vectors()
    voltages["sleep"] = np.where(time < 5 * NS, 0.0, VDD)
    with pytest.raises(SwitchBenchError, match="SLEEP never falls"):
        switchbench.transient_times(vectors_of(time, voltages), "run")


@pytest.mark.parametrize("missing, message", [
    ("time", "run has no time vector"),
    ("v(sleep)", "lacks the voltage of sleep"),
    ("v(vbn)", "lacks the voltage of vbn"),
    ("v(vbp)", "lacks the voltage of vbp"),
    ("v(vdd)", "lacks the voltage of vdd"),
    ("v(vrbn)", "lacks the voltage of vrbn"),
    ("v(vrbp)", "lacks the voltage of vrbp"),
])
def test_missing_vector_fails(missing, message):
    vectors = vectors_of(*run_vectors())
    del vectors[missing]
    with pytest.raises(SwitchBenchError, match=message):
        switchbench.transient_times(vectors, "run")


def test_bare_node_names_are_read_too():
    time, voltages = run_vectors()
    vectors = {"time": time} | {node: np.broadcast_to(values, time.shape) for node, values in voltages.items()}
    sleep_s, wake_s = switchbench.transient_times(vectors, "run")
    assert sleep_s == pytest.approx(hand_time(3.0, 0.3) * NS, abs=1e-3 * NS)
    assert wake_s == pytest.approx(hand_time(4.0, 0.4) * NS, abs=1e-3 * NS)


# LEVEL ERROR

def modes(active_vbn=0.0, active_vbp=VDD, standby_vbn=VRBN, standby_vbp=VRBP):
    return (Levels(active_vbn, active_vbp, VDD, VRBN, VRBP), Levels(standby_vbn, standby_vbp, VDD, VRBN, VRBP))


@pytest.mark.parametrize("changed, worst", [
    ({"active_vbn": -0.003}, "VBN active"),
    ({"active_vbp": VDD - 0.003}, "VBP active"),
    ({"standby_vbn": VRBN + 0.003}, "VBN standby"),
    ({"standby_vbp": VRBP + 0.003}, "VBP standby"),
])
def test_each_distance_can_be_the_worst(changed, worst):
    levels = {"active_vbn": 0.001, "active_vbp": VDD + 0.001, "standby_vbn": VRBN - 0.001,
              "standby_vbp": VRBP - 0.001} | changed
    error_v, at = switchbench.level_error(*modes(**levels))
    assert at == worst
    assert error_v == pytest.approx(0.003, abs=1e-12)


@pytest.mark.parametrize("first, second, worst", [(0.002, 0.005, "VBP standby"), (0.005, 0.002, "VBN active")])
def test_worst_of_two_unequal_distances_in_both_orders(first, second, worst):
    error_v, at = switchbench.level_error(*modes(active_vbn=first, standby_vbp=VRBP - second))
    assert at == worst
    assert error_v == pytest.approx(max(first, second), abs=1e-12)


# FIGURES AND POST

def test_figures_of_a_signoff_folder(tmp_path):
    found = switchbench.figures(signoff_folder(tmp_path / "run"))
    assert found["wake_ns"] == pytest.approx(hand_time(4.0, 0.4), abs=1e-3)
    assert found["sleep_ns"] == pytest.approx(hand_time(3.0, 0.3), abs=1e-3)
    assert found["level_error_mv"] == pytest.approx(0.7, abs=1e-9)
    assert found["level_error_at"] == "VBN standby"
    assert found["active"] == ACTIVE
    assert found["standby"] == STANDBY


STRESS_FIGURES = [
    "vgs_max_v = 0.4",
    "vdb_nmos_max_v = 0.3",
    "vdb_pmos_max_v = 0.4",
    "forward_max_v = 0.0",
    "iso_junction_max_v = 1.9",
]


def test_post_prints_the_figures_and_checks_the_stress(tmp_path):
    folder = signoff_folder(tmp_path / "run")
    lines, report = switchbench.post(folder)
    assert [line.split(" = ")[0] for line in lines[:3]] == ["wake_ns", "sleep_ns", "level_error_mv"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(hand_time(4.0, 0.4), abs=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(hand_time(3.0, 0.3), abs=1e-3)
    assert lines[2:] == ["level_error_mv = 0.7", "level error at VBN standby"]

    # VBN and VBP spread to -0.3 V and 1.6 V in standby, the widest reverse bias on the well diode.
    assert report.holds
    assert report.worst["iso_junction_max_v"].value == pytest.approx(1.9)
    assert report.worst["iso_junction_max_v"].device == "xwell_0"
    assert report.worst["vgs_max_v"].device == "xswitch.xp"
    assert report.worst["vdb_nmos_max_v"].device == "xload"

    written = json.loads((folder / "switch.json").read_text())
    assert written["level_error_at"] == "VBN standby"
    assert written["wake_ns"] == pytest.approx(hand_time(4.0, 0.4), abs=1e-3)


@pytest.mark.parametrize("raw", [switchbench.ACTIVE_RAW, switchbench.STANDBY_RAW, switchbench.TRANSIENT_RAW])
def test_missing_raw_file_fails(tmp_path, raw):
    folder = signoff_folder(tmp_path / "run")
    (folder / raw).unlink()
    with pytest.raises(SwitchBenchError, match=f"no raw file .*{re.escape(raw)}"):
        switchbench.figures(folder)
    with pytest.raises(SwitchBenchError, match="no raw file"):
        switchbench.post(folder)


def test_garbled_raw_file_fails(tmp_path):
    folder = signoff_folder(tmp_path / "run")
    path = folder / switchbench.TRANSIENT_RAW
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SwitchBenchError, match="bytes of data"):
        switchbench.figures(folder)


def test_operating_point_without_vrbp_fails(tmp_path):
    folder = signoff_folder(tmp_path / "run")
    write_raw(folder / switchbench.STANDBY_RAW, {node: value for node, value in STANDBY.items() if node != "vrbp"})
    with pytest.raises(SwitchBenchError, match="switch_standby.raw lacks the voltage of vrbp"):
        switchbench.figures(folder)


def test_post_without_the_cells_netlist_fails(tmp_path):
    folder = signoff_folder(tmp_path / "run")
    (folder / "cells.spice").unlink()
    with pytest.raises(SwitchBenchError, match="stress check: no netlist"):
        switchbench.post(folder)


def test_main_without_signoff_dir_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switchbench.main(["post"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip() == "SWITCH BENCH ERROR SIGNOFF_DIR is not set"


def test_main_on_a_folder_without_a_raw_file_exits_2(tmp_path, monkeypatch, capsys):
    folder = signoff_folder(tmp_path / "run")
    (folder / switchbench.ACTIVE_RAW).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert switchbench.main(["post"]) == 2
    assert capsys.readouterr().err.startswith("SWITCH BENCH ERROR no raw file")


def test_main_on_a_good_folder_exits_0(tmp_path, monkeypatch, capsys):
    folder = signoff_folder(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert switchbench.main(["post"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"wake_ns = 14\.755\d*", printed[0])
    assert re.fullmatch(r"sleep_ns = 10\.203\d*", printed[1])
    assert printed[2:4] == ["level_error_mv = 0.7", "level error at VBN standby"]
    assert printed[4:9] == STRESS_FIGURES
    assert printed[9].startswith("vgs_max_v: VGB of xswitch.xp at point ")
    assert printed[-1] == f"STRESS PASS every limit holds over {len(run_vectors()[0])} points at corner tt"


# DECK

@pytest.fixture(scope="module")
def deck():
    names = [bodyload.RING_END, *bodyload.stage_leaves(bodyload.FIFO_BITS)]
    if not all((bodyload.GDS / f"{name}.gds").is_file() for name in names):
        build.build(ROOT / "build")
    return switchbench.bench_deck().splitlines()


def test_deck_instantiates_the_switch(deck):
    assert deck.count("Xswitch sleep vbn vbp vdd vss vrbn vrbp embias_biasswitch") == 1
    assert deck[0] == "Bias switch with the body load of the 4 by 8 FIFO's leaves"
    assert deck[-1] == ".end"


def test_deck_holds_each_load_leaf_with_its_count(deck):
    counts = bodyload.fifo_counts()
    assert counts["embias_c2reset_1"] == 64
    loads = [line for line in deck if line.startswith("Xload_")]
    assert len(loads) == len(counts)
    for name, count in counts.items():
        found = [line for line in loads if line.split()[0] == f"Xload_{name.removeprefix('embias_')}"]
        assert len(found) == 1
        assert found[0].endswith(f" vdd vss vbn vbp {name} m={count}")
    assert "Xload_c2reset_1 vss vss vdd load_reset_q vdd vss vbn vbp embias_c2reset_1 m=64" in loads


def test_deck_holds_a_diode_per_well(deck):
    pwells = [line for line in deck if " dpwdnw " in line]
    tubs = [line for line in deck if " ddnwpsub " in line]
    assert len(pwells) == 8
    assert len(tubs) == 1

    # 4 bits: 8 C2 of 4.8 um, 9 inverters of 2.4 um, 4 NAND2 of 2.88 um and 3 keepers of 4.32 um in a row.
    assert pwells == [f"Xwell_{k} vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254" for k in range(8)]
    assert tubs == ["Xtub_0 vbp 0 ddnwpsub ab=3.52236e-09 pb=0.00025536"]


def test_deck_sleep_source_has_both_edges(deck):
    assert ".param sleep_level=0" in deck
    assert deck.count("Vsleep sleep 0 dc {sleep_level*vdd} pwl(0 0 5n 0 5.1n {vdd} 300n {vdd} 300.1n 0)") == 1


def test_deck_step_grid_is_fine_after_each_edge(deck):
    assert "* STEP GRID" in deck
    assert "Rgrid grid 0 1g" in deck
    sources = [line for line in deck if line.startswith("Vgrid grid 0 pwl(")]
    assert len(sources) == 1
    words = sources[0].removeprefix("Vgrid grid 0 pwl(").removesuffix(")").split()
    times = np.array([float(word.removesuffix("n")) for word in words[0::2]])
    assert set(words[1::2]) == {"0m", "1m"}
    assert np.all(np.diff(times) > 0)

    fine = np.diff(times) < 0.051
    assert times[0] == 0.0
    assert times[1] == pytest.approx(5.0)
    assert np.allclose(np.diff(times)[fine], 0.05)
    starts = times[:-1][fine]
    assert starts.min() == pytest.approx(5.0)
    assert starts[starts < 200].max() == pytest.approx(24.95)
    assert starts[starts > 200].min() == pytest.approx(300.0)
    assert starts.max() == pytest.approx(339.95)
    assert fine.sum() == 400 + 800


def test_deck_control_block(deck):
    start, end = deck.index(".control"), deck.index(".endc")
    assert deck[start + 1:end] == [
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write switch_active.raw",
        "alterparam sleep_level=1",
        "reset",
        "op",
        "write switch_standby.raw",
        "alterparam sleep_level=0",
        "reset",
        "tran 1n 380n 0 1n",
        "write switch_transient.raw",
    ]
    assert deck[end + 1:] == [".end"]


def test_committed_bench_is_that_of_the_generator(deck):
    # make update-views copies a changed deck into benches, so this fails until it has been run.
    assert COMMITTED.read_text() == switchbench.bench_deck()


def test_deck_without_the_leaf_gds_fails(tmp_path):
    with pytest.raises(SwitchBenchError, match="no GDS file"):
        switchbench.write_bench(tmp_path / "switch.sp", tmp_path / "none")
    assert not (tmp_path / "switch.sp").exists()


def test_deck_command_writes_the_deck(tmp_path, deck, capsys):
    out = tmp_path / "benches" / "switch.sp"
    assert switchbench.main(["deck", "--out", str(out)]) == 0
    assert capsys.readouterr().out.strip() == f"wrote {out}"
    assert out.read_text().splitlines() == deck


# DEVICE CLASSES

@pytest.mark.parametrize("path, label", [
    ("xswitch.xrail_n", "rail switches"),
    ("xswitch.xrail_nand_na", "SLEEP logic"),
    ("xswitch.xbias_p", "bias switches"),
    ("xswitch.xbias_off_p", "SLEEP logic"),
    ("xswitch.xlow_latch_rail", "low-side shifter"),
    ("xswitch.xhigh_pulldown_bias", "high-side shifter"),
    ("xload_c2reset_1.x3", "FIFO leaves"),
    ("xwell_0", "isolation junctions"),
])
def test_device_class(path, label):
    assert switchbench.device_class(path) == label


def test_device_of_no_class_fails():
    with pytest.raises(SwitchBenchError, match="belongs to no class"):
        switchbench.device_class("xswitch.xextra")
