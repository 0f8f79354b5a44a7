import argparse
import json
import sys
from pathlib import Path

from embias.models import characterise, libertytables, spiceraw
from embias.study import leakage, stress
from embias.models.liberty import leakage_condition
from embias.study.leakage import LeakageError

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "leakage"
EXTRACTED = ROOT / "build" / "extracted"

CORNERS = ("tt", "ss")
SWEEP_STEP_V = 0.1
# One step past the widest bias that the stress limits allow at either corner, so the table shows where it ends.
SWEEP_STEPS = 7

# The second simulation: this leaf and state, at the rails and in standby, against the characteriser's Liberty.
COMPARISON_LEAF = "embias_c2keeper_1"
COMPARISON_STATE = ((1, 1), 1)
COMPARISON_CORNERS = {leakage.RAIL: "tt", leakage.STANDBY: "tt_standby"}
COMPARISON_SHARE = 0.05
# The junctions are compared where they matter most: hot, in standby.
JUNCTION_CORNER = "ss"


# RUNS

def header(corner, params, netlists):
    lines = [f"* leakage at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".lib cornerDIO.lib dio_{corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} " + " ".join(f"{key}={value:g}" for key, value in sorted(params.items()))]
    for path in netlists:
        if not Path(path).is_file():
            raise LeakageError(f"no extracted netlist {path}; run signoff extract first")
        lines.append(f".include {path}")
    return lines


def netlists(leaves, extracted=EXTRACTED, reference=True):
    names = [leaf.name for leaf in leaves]
    if reference:
        names += list(dict.fromkeys(cell for kit in leakage.REFERENCES for _, cell, _ in kit.parts))
    return [Path(extracted) / f"{name}.spice" for name in names]


def deck(corner, params, leaves, figures, extracted=EXTRACTED, reference=True):
    body = leakage.deck_body(leaves, figures, reference)
    return "\n".join(header(corner, params, netlists(leaves, extracted, reference)) + body + [".end"]) + "\n"


def run_point(task):
    """One operating point of every leaf, with the stress check over it."""
    corner, params, names, figures, extracted, reference = task
    leaves = [leakage.LEAVES[name] for name in names]
    folder = characterise.worker_folder()
    text = deck(corner, params, leaves, figures, extracted, reference)
    try:
        vectors = characterise.simulate(folder, text, leakage.RAW, (), least_points=1)
    except (characterise.CharacteriseError, spiceraw.RawError) as error:
        raise LeakageError(str(error)) from None
    results = leakage.measure(vectors, leaves, figures, reference)
    paths = [folder / "deck.sp"] + netlists(leaves, extracted, reference)
    try:
        report = stress.check(paths, folder / leakage.RAW)
        for leaf in leaves:
            if leaf.inputs:
                own = stress.check(paths, folder / leakage.RAW, select=lambda path: f"{leaf.short}_" in path)
                results[leaf.short]["stress_margin"] = least_margin(own)
    except stress.StressError as error:
        raise LeakageError(f"stress check: {error}") from None
    return task, results, stress_record(report)


def least_margin(report):
    """The stress figure closest to its limit, and its margin in V."""
    margins = [(getattr(report.limits, figure) - worst.value, figure)
               for figure, worst in report.worst.items() if worst is not None]
    if not margins:
        raise LeakageError("the stress check measured no figure")
    margin, figure = min(margins)
    return {"figure": figure, "margin_v": margin}


def stress_record(report):
    """Worst value and device of each stress figure, and whether every limit holds."""
    figures = {}
    for figure in stress.FIGURES:
        worst = report.worst.get(figure)
        figures[figure] = None if worst is None else {
            "value": worst.value, "limit": getattr(report.limits, figure), "device": worst.device,
            "quantity": worst.quantity}
    return {"holds": report.holds, "figures": figures}


def run(corners, leaves, figures, workers=2, folder=OUT / "run", extracted=EXTRACTED):
    tasks = [(corner, dict(corner.params), tuple(leaf.name for leaf in leaves), figures, str(extracted), True)
             for corner in corners]
    return characterise.run_all(tasks, workers, folder, run_point)


def sweep_tasks(corner, leaves, figures, extracted=EXTRACTED):
    tasks = []
    for n in range(SWEEP_STEPS):
        for p in range(SWEEP_STEPS):
            params = dict(corner.params, vrbn=round(-n * SWEEP_STEP_V, 3), vrbp=round(corner.vdd + p * SWEEP_STEP_V, 3))
            tasks.append((corner, params, tuple(leaf.name for leaf in leaves), figures, str(extracted), False))
    return tasks


def sweep_rows(outcomes):
    rows = []
    for task, results, stress_summary in outcomes:
        corner, params = task[0], task[1]
        row = {"corner": corner.name, "vrbn": params["vrbn"], "vrbp": params["vrbp"],
               "stress": stress_summary, "cells": {}}
        for name, result in results.items():
            row["cells"][name] = {key: result[key] for key in
                                  ("rail_pw", "standby_pw", "ratio", "worse_states", "standby_junction_pw")}
        rows.append(row)
    return sorted(rows, key=lambda row: (row["corner"], -row["vrbn"], row["vrbp"]))


def best_bias(rows, name):
    """The allowed bias with the lowest ratio for one cell, per corner."""
    best = {}
    for row in rows:
        if not row["stress"]["holds"]:
            continue
        ratio = row["cells"][name]["ratio"]
        if row["corner"] not in best or ratio < best[row["corner"]][2]:
            best[row["corner"]] = (row["vrbn"], row["vrbp"], ratio)
    if not best:
        raise LeakageError(f"no bias point within the stress limits for {name}")
    return best


# SECOND SIMULATION

def liberty_leakage(path, cell, when):
    """The leakage_power value of one state of a cell, in pW."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"no Liberty file {path}")
    try:
        groups = libertytables.parse(path.read_text(), str(path))
    except libertytables.LibertyError as error:
        raise LeakageError(str(error)) from None
    libraries = [group for group in groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LeakageError(f"{path}: expected one library group")
    (library,) = libraries
    unit = library.attributes.get("leakage_power_unit", "").replace(" ", "")
    if unit != "1pW":
        raise LeakageError(f"{path}: leakage_power_unit is '{unit}', where 1pW is read")
    cells = [group for group in library.children("cell") if group.args == (cell,)]
    if len(cells) != 1:
        raise LeakageError(f"{path}: no cell {cell}")
    found = [group for group in cells[0].children("leakage_power") if group.attributes.get("when") == when]
    if len(found) != 1:
        raise LeakageError(f"{path}: cell {cell} has {len(found)} leakage_power groups when \"{when}\"")
    try:
        return float(found[0].attributes["value"])
    except (KeyError, ValueError):
        raise LeakageError(f"{path}: cell {cell} when \"{when}\" has no numeric value") from None


def compare(bench, libraries, leaf=COMPARISON_LEAF, state=COMPARISON_STATE, share=COMPARISON_SHARE):
    """Device leakage of one state on the bench (junctions taken out) against the Liberty of each bias."""
    cell = leakage.LEAVES[leaf]
    vector, held = state
    name = leakage.state_name(cell, vector, held)
    when = leakage_condition(characterise.model(leaf), vector, held)
    lines, holds = [], True
    for bias, library in libraries.items():
        rows = [row for row in bench[cell.short]["states"] if row["bias"] == bias and row["state"] == name]
        if len(rows) != 1:
            raise LeakageError(f"the bench gives no {bias} figure for {cell.short} {name}")
        measured = rows[0]["power_pw"] - rows[0]["junction_pw"]
        listed = liberty_leakage(library, leaf, when)
        if listed <= 0:
            raise LeakageError(f"{library}: {leaf} when \"{when}\" lists {listed} pW")
        difference = measured / listed - 1
        ok = abs(difference) <= share
        holds &= ok
        lines.append(f"{leaf} {name} {bias}: bench {measured:.4f} pW without junctions, "
                     f"Liberty {listed:.4f} pW, {difference:+.2%} ({'within' if ok else 'past'} {share:.0%})")
    return holds, lines


def isolbox_power(corner, figures, folder):
    """Static power of the kit's whole isolbox model given one leaf's junctions, at the corner's standby bias."""
    try:
        folder = characterise.run_folder(folder)
    except characterise.CharacteriseError as error:
        raise LeakageError(str(error)) from None
    lines = header(corner, dict(corner.params), [])
    lines += ["Vpwell pwell 0 {vrbn}", "Vnwell nwell 0 {vrbp}",
              f"Xbox pwell nwell 0 isolbox aw={figures['aw']:.6g} pw={figures['pw']:.6g} "
              f"ab={figures['ab']:.6g} pb={figures['pb']:.6g}",
              ".control", "set num_threads=1", "set filetype=binary", f"option gmin={leakage.GMIN:g}", "op",
              "write isolbox.raw v(pwell) v(nwell) i(vpwell) i(vnwell)", "quit", ".endc", ".end"]
    try:
        vectors = characterise.simulate(folder, "\n".join(lines) + "\n", "isolbox.raw",
                                        ("v(pwell)", "v(nwell)", "i(vpwell)", "i(vnwell)"), least_points=1)
    except (characterise.CharacteriseError, spiceraw.RawError) as error:
        raise LeakageError(str(error)) from None
    return sum(float(vectors[f"v({node})"][0]) * -float(vectors[f"i(v{node})"][0]) for node in ("pwell", "nwell")) * 1e12


def compare_junctions(bench, isolbox_pw, leaf=COMPARISON_LEAF, share=COMPARISON_SHARE):
    """The junction share that the bench adds in standby against the kit's isolbox given the same figures."""
    short = leakage.LEAVES[leaf].short
    shares = {round(row["junction_pw"], 9) for row in bench[short]["states"] if row["bias"] == leakage.STANDBY}
    if len(shares) != 1:
        raise LeakageError(f"the bench gives {len(shares)} different standby junction figures for {short}")
    (measured,) = shares
    if isolbox_pw <= 0:
        raise LeakageError(f"the isolbox run gives {isolbox_pw} pW")
    difference = measured / isolbox_pw - 1
    ok = abs(difference) <= share
    return ok, [f"{leaf} junctions in standby: bench {measured:.4f} pW, kit isolbox {isolbox_pw:.4f} pW, "
                f"{difference:+.2%} ({'within' if ok else 'past'} {share:.0%})"]


# MAIN

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"no figures {path}; run python3 -m embias.study.leakagestudy first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LeakageError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leakage study of the leaves: locked corners, bias sweep, and "
                                                 "the comparisons with the Liberty and the kit's isolbox model.")
    parser.add_argument("command", choices=("run", "sweep", "compare"))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        every_corner = characterise.corners()
        leaves = leakage.library_leaves()
        if args.command == "run":
            chosen = [every_corner[name] for name in CORNERS]
            outcomes = run(chosen, leaves, leakage.junction_figures(leaves), args.workers, out / "run")
            for task, results, stress_summary in outcomes:
                path = out / f"{task[0].name}.json"
                path.write_text(json.dumps({"results": results, "stress": stress_summary}, indent=1) + "\n")
                print(f"wrote {path}")
        elif args.command == "sweep":
            chosen = [leaf for leaf in leaves if leaf.inputs]
            figures = leakage.junction_figures(chosen)
            tasks = [task for name in CORNERS for task in sweep_tasks(every_corner[name], chosen, figures)]
            rows = sweep_rows(characterise.run_all(tasks, args.workers, out / "run", run_point))
            (out / "sweep.json").write_text(json.dumps(rows, indent=1) + "\n")
            for leaf in chosen:
                for corner, (vrbn, vrbp, ratio) in sorted(best_bias(rows, leaf.short).items()):
                    print(f"{leaf.short} {corner}: lowest ratio {ratio:.3f} at VRBN {vrbn:g} V, VRBP {vrbp:g} V")
        else:
            typical = load(out / "tt.json")["results"]
            libraries = {bias: ROOT / "lib" / f"embias_{corner}.lib" for bias, corner in COMPARISON_CORNERS.items()}
            holds, lines = compare(typical, libraries)
            hot = load(out / f"{JUNCTION_CORNER}.json")["results"]
            figures = leakage.junction_figures([leakage.LEAVES[COMPARISON_LEAF]])[COMPARISON_LEAF]
            isolbox_pw = isolbox_power(every_corner[JUNCTION_CORNER], figures, out / "isolbox")
            junctions_hold, more = compare_junctions(hot, isolbox_pw)
            holds &= junctions_hold
            print("\n".join(lines + more))
            return 0 if holds else 1
    except LeakageError as error:
        print(f"LEAKAGE ERROR {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
