import argparse
import sys
from pathlib import Path

from embias.models import characterise, libertytables
from embias.models.characterise import COMPARISON_LOAD_PF as LOAD_PF
from embias.models.characterise import COMPARISON_TRANSITION_NS as TRANSITION_NS
from embias.models.kitreference import read_characterised

ROOT = Path(__file__).resolve().parents[2]


def rst_table(header, rows):
    cells = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def ps(value):
    return f"{value * 1000:.0f}"


def arc_figures(output, pin, slew, load):
    return [output.table(pin, name).at(slew, load)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


def kit_delays(kit, pin, slew, load):
    return [kit.delays[(pin, "rise")].at(slew, load), kit.delays[(pin, "fall")].at(slew, load)]


def summary(library, kit, cells, corner):
    header = ["cell", "A rise/fall (fF)", "B rise/fall (fF)", "delay A rise/fall", "delay B rise/fall",
              "transition A rise/fall", "average delay / kit"]
    kit_average = sum(kit_delays(kit, "A", TRANSITION_NS, LOAD_PF) + kit_delays(kit, "B", TRANSITION_NS, LOAD_PF)) / 4
    rows = []
    for name in cells:
        cell = library.cell(name)
        output = cell.pin("Q")
        a, b = (arc_figures(output, pin, TRANSITION_NS, LOAD_PF) for pin in ("A", "B"))
        average = (a[0] + a[1] + b[0] + b[1]) / 4
        capacitance = [f"{cell.pin(pin).capacitance('rise') * 1000:.2f} / {cell.pin(pin).capacitance('fall') * 1000:.2f}"
                       for pin in ("A", "B")]
        rows.append([name] + capacitance + [f"{ps(a[0])} / {ps(a[1])}", f"{ps(b[0])} / {ps(b[1])}",
                                            f"{ps(a[2])} / {ps(a[3])}", f"{average / kit_average:.2f}"])
    a, b = kit_delays(kit, "A", TRANSITION_NS, LOAD_PF), kit_delays(kit, "B", TRANSITION_NS, LOAD_PF)
    rows.append(["kit reference", "", "", f"{ps(a[0])} / {ps(a[1])}", f"{ps(b[0])} / {ps(b[1])}", "", "1.00"])
    return f"{corner}, 50 ps input transition, 15 fF, delays and transitions in ps\n\n" + rst_table(header, rows)


def sweeps(library, kit, name):
    output = library.cell(name).pin("Q")
    header = ["input (ps)", "delay rise", "delay fall", "transition rise", "transition fall",
              "kit delay rise", "kit delay fall"]
    rows = []
    for slew in characterise.KIT_SLEWS:
        rows.append([ps(slew)] + [ps(v) for v in arc_figures(output, "A", slew, LOAD_PF)]
                    + [ps(v) for v in kit_delays(kit, "A", slew, LOAD_PF)])
    by_slew = rst_table(header, rows)
    header[0] = "load (fF)"
    rows = []
    for load in characterise.KIT_LOADS:
        rows.append([f"{load * 1000:g}"] + [ps(v) for v in arc_figures(output, "A", TRANSITION_NS, load)]
                    + [ps(v) for v in kit_delays(kit, "A", TRANSITION_NS, load)])
    return (f"{name}, A to Q at tt, 15 fF\n\n{by_slew}\n\n"
            f"{name}, A to Q at tt, 50 ps input transition\n\n{rst_table(header, rows)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the cell note's tables from the built Liberty.")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--figures", default=str(characterise.OUT))
    args = parser.parse_args(argv)
    cells = sorted(characterise.CELLS)
    for corner in characterise.KIT_REFERENCE_CORNERS:
        library = libertytables.read(Path(args.lib) / f"embias_{corner}.lib")
        kit = read_characterised(Path(args.figures) / characterise.KIT_REFERENCE.name / f"{corner}.json")
        print(summary(library, kit, cells, corner) + "\n")
    library = libertytables.read(Path(args.lib) / "embias_tt.lib")
    kit = read_characterised(Path(args.figures) / characterise.KIT_REFERENCE.name / "tt.json")
    for name in cells:
        print(sweeps(library, kit, name) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
