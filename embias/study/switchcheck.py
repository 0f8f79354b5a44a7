import argparse
import re
import sys
from pathlib import Path

from embias.models import characterise, spiceraw
from embias.study import bodyload, leakage, switchbench
from embias.study.switchbench import SwitchBenchError

ROOT = Path(__file__).resolve().parents[2]
SWITCH = ROOT / "cells" / "embias_biasswitch.spice"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "switchcheck"

FINE_STEP_NS = 0.01
# The coarse grid of the bench must give the wake time of a 10 ps run within this share.
WAKE_SHARE = 0.02
# The level error must lie within this factor of the load current times the bias PMOS's resistance.
LEVEL_FACTOR = 1.5
RESISTANCE_PROBE_V = 0.001


# DECKS

def header(corner, extracted=EXTRACTED, switch=SWITCH):
    lines = [f".lib cornerMOSlv.lib mos_{corner.process}",
             f".lib cornerMOShv.lib mos_{corner.process}",
             f".lib cornerDIO.lib dio_{corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} " + " ".join(f"{key}={value:g}" for key, value in sorted(corner.params.items()))]
    for path in [Path(extracted) / f"{name}.spice" for name in bodyload.fifo_counts()] + [Path(switch)]:
        if not path.is_file():
            raise SwitchBenchError(f"no netlist {path}; run signoff extract first")
        lines.append(f".include {path.resolve()}")
    return lines


def with_header(bench, corner, extracted=EXTRACTED, switch=SWITCH):
    title, rest = bench.split("\n", 1)
    return "\n".join([title] + header(corner, extracted, switch)) + "\n" + rest


def fine(bench, vdd):
    """The bench at a 10 ps step everywhere, with the wake time also measured by ngspice itself."""
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", bench, re.MULTILINE)
    if tran is None:
        raise SwitchBenchError("the bench has no 'tran STEP STOP 0 MAX' line")
    measures = [f"tran {FINE_STEP_NS:g}n {tran.group(2)} 0 {FINE_STEP_NS:g}n",
                f"meas tran sleep_fall when v(sleep)={vdd / 2:g} fall=1",
                f"meas tran vbn_in when v(vbn)={-switchbench.SETTLED_V:g} rise=last",
                f"meas tran vbp_in when v(vbp)={vdd + switchbench.SETTLED_V:g} fall=last",
                "echo measured $&sleep_fall $&vbn_in $&vbp_in"]
    return bench[:tran.start()] + "\n".join(measures) + bench[tran.end():]


def resistance_deck(corner, switch=SWITCH):
    """The bias PMOS of the schematic alone, on as in standby, with a millivolt across it."""
    found = [line.split() for line in Path(switch).read_text().splitlines() if line.startswith("XBIAS_P ")]
    if len(found) != 1:
        raise SwitchBenchError(f"{switch} has {len(found)} XBIAS_P lines")
    model, *sizes = found[0][5:]
    return "\n".join([f"* bias PMOS resistance at {corner.name}"] + header(corner, switch=switch)[:5] + [
        "Vsource s 0 {vrbp}",
        f"Vdrain d 0 {{vrbp - {RESISTANCE_PROBE_V:g}}}",
        "Vgate g 0 0",
        f"Xprobe d g s s {model} {' '.join(sizes)}",
        ".control", "set num_threads=1", "set filetype=binary", "op", "write resistance.raw", ".endc", ".end"]) + "\n"


# RUNS

def simulate(folder, deck, raw):
    try:
        return characterise.simulate(characterise.run_folder(folder), deck, raw, (), least_points=1)
    except (characterise.CharacteriseError, spiceraw.RawError) as error:
        raise SwitchBenchError(str(error)) from None


def measured(log):
    found = re.findall(r"^measured\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SwitchBenchError("ngspice printed no wake measurement")
    try:
        sleep_fall, vbn_in, vbp_in = (float(value) for value in found[0])
    except ValueError:
        raise SwitchBenchError(f"ngspice printed an unreadable wake measurement {found[0]}") from None
    return max(vbn_in, vbp_in) - sleep_fall


# COMPARISONS

def compare_wake(coarse_ns, fine_ns, share=WAKE_SHARE):
    if fine_ns <= 0:
        raise SwitchBenchError(f"the fine run gives a wake time of {fine_ns} ns")
    difference = coarse_ns / fine_ns - 1
    ok = abs(difference) <= share
    return ok, (f"wake: bench {coarse_ns:.3f} ns, 10 ps run measured by ngspice {fine_ns:.3f} ns, "
                f"{difference:+.2%} ({'within' if ok else 'past'} {share:.0%})")


def compare_level(level_error_v, load_a, resistance_ohm, factor=LEVEL_FACTOR):
    hand = load_a * resistance_ohm
    if hand <= 0 or level_error_v <= 0:
        raise SwitchBenchError(f"a level error of {level_error_v} V cannot be set against a hand figure of {hand} V")
    ratio = level_error_v / hand
    ok = 1 / factor <= ratio <= factor
    return ok, (f"VBP in standby: bench {level_error_v * 1e3:.4g} mV, load {load_a * 1e9:.4g} nA times "
                f"{resistance_ohm / 1e3:.4g} kohm = {hand * 1e3:.4g} mV, ratio {ratio:.3f} "
                f"({'within' if ok else 'past'} a factor of {factor:g})")


def check(corner, out=OUT, extracted=EXTRACTED, switch=SWITCH):
    out = Path(out)
    bench = with_header(switchbench.bench_deck(), corner, extracted, switch)
    simulate(out / "coarse", bench, switchbench.TRANSIENT_RAW)
    coarse = switchbench.figures(out / "coarse")
    simulate(out / "fine", fine(bench, corner.vdd), switchbench.TRANSIENT_RAW)
    fine_ns = measured((out / "fine" / "deck.log").read_text()) * 1e9
    wake_ok, wake_line = compare_wake(coarse["wake_ns"], fine_ns)

    standby = spiceraw.read(out / "coarse" / switchbench.STANDBY_RAW, least_points=1)
    probe = simulate(out / "resistance", resistance_deck(corner, switch), "resistance.raw")
    try:
        load_a = leakage.current(standby, "vvrbp")
        resistance = RESISTANCE_PROBE_V / abs(leakage.current(probe, "vdrain"))
    except leakage.LeakageError as error:
        raise SwitchBenchError(str(error)) from None
    distance = abs(coarse["standby"]["vbp"] - coarse["standby"]["vrbp"])
    level_ok, level_line = compare_level(distance, load_a, resistance)
    return wake_ok and level_ok, [wake_line, level_line]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The switch bench's wake time against a 10 ps run measured by "
                                                 "ngspice, and its level error against the load current times the "
                                                 "bias PMOS's resistance.")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        corner = characterise.corners()[args.corner]
        holds, lines = check(corner, Path(args.out) / args.corner)
    except (SwitchBenchError, characterise.CharacteriseError, KeyError) as error:
        print(f"SWITCH CHECK ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"SWITCH CHECK {'PASS' if holds else 'FAIL'} at {args.corner}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
