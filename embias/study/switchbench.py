import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embias.models import spiceraw
from embias.study import bodyload, stress
from embias.study.bodyload import BodyLoadError

ROOT = Path(__file__).resolve().parents[2]
BUILT_BENCH = ROOT / "build" / "benches" / "switch.sp"

ACTIVE_RAW, STANDBY_RAW, TRANSIENT_RAW = "switch_active.raw", "switch_standby.raw", "switch_transient.raw"

# SLEEP rises at RISE_NS and falls at FALL_NS. Each edge takes EDGE_NS, and the run ends END_NS after the fall.
RISE_NS = 5.0
FALL_NS = 300.0
EDGE_NS = 0.1
END_NS = 80.0
COARSE_STEP_NS = 1.0

# ngspice sets a time point at every corner of a PWL source, so a zig-zag source that drives nothing
# keeps the step at FINE_STEP_NS in a window after each SLEEP edge and leaves it coarse elsewhere.
FINE_STEP_NS = 0.05
FINE_WINDOW_NS = {"rise": 20.0, "fall": 40.0}

# A body net is settled once it stays within this distance of its target.
SETTLED_V = 0.010


class SwitchBenchError(Exception):
    pass


# DECK

def load_lines(bits=bodyload.FIFO_BITS, stages=bodyload.FIFO_STAGES, gds_folder=bodyload.GDS):
    """The FIFO's leaves by their count, inputs low and reset released, and a diode per contiguous well."""
    counts = bodyload.fifo_counts(bits, stages)
    lines = ["* LOAD"]
    instances = {
        "embias_c2reset_1": "vss vss vdd load_reset_q vdd vss vbn vbp",
        "embias_inv_1": "vss load_inv_y vdd vss vbn vbp",
        "embias_nand2_1": "vss vss load_nand_y vdd vss vbn vbp",
        "embias_c2keeper_1": "vss vss load_keeper_q vdd vss vbn vbp",
    }
    if set(counts) != set(instances):
        raise SwitchBenchError(f"no load instance for {', '.join(sorted(set(counts) ^ set(instances)))}")
    for name, count in counts.items():
        lines.append(f"Xload_{name.removeprefix('embias_')} {instances[name]} {name} m={count}")
    found = bodyload.wells(bits, stages, gds_folder)
    for index, well in enumerate(w for w in found if w.kind == "pwell"):
        lines.append(well.diode(f"well_{index}", "vbn", "vbp"))
    for index, well in enumerate(w for w in found if w.kind == "substrate"):
        lines.append(well.diode(f"tub_{index}", "vbn", "vbp"))
    return lines


def grid_source():
    corners = [(0.0, 0)]
    for start, window in ((RISE_NS, FINE_WINDOW_NS["rise"]), (FALL_NS, FINE_WINDOW_NS["fall"])):
        count = round(window / FINE_STEP_NS)
        corners += [(start + k * FINE_STEP_NS, k % 2) for k in range(count + 1)]
    points = " ".join(f"{time:.6g}n {level}m" for time, level in corners)
    return ["* STEP GRID", f"Vgrid grid 0 pwl({points})", "Rgrid grid 0 1g"]


def bench_deck(gds_folder=bodyload.GDS):
    sleep = (f"pwl(0 0 {RISE_NS:g}n 0 {RISE_NS + EDGE_NS:g}n {{vdd}} {FALL_NS:g}n {{vdd}} "
             f"{FALL_NS + EDGE_NS:g}n 0)")
    lines = [
        "Bias switch with the body load of the 4 by 8 FIFO's leaves",
        "* Written by python3 -m embias.study.switchbench deck from the leaf GDS; "
        "make update-views refreshes the committed copy.",
        ".param sleep_level=0",
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        "Vvrbn vrbn 0 {vrbn}",
        "Vvrbp vrbp 0 {vrbp}",
        f"Vsleep sleep 0 dc {{sleep_level*vdd}} {sleep}",
        "Xswitch sleep vbn vbp vdd vss vrbn vrbp embias_biasswitch",
    ]
    lines += load_lines(gds_folder=gds_folder)
    lines += grid_source()
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        f"write {ACTIVE_RAW}",
        "alterparam sleep_level=1",
        "reset",
        "op",
        f"write {STANDBY_RAW}",
        "alterparam sleep_level=0",
        "reset",
        f"tran {COARSE_STEP_NS:g}n {FALL_NS + END_NS:g}n 0 {COARSE_STEP_NS:g}n",
        f"write {TRANSIENT_RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_bench(path=BUILT_BENCH, gds_folder=bodyload.GDS):
    try:
        deck = bench_deck(gds_folder)
    except BodyLoadError as error:
        raise SwitchBenchError(str(error)) from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    return path


# MEASUREMENT

@dataclass(frozen=True)
class Levels:
    vbn: float
    vbp: float
    vdd: float
    vrbn: float
    vrbp: float


def _vector(vectors, node, where):
    for name in (f"v({node})", node):
        if name in vectors:
            return np.asarray(vectors[name], dtype=float)
    raise SwitchBenchError(f"{where} lacks the voltage of {node}")


def levels(vectors, where):
    values = {node: _vector(vectors, node, where) for node in ("vbn", "vbp", "vdd", "vrbn", "vrbp")}
    return Levels(**{node: float(value[0]) for node, value in values.items()})


def level_error(active, standby):
    """Worst distance in V of a body net from its target: VSS and VDD while active, VRBN and VRBP in standby."""
    distances = {
        "VBN active": abs(active.vbn),
        "VBP active": abs(active.vbp - active.vdd),
        "VBN standby": abs(standby.vbn - standby.vrbn),
        "VBP standby": abs(standby.vbp - standby.vrbp),
    }
    worst = max(distances, key=distances.get)
    return distances[worst], worst


def crossing(time, signal, level, falling, after=0.0):
    """First time after 'after' at which the signal passes the level in the given sense, interpolated."""
    above = signal > level
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        if (above[k - 1] and not above[k]) if falling else (not above[k - 1] and above[k]):
            share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            found = float(time[k - 1] + share * (time[k] - time[k - 1]))
            if found > after:
                return found
    raise SwitchBenchError(f"SLEEP never {'falls' if falling else 'rises'} through {level:.3g} V after {after:.3g} s")


def settle_time(time, distance, start, end, limit=SETTLED_V):
    """Time from start until the distance stays within the limit up to end, interpolated at the last exit."""
    window = (time >= start) & (time <= end)
    if not window.any():
        raise SwitchBenchError("the run holds no point in the settling window")
    chosen_time, chosen = time[window], distance[window]
    outside = np.nonzero(chosen > limit)[0]
    if chosen[-1] > limit:
        raise SwitchBenchError(f"a body net is still {chosen[-1] * 1e3:.3g} mV from its target "
                               f"{(end - start) * 1e9:.3g} ns after the edge")
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    share = (chosen[k] - limit) / (chosen[k] - chosen[k + 1])
    return float(chosen_time[k] + share * (chosen_time[k + 1] - chosen_time[k]) - start)


def transient_times(vectors, where):
    """Sleep and wake times in s: SLEEP crossing half of VDD until both body nets settle at their targets."""
    if "time" not in vectors:
        raise SwitchBenchError(f"{where} has no time vector")
    time = np.asarray(vectors["time"], dtype=float)
    sleep, vbn, vbp = (_vector(vectors, node, where) for node in ("sleep", "vbn", "vbp"))
    vdd, vrbn, vrbp = (_vector(vectors, node, where) for node in ("vdd", "vrbn", "vrbp"))
    half = float(vdd[0]) / 2
    rise = crossing(time, sleep, half, falling=False)
    fall = crossing(time, sleep, half, falling=True, after=rise)
    standby = np.maximum(np.abs(vbn - vrbn), np.abs(vbp - vrbp))
    active = np.maximum(np.abs(vbn), np.abs(vbp - vdd))
    before = time < fall
    if standby[before][-1] > SETTLED_V:
        raise SwitchBenchError(f"the body nets were {standby[before][-1] * 1e3:.3g} mV from VRBN and VRBP "
                               f"when SLEEP fell, so the wake time would start short")
    return settle_time(time, standby, rise, fall), settle_time(time, active, fall, float(time[-1]))


def figures(folder):
    folder = Path(folder)
    try:
        active = levels(spiceraw.read(folder / ACTIVE_RAW, least_points=1), ACTIVE_RAW)
        standby = levels(spiceraw.read(folder / STANDBY_RAW, least_points=1), STANDBY_RAW)
        sleep_s, wake_s = transient_times(spiceraw.read(folder / TRANSIENT_RAW), TRANSIENT_RAW)
    except spiceraw.RawError as error:
        raise SwitchBenchError(str(error)) from None
    error_v, worst = level_error(active, standby)
    return {"wake_ns": wake_s * 1e9, "sleep_ns": sleep_s * 1e9, "level_error_mv": error_v * 1e3,
            "level_error_at": worst, "active": active.__dict__, "standby": standby.__dict__}


def post(folder):
    folder = Path(folder)
    found = figures(folder)
    lines = [f"wake_ns = {found['wake_ns']:.6g}", f"sleep_ns = {found['sleep_ns']:.6g}",
             f"level_error_mv = {found['level_error_mv']:.6g}",
             f"level error at {found['level_error_at']}"]
    (folder / "switch.json").write_text(json.dumps(found, indent=1) + "\n")
    try:
        report = stress.check([folder / "run.sp", folder / "cells.spice"], folder / TRANSIENT_RAW)
    except stress.StressError as error:
        raise SwitchBenchError(f"stress check: {error}") from None
    return lines, report


# DEVICE CLASSES

CLASSES = {
    "SLEEP logic": ("xsleep_", "xrail_nand_", "xbias_nand_", "xrail_off_", "xbias_off_", "xrail_late_", "xbias_late_"),
    "low-side shifter": ("xlow_",),
    "high-side shifter": ("xhigh_",),
    "rail switches": ("xrail_n", "xrail_p"),
    "bias switches": ("xbias_n", "xbias_p"),
    "FIFO leaves": ("xload_",),
}
ISOLATION_PREFIXES = ("xwell_", "xtub_")


def device_class(path):
    """The class of a flattened device path such as xswitch.xrail_p or xload_inv_1.xmn."""
    parts = path.split(".")
    name = parts[1] if parts[0] == "xswitch" and len(parts) > 1 else parts[0]
    if name.startswith(ISOLATION_PREFIXES):
        return "isolation junctions"
    for label, prefixes in CLASSES.items():
        exact = label in ("rail switches", "bias switches")
        if any(name == prefix if exact else name.startswith(prefix) for prefix in prefixes):
            return label
    raise SwitchBenchError(f"device {path} belongs to no class")


def class_stress(netlists, raw):
    """Worst stress figures of each device class over the bench's transient."""
    try:
        devices, _ = stress.devices(netlists)
        for device in devices:
            device_class(device.path)
        return {label: stress.check(netlists, raw, select=lambda path, label=label: device_class(path) == label)
                for label in CLASSES}
    except stress.StressError as error:
        raise SwitchBenchError(f"stress check: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="The bias switch's bench: both modes in DC, then SLEEP up and down.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the bench deck from the leaf GDS")
    deck.add_argument("--out", default=str(BUILT_BENCH))
    commands.add_parser("post", help="print the figures of a signoff run (in $SIGNOFF_DIR)")
    classes = commands.add_parser("classes", help="worst stress of each device class over a finished run")
    classes.add_argument("raw", help="the run's transient raw file")
    classes.add_argument("netlists", nargs="+", help="the run's deck and the netlists it includes")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            print(f"wrote {write_bench(args.out)}")
            return 0
        if args.command == "classes":
            for label, report in class_stress(args.netlists, args.raw).items():
                worst = ", ".join(f"{figure} {report.worst[figure].value:.3f}" for figure in stress.FIGURES
                                  if report.worst[figure] is not None)
                print(f"{label}: {worst}")
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SwitchBenchError("SIGNOFF_DIR is not set")
        lines, report = post(folder)
    except SwitchBenchError as error:
        print(f"SWITCH BENCH ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print("\n".join(stress.summary(report, os.environ.get("SIGNOFF_CORNER"))))
    # The switch rows judge the stress figures, so a run that measured them has done its part.
    return 0


if __name__ == "__main__":
    sys.exit(main())
