import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from embias.models import characterise, spiceraw
from embias.models.characterise import CharacteriseError
from embias.models.spiceraw import RawError
from embias.study import stress
from embias.study.stress import StressError

ROOT = Path(__file__).resolve().parents[2]
SWITCH = ROOT / "cells" / "embias_biasswitch.spice"
OUT = ROOT / "build" / "bodies"
CORNERS = ("tt", "ss")

MODES = ("active", "standby")               # SLEEP low, SLEEP high
TERMINALS = (("d", "drain"), ("g", "gate"), ("s", "source"))
TOLERANCE_V = 0.010

# Nodes of the bench, as ngspice writes them.
VSS, VDD, VBN, VBP = "vss", "vdd", "vbn", "vbp"
INSTANCE = "Xswitch sleep vbn vbp vdd vss vrbn vrbp embias_biasswitch"
SLEEP_ERROR_V = 0.001

# Levels are kept to 1 nV, so that the printed margin and the verdict always agree.
DIGITS = 9


class BodiesError(Exception):
    pass


# RULE

@dataclass(frozen=True)
class Reading:
    device: str
    body: str
    terminal: str       # drain, gate or source
    node: str
    mode: str
    level: float        # V
    low: float          # V, tolerance included
    high: float         # V, tolerance included

    @property
    def margin(self):
        """Distance inside the allowed range, negative outside it."""
        return round(min(self.level - self.low, self.high - self.level), DIGITS) + 0.0

    @property
    def holds(self):
        return self.margin >= 0


@dataclass
class Report:
    worst: list = field(default_factory=list)        # the worst reading of each device, in netlist order
    violations: list = field(default_factory=list)   # every reading outside its range, worst first

    @property
    def holds(self):
        return not self.violations


def _level(levels, mode, node):
    if node not in levels[mode]:
        raise BodiesError(f"node {node} has no {mode} level")
    try:
        value = float(levels[mode][node])
    except (TypeError, ValueError):
        raise BodiesError(f"node {node} has the {mode} level {levels[mode][node]!r}") from None
    if not math.isfinite(value):
        raise BodiesError(f"node {node} has the {mode} level {value}")
    return value


def check(mos, levels, vss, vdd, vbn, vbp, tolerance=TOLERANCE_V):
    """Every terminal of every device on a VBN or VBP body against the rails and that body, in both modes.

    levels maps each mode to a mapping of node name to DC level in V.
    """
    biased = [device for device in mos if device.b in (vbn, vbp)]
    if not biased:
        raise BodiesError(f"no device has its body on {vbn} or {vbp}")
    missing = [mode for mode in MODES if mode not in levels]
    if missing:
        raise BodiesError(f"no levels for the {' and '.join(missing)} mode")

    report = Report()
    for device in biased:
        readings = []
        for mode in MODES:
            body = _level(levels, mode, device.b)
            low = min(_level(levels, mode, vss), body) - tolerance
            high = max(_level(levels, mode, vdd), body) + tolerance
            for attribute, terminal in TERMINALS:
                node = getattr(device, attribute)
                level = round(_level(levels, mode, node), DIGITS) + 0.0
                readings.append(Reading(device.path, device.b, terminal, node, mode, level,
                                        round(low, DIGITS) + 0.0, round(high, DIGITS) + 0.0))
        report.worst.append(min(readings, key=lambda reading: reading.margin))
        report.violations += [reading for reading in readings if not reading.holds]
    report.violations.sort(key=lambda reading: reading.margin)
    return report


# SIMULATION

def ngspice_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BodiesError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def deck(netlist, corner):
    """Both operating points of the switch at one corner, SLEEP low then high, with VBN and VBP unloaded."""
    try:
        vrbn, vrbp = float(corner.params["vrbn"]), float(corner.params["vrbp"])
    except (KeyError, TypeError, ValueError) as error:
        raise BodiesError(f"corner {corner.name} gives no usable vrbn and vrbp ({error})") from None
    models = ngspice_folder() / "models"
    libraries = [models / "cornerMOSlv.lib", models / "cornerMOShv.lib"]
    for library in libraries:
        if not library.is_file():
            raise BodiesError(f"no model library {library}")
    lines = [f"* Body levels of embias_biasswitch at {corner.name}"]
    lines += [f".lib {library} mos_{corner.process}" for library in libraries]
    lines += [
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
        f"Vvdd vdd 0 {corner.vdd:g}",
        "Vvss vss 0 0",
        f"Vvrbn vrbn 0 {vrbn:g}",
        f"Vvrbp vrbp 0 {vrbp:g}",
        "Vsleep sleep 0 0",
        INSTANCE,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write active.raw",
        f"alter vsleep dc={corner.vdd:g}",
        "op",
        "write standby.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_devices(netlist, folder):
    """MOS devices of the netlist's embias_biasswitch as the bench instances it, named as ngspice writes them."""
    top = Path(folder) / "top.spice"
    top.write_text(INSTANCE + "\n")
    try:
        mos, _ = stress.devices([netlist, top])
    except StressError as error:
        raise BodiesError(str(error)) from None
    return mos


def read_levels(folder, vdd):
    """Node levels of both raw files in the run folder, keyed by mode and node name."""
    levels = {}
    for mode, sleep in zip(MODES, (0.0, vdd)):
        try:
            vectors = spiceraw.read(Path(folder) / f"{mode}.raw", ("v(sleep)",), least_points=1)
        except RawError as error:
            raise BodiesError(str(error)) from None
        if len(vectors["v(sleep)"]) != 1:
            raise BodiesError(f"{mode}.raw holds {len(vectors['v(sleep)'])} points, not one operating point")

        # Each file must hold its own operating point, and SLEEP tells the two apart.
        if abs(vectors["v(sleep)"][0] - sleep) > SLEEP_ERROR_V:
            raise BodiesError(f"{mode}.raw has SLEEP at {vectors['v(sleep)'][0]:.4g} V, not {sleep:g} V")
        found = {name[2:-1]: float(values[0]) for name, values in vectors.items()
                 if name.startswith("v(") and name.endswith(")")}
        found["0"] = 0.0
        levels[mode] = found
    return levels


def simulate(netlist, corner, folder):
    """Levels of every node of the switch in both modes at one corner, from one ngspice run."""
    text = deck(netlist, corner)
    try:
        folder = characterise.run_folder(folder)
    except CharacteriseError as error:
        raise BodiesError(str(error)) from None

    # characterise.simulate removes only the raw file that it reads.
    for mode in MODES:
        (folder / f"{mode}.raw").unlink(missing_ok=True)
    try:
        characterise.simulate(folder, text, "standby.raw", ("v(sleep)",), least_points=1)
    except (CharacteriseError, RawError) as error:
        raise BodiesError(str(error)) from None
    return read_levels(folder, corner.vdd)


def run(netlist, corner, folder):
    if not Path(netlist).is_file():
        raise BodiesError(f"no netlist {netlist}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    mos = switch_devices(netlist, folder)
    levels = simulate(netlist, corner, folder)
    return check(mos, levels, VSS, VDD, VBN, VBP)


# REPORT

def volts(value):
    return f"{round(value, 4) + 0.0:g}"


def describe(reading):
    return (f"{reading.device} {reading.terminal} ({reading.node}) at {volts(reading.level)} V in {reading.mode}, "
            f"allowed {volts(reading.low)} to {volts(reading.high)} V")


def summary(report, corner):
    width = max(len(reading.device) for reading in report.worst)
    printed = [f"{reading.device:<{width}}  body {reading.body}  worst {reading.terminal} in {reading.mode}"
               f"  {volts(reading.level)} V  margin {reading.margin * 1e3:.1f} mV" for reading in report.worst]
    if report.holds:
        printed.append(f"BODIES PASS {len(report.worst)} devices on VBN or VBP bodies at {corner}")
    else:
        printed.append(f"BODIES FAIL at {corner}: {'; '.join(describe(reading) for reading in report.violations)}")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Terminal levels of the bias switch's devices on VBN and VBP "
                                                 "bodies, in the active and the standby operating point.")
    parser.add_argument("netlist", nargs="?", default=str(SWITCH), help="netlist holding embias_biasswitch")
    parser.add_argument("--corner", action="append", dest="corners", help=f"default {' and '.join(CORNERS)}")
    parser.add_argument("--out", default=str(OUT), help="run folders, one per corner")
    args = parser.parse_args(argv)

    status = 0
    try:
        known = characterise.corners()
    except CharacteriseError as error:
        print(f"BODIES ERROR {error}")
        return 2
    for name in args.corners or CORNERS:
        # A crash must not exit 1, which reads as a violation.
        try:
            if name not in known:
                raise BodiesError(f"no corner {name} in the limits")
            report = run(args.netlist, known[name], Path(args.out) / name)
        except BodiesError as error:
            print(f"BODIES ERROR {error} at {name}")
            status = 2
            continue
        except Exception as error:
            print(f"BODIES ERROR {type(error).__name__}: {error} at {name}")
            status = 2
            continue
        for line in summary(report, name):
            print(line)
        if not report.holds and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
