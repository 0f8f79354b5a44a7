import argparse
import json
import sys
from pathlib import Path

from embias.models import characterise, spiceraw
from embias.study import bodyload, leakage
from embias.study.leakage import LeakageError

ROOT = Path(__file__).resolve().parents[2]
SWITCH = ROOT / "cells" / "embias_biasswitch.spice"
DESIGNS = {
    "design 1": ROOT / "benches" / "biasswitch" / "design_1.spice",
    "design 2": ROOT / "benches" / "biasswitch" / "design_2.spice",
    "design 3 as first sized": ROOT / "benches" / "biasswitch" / "design_3_first.spice",
    "design 3 as built": SWITCH,
}
OUT = ROOT / "build" / "switchleakage"
LEAKAGE_RUNS = ROOT / "build" / "leakage"
CORNERS = ("tt", "ss")
MODES = ("active", "standby")
SUPPLIES = ("VDD", "VSS", "VRBN", "VRBP")

# Sparse 1.3, ngspice's default solver, gave a VDD current 150 times too high on this switch at tt while every
# node voltage was right, so the runs use KLU and refuse an operating point whose source currents do not add up.
BALANCE_SHARE = 0.01
BALANCE_FLOOR_A = 1e-14


# DECK

def deck(corner, netlist):
    levels = {"VDD": "{vdd}", "VSS": "0", "VRBN": "{vrbn}", "VRBP": "{vrbp}"}
    lines = [f"* bias switch leakage at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".lib cornerMOShv.lib mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} " + " ".join(f"{key}={value:g}" for key, value in sorted(corner.params.items())),
             f".include {netlist}",
             ".param sleep_level=0"]
    lines += [f"V{port.lower()} {port.lower()} 0 {level}" for port, level in levels.items()]
    lines += ["Vsleep sleep 0 {sleep_level*vdd}",
              "Xswitch sleep vbn vbp vdd vss vrbn vrbp embias_biasswitch",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              f"option gmin={leakage.GMIN:g} abstol=1e-15 klu",
              "op",
              "write active.raw",
              "alterparam sleep_level=1",
              "reset",
              "op",
              "write standby.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def mode_power(vectors, where):
    """Power in pW delivered by each supply and by the SLEEP input, after checking that the currents add up."""
    nodes = {port: port.lower() for port in SUPPLIES}
    nodes["SLEEP"] = "sleep"
    power, currents = {}, []
    for port, node in nodes.items():
        level = leakage.voltage(vectors, node)
        delivered = leakage.current(vectors, f"v{node}")
        currents.append(delivered)
        power[port] = level * delivered * 1e12
    total = sum(currents)
    largest = max(abs(current) for current in currents)
    if abs(total) > max(BALANCE_SHARE * largest, BALANCE_FLOOR_A):
        raise LeakageError(f"{where}: the source currents add up to {total:.4g} A against a largest of {largest:.4g} A, "
                           f"so the operating point cannot be read as leakage")
    return power


def summary(active, standby):
    """Ratio of standby to active power from the supplies; the SLEEP input's share is printed apart."""
    result = {}
    for mode, power in (("active", active), ("standby", standby)):
        result[f"{mode}_pw"] = sum(power[port] for port in SUPPLIES)
        result[f"{mode}_sleep_pw"] = power["SLEEP"]
        result[f"{mode}_supplies_pw"] = {port: power[port] for port in SUPPLIES}
    if result["active_pw"] <= 0:
        raise LeakageError(f"active power of {result['active_pw']:.4g} pW cannot be a ratio's base")
    result["ratio"] = result["standby_pw"] / result["active_pw"]
    return result


def run(corner, netlist, folder):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LeakageError(f"no netlist {netlist}")
    try:
        folder = characterise.run_folder(folder)
        for raw in ("active.raw", "standby.raw"):
            (folder / raw).unlink(missing_ok=True)
        characterise.simulate(folder, deck(corner, netlist.resolve()), "active.raw", (), least_points=1)
        power = {mode: mode_power(spiceraw.read(folder / f"{mode}.raw", least_points=1), f"{netlist.name} {mode}")
                 for mode in MODES}
    except (characterise.CharacteriseError, spiceraw.RawError) as error:
        raise LeakageError(str(error)) from None
    return summary(power["active"], power["standby"])


# THE FIFO'S LEAVES

def fifo_power(corner_name, runs=LEAKAGE_RUNS, bits=bodyload.FIFO_BITS, stages=bodyload.FIFO_STAGES):
    """Rail and standby power of the 4 by 8 FIFO's leaves, ring-ends included, from the leakage study's runs."""
    path = Path(runs) / f"{corner_name}.json"
    if not path.is_file():
        raise LeakageError(f"no leakage study run {path}; run python3 -m embias.study.leakagestudy run first")
    try:
        results = json.loads(path.read_text())["results"]
    except (json.JSONDecodeError, KeyError) as error:
        raise LeakageError(f"{path}: {error}") from None
    counts = dict(bodyload.fifo_counts(bits, stages))
    counts[bodyload.RING_END] = 2 * stages
    total = {"rail_pw": 0.0, "standby_pw": 0.0}
    for name, count in counts.items():
        short = name.removeprefix("embias_")
        if short not in results:
            raise LeakageError(f"{path} has no figures for {short}")
        for key in total:
            total[key] += count * results[short][key]
    return total


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Standby over active static power of the bias switch, VBN and VBP "
                                                 "unloaded, for the switch and each design tried.")
    parser.add_argument("--designs", action="store_true", help="also run the designs tried before this one")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    chosen = DESIGNS if args.designs else {"design 3 as built": SWITCH}
    try:
        every_corner = characterise.corners()
        found = {}
        for name, netlist in chosen.items():
            for corner_name in CORNERS:
                folder = Path(args.out) / name.replace(" ", "_") / corner_name
                found[(name, corner_name)] = run(every_corner[corner_name], netlist, folder)
        leaves = {corner_name: fifo_power(corner_name) for corner_name in CORNERS}
    except LeakageError as error:
        print(f"LEAKAGE ERROR {error}", file=sys.stderr)
        return 2
    print(f"{'design':<24} {'corner':<6} {'active (pW)':>11} {'standby (pW)':>12} {'ratio':>6} "
          f"{'SLEEP pin, standby (pW)':>23}")
    for (name, corner_name), result in found.items():
        print(f"{name:<24} {corner_name:<6} {result['active_pw']:>11.2f} {result['standby_pw']:>12.2f} "
              f"{result['ratio']:>6.3f} {result['standby_sleep_pw']:>23.2f}")
    for corner_name, total in leaves.items():
        switch = found[("design 3 as built", corner_name)]
        print(f"4 by 8 FIFO leaves at {corner_name}: {total['rail_pw'] / 1e3:.2f} nW at the rails, "
              f"{total['standby_pw'] / 1e3:.2f} nW in standby; the switch adds {switch['standby_pw']:.1f} pW in standby "
              f"({switch['standby_pw'] / total['standby_pw']:.2%})")
    (Path(args.out) / "figures.json").write_text(
        json.dumps({f"{name}/{corner_name}": result for (name, corner_name), result in found.items()}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
