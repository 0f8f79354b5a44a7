import argparse
import json
import re
from pathlib import Path

from embias.models import characterise
from embias.models.libertytables import LibertyError

ROOT = Path(__file__).resolve().parents[2]
CELLS_WITHOUT_LOGIC = ("embias_ringend",)
C_ELEMENT_TABLE = "L L : - : L, H H : - : H, L H : - : N, H L : - : N"


def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{numbers(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
        rows = [f'{pad}    "{numbers(row)}"' for row in values]
        lines.append(f"{pad}  values ( \\")
        lines.append(", \\\n".join(rows) + " \\")
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{numbers(values)}");')
    lines.append(f"{pad}}}")
    return lines


def area_from_lef(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def condition(inputs, vector, output, state):
    terms = [pin if level else f"!{pin}" for pin, level in zip(inputs, vector)]
    terms.append(output if state else f"!{output}")
    return "&".join(terms)


def pg_pins():
    lines = []
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VBN", "pwell"), ("VBP", "nwell")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f"      voltage_name : {pin};", "    }"]
    return lines


def c_element(name, area, figures):
    slews, loads = figures["slews_ns"], figures["loads_pf"]
    leakage = figures["leakage_pw"]
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};",
             f"    cell_leakage_power : {sum(r['power_pw'] for r in leakage) / len(leakage):.4f};"]
    lines += pg_pins()
    for row in leakage:
        lines += ["    leakage_power () {",
                  f'      when : "{condition(("A", "B"), row["inputs"], "Q", row["state"])}";',
                  f"      value : {row['power_pw']:.4f};", "    }"]
    lines += ['    statetable ("A B", "IQ") {', f'      table : "{C_ELEMENT_TABLE}";', "    }",
              "    pin (IQ) {", '      direction : "internal";', '      internal_node : "IQ";', "    }"]
    for pin in ("A", "B"):
        capacitance = figures["capacitance_pf"][pin]
        rise, fall = capacitance["rise"], capacitance["fall"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_transition : {slews[-1]:g};",
                  f"      capacitance : {(rise['mean'] + fall['mean']) / 2:.6f};",
                  f"      rise_capacitance : {rise['mean']:.6f};",
                  f"      rise_capacitance_range ({rise['range'][0]:.6f}, {rise['range'][1]:.6f});",
                  f"      fall_capacitance : {fall['mean']:.6f};",
                  f"      fall_capacitance_range ({fall['range'][0]:.6f}, {fall['range'][1]:.6f});",
                  "      internal_power () {"]
        passive = figures["passive_energy_pj"][pin]
        lines += table("rise_power", "embias_passive", slews, None, passive["rise"], 8)
        lines += table("fall_power", "embias_passive", slews, None, passive["fall"], 8)
        lines += ["      }", "    }"]
    lines += ["    pin (Q) {", '      direction : "output";', '      function : "IQ";',
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
              f"      max_capacitance : {loads[-1]:g};"]
    for pin in ("A", "B"):
        arcs = figures["arcs"][pin]
        lines += ["      timing () {", f'        related_pin : "{pin}";',
                  "        timing_sense : positive_unate;", "        timing_type : combinational;"]
        lines += table("cell_rise", "embias_delay", slews, loads, arcs["rise"]["delay_ns"], 8)
        lines += table("rise_transition", "embias_delay", slews, loads, arcs["rise"]["transition_ns"], 8)
        lines += table("cell_fall", "embias_delay", slews, loads, arcs["fall"]["delay_ns"], 8)
        lines += table("fall_transition", "embias_delay", slews, loads, arcs["fall"]["transition_ns"], 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{pin}";']
        energy = figures["energy_pj"][pin]
        lines += table("rise_power", "embias_energy", slews, loads, energy["rise"], 8)
        lines += table("fall_power", "embias_energy", slews, loads, energy["fall"], 8)
        lines += ["      }"]
    lines += ["    }", "  }"]
    return lines


def physical(name, area):
    return [f"  cell ({name}) {{", f"    area : {area:.4f};", "    cell_leakage_power : 0;",
            "    dont_touch : true;", "    dont_use : true;"] + pg_pins() + ["  }"]


def library(corner, cells, figures_folder, lef_folder):
    slews, loads = characterise.KIT_SLEWS, characterise.KIT_LOADS
    vbn, vbp = corner.supply("VBN"), corner.supply("VBP")
    lines = [f"library (embias_{corner.name}) {{",
             f'  comment : "EMBIAS cells at {corner.name}, written by embias/models/liberty.py from our own ngspice runs on the netlists of signoff extract";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;",
              f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
              f"  voltage_map (VBN, {vbn:g});", f"  voltage_map (VBP, {vbp:g});",
              f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
              f"  default_operating_conditions : {corner.name};",
              "  lu_table_template (embias_delay) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }",
              "  power_lut_template (embias_energy) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }",
              "  power_lut_template (embias_passive) {", "    variable_1 : input_transition_time;",
              f'    index_1 ("{numbers(slews)}");', "  }"]
    for name in cells:
        area = area_from_lef(Path(lef_folder) / f"{name}.lef")
        if name in CELLS_WITHOUT_LOGIC:
            lines += physical(name, area)
            continue
        path = Path(figures_folder) / name / f"{corner.name}.json"
        if not path.is_file():
            raise LibertyError(f"no characterisation of {name} at {corner.name} ({path})")
        try:
            figures = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: {error}") from None
        if figures.get("corner") != corner.name or figures.get("cell") != name:
            raise LibertyError(f"{path} holds {figures.get('cell')} at {figures.get('corner')}")
        if abs(figures["vdd"] - corner.vdd) > 1e-9 or abs(figures["bias"]["VBN"] - vbn) > 1e-9 \
                or abs(figures["bias"]["VBP"] - vbp) > 1e-9:
            raise LibertyError(f"{path} was run at other supplies than corner {corner.name} now sets")
        lines += c_element(name, area, figures)
    lines += ["}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write one Liberty library per corner from the characterisation.")
    parser.add_argument("--cells", nargs="*", default=["embias_ringend"] + sorted(characterise.CELLS))
    parser.add_argument("--figures", default=str(characterise.OUT))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in characterise.corners().values():
        (out / f"embias_{corner.name}.lib").write_text(library(corner, args.cells, args.figures, args.lef))
    print(f"wrote {len(characterise.corners())} Liberty files under {out}")


if __name__ == "__main__":
    main()
