import argparse
import json
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from embias.models import characterise, spiceraw
from embias.study import junctions, stress
from embias.models.characterise import CELLS, KIT_REFERENCES

ROOT = Path(__file__).resolve().parents[2]
BUILT_BENCH = ROOT / "build" / "benches" / "leakage.sp"
RAW = "leakage.raw"

# The default gmin of 1e-12 S sits across every junction and reads about 14 pW per leaf at tt, more than the
# isolation junctions themselves, so the bench lowers it.
GMIN = 1e-18

# A held node further than this share of VDD from its level means the operating point fell into another state.
STATE_TOLERANCE = 0.1

# Standby at the rail voltages gives the rail figures again to within solver noise, which must not mark a state.
WORSE_SHARE = 1e-6

RAIL, STANDBY = "rail", "standby"
BIAS_LEVELS = {RAIL: ("0", "{vdd}"), STANDBY: ("{vrbn}", "{vrbp}")}
SUPPLIES = ("VDD", "VSS", "VBN", "VBP")


class LeakageError(Exception):
    pass


# LEAVES

@dataclass(frozen=True)
class Leaf:
    name: str
    ports: tuple
    inputs: tuple = ()
    output: str = ""
    held: tuple = ()            # inner nodes of the storage loop, and the level of each in a held state
    states: tuple = (((), None),)
    bodies: bool = True         # kit cells tie their bodies to VDD and VSS inside
    parts: tuple = ()           # (instance, cell, ports) of a leaf made of kit cells

    @property
    def short(self):
        return self.name.removeprefix("embias_")

    @property
    def supplies(self):
        return SUPPLIES if self.bodies else SUPPLIES[:2]


def state_name(leaf, vector, state):
    if state is None:
        return "static"
    return "".join(f"{pin.lower()}{level}" for pin, level in zip(leaf.inputs, vector)) + f"{leaf.output.lower()}{state}"


def _from_model(model):
    return Leaf(model.name, model.ports, model.inputs, model.output, model.held, tuple(model.legal_states()),
                bodies=not model.parts, parts=model.parts)


LEAVES = {model.name: _from_model(model) for model in CELLS.values()}
LEAVES["embias_ringend"] = Leaf("embias_ringend", SUPPLIES)
LEAVES["embias_fill_1"] = Leaf("embias_fill_1", SUPPLIES)
REFERENCES = [_from_model(model) for model in KIT_REFERENCES.values()]


# DECK

def tag(leaf, bias, name):
    return f"{leaf.short}_{bias}_{name}"


def _node(port, label):
    return f"{port.lower()}_{label}"


def instance(leaf, bias, vector, state, junction=None):
    """One copy of a leaf in one state with sources of its own, so that each supply's current can be read."""
    label = tag(leaf, bias, state_name(leaf, vector, state))
    levels = {"VDD": "{vdd}", "VSS": "0"}
    levels["VBN"], levels["VBP"] = BIAS_LEVELS[bias]
    for pin, level in zip(leaf.inputs, vector):
        levels[pin] = "{vdd}" if level else "0"
    lines = [f"* {leaf.name}, {bias}, {state_name(leaf, vector, state)}"]
    for port in leaf.supplies + leaf.inputs:
        lines.append(f"V{_node(port, label)} {_node(port, label)} 0 {levels[port]}")
    if leaf.parts:
        for name, cell, ports in leaf.parts:
            lines.append(f"X{name}_{label} {' '.join(_node(port, label) for port in ports)} {cell}")
        held = [(f"{node}_{label}", level) for node, level in leaf.held]
    else:
        lines.append(f"X{label} {' '.join(_node(port, label) for port in leaf.ports)} {leaf.name}")
        held = [(f"x{label}.{node}", level) for node, level in leaf.held]
    if state is not None:
        # A node set on the output alone let a hold state fall into the other one, so the loop's inner nodes get one too.
        lines.append(f".nodeset v({_node(leaf.output, label)})={{{state}*vdd}}")
        for node, level in held:
            lines.append(f".nodeset v({node})={{{level(vector, state)}*vdd}}")
    if junction is not None:
        vbn, vbp = _node("VBN", label), _node("VBP", label)
        if junction["aw"] > 0:
            lines.append(f"Vjw_{label} {vbp} jw_{label} 0")
            lines.append(f"Xjw_{label} {vbn} jw_{label} dpwdnw aw={junction['aw']:.6g} pw={junction['pw']:.6g}")
        lines.append(f"Vjb_{label} {vbp} jb_{label} 0")
        lines.append(f"Xjb_{label} jb_{label} 0 ddnwpsub ab={junction['ab']:.6g} pb={junction['pb']:.6g}")
    return lines


def instances(leaf, bias_names, junction=None):
    lines = []
    for vector, state in leaf.states:
        for bias in bias_names:
            lines += instance(leaf, bias, vector, state, junction)
    return lines


def deck_body(leaves, figures, reference=True):
    """Every leaf in every state at the rails and in standby, and the kit references at the rails."""
    lines = []
    for leaf in leaves:
        if leaf.name not in figures:
            raise LeakageError(f"no junction figures for {leaf.name}")
        lines += instances(leaf, (RAIL, STANDBY), figures[leaf.name])
    if reference:
        for kit in REFERENCES:
            lines += instances(kit, (RAIL,))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"option gmin={GMIN:g}",
        "op",
        f"write {RAW}",
        ".endc",
    ]
    return lines


def bench_deck(leaves, figures):
    title = "Static power of the leaves at the rails and in standby bias, isolation junctions added"
    note = "* Written by python3 -m embias.study.leakage deck from the leaf GDS; make update-views refreshes the committed copy."
    return "\n".join([title, note] + deck_body(leaves, figures) + [".end"]) + "\n"


def junction_figures(leaves, gds_folder=ROOT / "build" / "gds"):
    """SPICE parameters of the isolation diodes of each leaf, measured on its GDS."""
    names = [leaf.name for leaf in leaves]
    try:
        measured = junctions.measure_leaves(names, gds_folder)
    except junctions.JunctionError as error:
        raise LeakageError(str(error)) from None
    return {name: measured[name].spice_parameters() for name in names}


# MEASUREMENT

def _lookup(vectors, names, what):
    for name in names:
        if name in vectors:
            return float(vectors[name][0])
    raise LeakageError(f"the operating point lacks {what}")


def voltage(vectors, node):
    return _lookup(vectors, (f"v({node})", node), f"the voltage of {node}")


def current(vectors, source):
    """Current delivered by a source (ngspice counts it flowing into the positive node)."""
    return -_lookup(vectors, (f"i({source})", f"{source}#branch"), f"the current of {source}")


def measure_instance(vectors, leaf, bias, vector, state, junction=None):
    label = tag(leaf, bias, state_name(leaf, vector, state))
    vdd = voltage(vectors, _node("VDD", label))
    if state is not None:
        level = voltage(vectors, _node(leaf.output, label))
        if abs(level - state * vdd) > STATE_TOLERANCE * vdd:
            raise LeakageError(f"{leaf.name} {bias} {state_name(leaf, vector, state)}: "
                               f"{leaf.output} settled at {level:.3f} V")
    supplies = {port: voltage(vectors, _node(port, label)) * current(vectors, f"v{_node(port, label)}")
                for port in leaf.supplies}
    gate = sum(voltage(vectors, _node(pin, label)) * current(vectors, f"v{_node(pin, label)}")
               for pin in leaf.inputs)
    share = 0.0
    if junction is not None:
        vbn, vbp = voltage(vectors, _node("VBN", label)), voltage(vectors, _node("VBP", label))
        if junction["aw"] > 0:
            share += (vbp - vbn) * -current(vectors, f"vjw_{label}")
        share += vbp * -current(vectors, f"vjb_{label}")
    return {"state": state_name(leaf, vector, state), "bias": bias,
            "supplies_pw": {port: power * 1e12 for port, power in supplies.items()},
            "power_pw": sum(supplies.values()) * 1e12, "junction_pw": share * 1e12, "input_pw": gate * 1e12}


def summary(rows):
    by_bias = {}
    for row in rows:
        by_bias.setdefault(row["bias"], []).append(row)
    result = {"states": rows}
    for bias, chosen in by_bias.items():
        result[f"{bias}_pw"] = sum(row["power_pw"] for row in chosen) / len(chosen)
        result[f"{bias}_devices_pw"] = sum(row["power_pw"] - row["junction_pw"] for row in chosen) / len(chosen)
        result[f"{bias}_junction_pw"] = sum(row["junction_pw"] for row in chosen) / len(chosen)
    if RAIL in by_bias and STANDBY in by_bias:
        if result["rail_pw"] <= 0:
            raise LeakageError(f"rail power of {result['rail_pw']:.4g} pW cannot be a ratio's base")
        result["ratio"] = result["standby_pw"] / result["rail_pw"]
        # A leaf without transistors has no device share, so it has no ratio without the junctions.
        devices = result["rail_devices_pw"] > 0 and result["standby_devices_pw"] > 0
        result["ratio_devices"] = result["standby_devices_pw"] / result["rail_devices_pw"] if devices else None
        rails = {row["state"]: row["power_pw"] for row in by_bias[RAIL]}
        result["worse_states"] = [row["state"] for row in by_bias[STANDBY]
                                  if row["power_pw"] > rails[row["state"]] * (1 + WORSE_SHARE)]
        worst = max(by_bias[STANDBY], key=lambda row: row["power_pw"] / rails[row["state"]])
        result["worst_state"] = worst["state"]
        result["worst_state_ratio"] = worst["power_pw"] / rails[worst["state"]]
    return result


def measure(vectors, leaves, figures, reference=True):
    results = {}
    for leaf in leaves:
        rows = [measure_instance(vectors, leaf, bias, vector, state, figures[leaf.name])
                for vector, state in leaf.states for bias in (RAIL, STANDBY)]
        results[leaf.short] = summary(rows)
    if reference:
        for kit in REFERENCES:
            rows = [measure_instance(vectors, kit, RAIL, vector, state) for vector, state in kit.states]
            results[kit.short] = summary(rows)
    return results


# SPECIFICATION

def ratio_rows(path=characterise.LIMITS):
    """The leakage-ratio rows of the specification: leaf name and bound."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LeakageError(f"cannot read {path}: {error}") from None
    rows = {}
    for row in data.get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith("leakage.") and figure.endswith("_ratio"):
            if "max" not in row:
                raise LeakageError(f"{path}: row {row.get('name')} has no max")
            rows[figure.removeprefix("leakage.").removesuffix("_ratio")] = float(row["max"])
    if not rows:
        raise LeakageError(f"{path} has no leakage ratio rows")
    return rows


def cut_leaves(results, rows):
    """Leaves at or under their bound, those over it, and those not measured."""
    met = sorted(name for name, bound in rows.items() if name in results and results[name]["ratio"] <= bound)
    missed = sorted(name for name, bound in rows.items() if name in results and results[name]["ratio"] > bound)
    absent = sorted(name for name in rows if name not in results)
    return met, missed, absent


# BENCH FILES

def library_leaves():
    return [LEAVES[name] for name in sorted(LEAVES)]


def write_bench(path=BUILT_BENCH, gds_folder=ROOT / "build" / "gds"):
    leaves = library_leaves()
    deck = bench_deck(leaves, junction_figures(leaves, gds_folder))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    return path


def figure_lines(results, rows):
    lines = []
    for name, result in results.items():
        if "ratio" in result:
            lines.append(f"{name}_ratio = {result['ratio']:.6g}")
            if result["ratio_devices"] is not None:
                lines.append(f"{name}_ratio_devices = {result['ratio_devices']:.6g}")
        for key in ("rail_pw", "standby_pw", "rail_junction_pw", "standby_junction_pw"):
            if key in result:
                lines.append(f"{name}_{key} = {result[key]:.6g}")
        for row in result["states"]:
            lines.append(f"{name}_{row['bias']}_{row['state']}_pw = {row['power_pw']:.6g}")
            if row["input_pw"]:
                lines.append(f"{name}_{row['bias']}_{row['state']}_input_pw = {row['input_pw']:.6g}")
    met, missed, absent = cut_leaves(results, rows)
    lines.append(f"cut_leaves = {len(met)}")
    lines.append(f"leaves at or under their bound: {', '.join(met) or 'none'}")
    lines.append(f"leaves over their bound: {', '.join(missed) or 'none'}")
    lines.append(f"leaves not built, counted as misses: {', '.join(absent) or 'none'}")
    return lines


def post(folder, limits=characterise.LIMITS, gds_folder=ROOT / "build" / "gds"):
    """Figures of one signoff run of the bench, from the operating point that its deck wrote."""
    folder = Path(folder)
    leaves = library_leaves()
    figures = junction_figures(leaves, gds_folder)
    try:
        vectors = spiceraw.read(folder / RAW, least_points=1)
    except spiceraw.RawError as error:
        raise LeakageError(str(error)) from None
    results = measure(vectors, leaves, figures)
    lines = figure_lines(results, ratio_rows(limits))
    (folder / "leakage.json").write_text(json.dumps(results, indent=1) + "\n")

    netlists = [folder / "run.sp", folder / "cells.spice"]
    try:
        report = stress.check(netlists, folder / RAW)
    except stress.StressError as error:
        raise LeakageError(f"stress check: {error}") from None
    return lines, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="The leakage bench of the leaves.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the bench deck from the leaf GDS")
    deck.add_argument("--out", default=str(BUILT_BENCH))
    commands.add_parser("post", help="print the figures of a signoff run (in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            print(f"wrote {write_bench(args.out)}")
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LeakageError("SIGNOFF_DIR is not set")
        lines, report = post(folder)
    except LeakageError as error:
        print(f"LEAKAGE ERROR {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print("\n".join(stress.summary(report, os.environ.get("SIGNOFF_CORNER"))))
    return 0 if report.holds else 1


if __name__ == "__main__":
    sys.exit(main())
