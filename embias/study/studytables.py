import argparse
import sys
from pathlib import Path

from embias.models import characterise
from embias.study import leakagestudy
from embias.models.celltables import REFERENCE_LABELS, rst_table
from embias.study.leakage import LeakageError

OUT = leakagestudy.OUT
STRESS_NAMES = {
    "vgs_max_v": "abs VGS, VGD, VGB",
    "vdb_nmos_max_v": "abs VDB, VSB, NMOS",
    "vdb_pmos_max_v": "abs VDB, VSB, PMOS",
    "forward_max_v": "forward junction",
    "iso_junction_max_v": "isolated PWell to nBuLay",
}
SHORT_NAMES = {"vgs_max_v": "gate", "vdb_nmos_max_v": "NMOS bulk", "vdb_pmos_max_v": "PMOS bulk",
               "forward_max_v": "forward", "iso_junction_max_v": "isolation"}


def power(value):
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.3g}"


def margin(least):
    if least is None:
        return ""
    return f"{least['margin_v']:.2f} ({SHORT_NAMES[least['figure']]})"


def short(name):
    return name.removeprefix("embias_")


def reference_groups(results):
    """Each kit reference with the leaves compared with it. Leaves without a reference go with the first."""
    compared = {short(cell.name): short(cell.reference) for cell in characterise.CELLS.values()}
    groups = []
    for number, reference in enumerate(characterise.KIT_REFERENCES):
        if short(reference) not in results:
            raise LeakageError(f"the figures hold no {short(reference)}")
        leaves = [name for name, result in results.items() if "ratio" in result
                  and (compared.get(name) == short(reference) or (number == 0 and name not in compared))]
        groups.append((reference, leaves))
    return groups


def leakage_table(runs):
    rows = []
    for corner, run in runs.items():
        for reference, leaves in reference_groups(run["results"]):
            kit_pw = run["results"][short(reference)]["rail_pw"]
            for name in leaves:
                result = run["results"][name]
                devices = "" if result["ratio_devices"] is None else f"{result['ratio_devices']:.3f}"
                share = result["standby_junction_pw"] / result["standby_pw"]
                rows.append([name, corner, power(result["rail_pw"]), power(result["standby_pw"]),
                             f"{result['ratio']:.3f}", devices,
                             f"{result['worst_state']} ({result['worst_state_ratio']:.2f})", f"{share:.1%}",
                             margin(result.get("stress_margin")),
                             f"{result['rail_pw'] / kit_pw:.2f}" if result["ratio_devices"] is not None else ""])
            rows.append([REFERENCE_LABELS[reference], corner, power(kit_pw), "", "", "", "", "", "", "1"])
    header = ["leaf", "corner", "rails (pW)", "standby (pW)", "ratio", "without junctions", "worst state",
              "junction share", "stress margin (V)", "rails over kit"]
    return rst_table(header, rows)


def stress_table(runs):
    rows = []
    for corner, run in runs.items():
        for figure, label in STRESS_NAMES.items():
            worst = run["stress"]["figures"][figure]
            if worst is None:
                raise LeakageError(f"{corner}: stress figure {figure} was not measured")
            rows.append([corner, label, f"{worst['value']:.2f}", f"{worst['limit']:.2f}",
                         f"{worst['limit'] - worst['value']:.2f}", f"{worst['quantity']} of {worst['device']}"])
    return rst_table(["corner", "quantity", "worst (V)", "limit (V)", "margin (V)", "where"], rows)


def sweep_table(rows, corner, name):
    chosen = [row for row in rows if row["corner"] == corner]
    if not chosen:
        raise LeakageError(f"the sweep has no point at {corner}")
    vrbns = sorted({row["vrbn"] for row in chosen}, reverse=True)
    vrbps = sorted({row["vrbp"] for row in chosen})
    cells = {(row["vrbn"], row["vrbp"]): row for row in chosen}
    body = []
    for vrbn in vrbns:
        line = [f"{vrbn:g}"]
        for vrbp in vrbps:
            row = cells.get((vrbn, vrbp))
            if row is None:
                raise LeakageError(f"the sweep at {corner} lacks VRBN {vrbn} V, VRBP {vrbp} V")
            if not row["stress"]["holds"]:
                line.append("stress")
                continue
            result = row["cells"][name]
            line.append(f"{result['ratio']:.2f}" + ("*" if result["worse_states"] else ""))
        body.append(line)
    return rst_table(["VRBN (V) / VRBP (V)"] + [f"{vrbp:g}" for vrbp in vrbps], body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the tables of the leakage study for doc/study.rst.")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        runs = {corner: leakagestudy.load(out / f"{corner}.json") for corner in leakagestudy.CORNERS}
        print(leakage_table(runs))
        print(stress_table(runs))
        sweep = out / "sweep.json"
        if sweep.is_file():
            rows = leakagestudy.load(sweep)
            names = sorted(rows[0]["cells"]) if rows else []
            for corner in leakagestudy.CORNERS:
                for name in names:
                    print(f"{name} at {corner}\n")
                    print(sweep_table(rows, corner, name))
                    best = leakagestudy.best_bias(rows, name)[corner]
                    print(f"lowest ratio {best[2]:.3f} at VRBN {best[0]:g} V, VRBP {best[1]:g} V\n")
    except LeakageError as error:
        print(f"LEAKAGE ERROR {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
