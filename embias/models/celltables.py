import argparse
import json
import sys
from pathlib import Path

from embias.models import characterise, libertytables
from embias.models.characterise import COMPARISON_LOAD_PF as LOAD_PF
from embias.models.characterise import COMPARISON_TRANSITION_NS as TRANSITION_NS
from embias.models.kitreference import VARIABLES, read_characterised
from embias.models.libertytables import LibertyError

ROOT = Path(__file__).resolve().parents[2]


def rst_table(header, rows):
    cells = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


REFERENCE_LABELS = {"embias_kitref_c2": "kit reference", "embias_kitref_c2reset": "resettable kit reference",
                    "embias_kitref_c2plus": "plus kit reference", "embias_kitref_inv": "sg13g2_inv_1",
                    "embias_kitref_nand2": "sg13g2_nand2_1"}


def ps(value):
    return f"{value * 1000:.0f}"


def pair(values):
    return " / ".join("-" if value is None else ps(value) for value in values)


def arc_figures(output, pin, slew, load):
    return [output.table(pin, name).at(slew, load)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


def cell_delays(output, pin, slew, load):
    """Rise and fall delay of one input's arc, None for an edge that the arc does not have."""
    timing = output.timing(pin)
    return [timing.table(name).at(slew, load) if name in timing.tables else None for name in ("cell_rise", "cell_fall")]


def kit_delays(kit, pin, slew, load):
    return [kit.delays[(pin, edge)].at(slew, load) if (pin, edge) in kit.delays else None for edge in ("rise", "fall")]


def mean(values):
    found = [value for value in values if value is not None]
    if not found:
        raise LibertyError("no delay to average")
    return sum(found) / len(found)


def femtofarads(rise, fall):
    return f"{rise * 1000:.2f} / {fall * 1000:.2f}"


def output_pin(library, name, inputs):
    """The Liberty output of one of our cells, named by its model, whose inputs must be those of its reference."""
    model = characterise.model(name)
    if model.inputs != inputs:
        raise LibertyError(f"{name} has inputs {', '.join(model.inputs)}, its kit reference {', '.join(inputs)}")
    return library.cell(name).pin(model.output)


def kit_pins(path, inputs):
    """Pin capacitance per input and the first input's output transitions of a kit reference, from its figures."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        means = {pin: [data["capacitance_pf"][pin][edge]["mean"] for edge in ("rise", "fall")] for pin in inputs}
        capacitance = [femtofarads(*means[pin]) for pin in inputs]
        indices = (data["slews_ns"], data["loads_pf"])
        transitions = []
        for edge in ("rise", "fall"):
            values = data["arcs"][inputs[0]][edge]["transition_ns"]
            table = libertytables.make_table(f"{path} {inputs[0]} {edge}", VARIABLES, indices, values)
            transitions.append(table.at(TRANSITION_NS, LOAD_PF))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path}: no pin capacitance or transition ({error!r})") from None
    return capacitance, pair(transitions)


def summary(library, kit, cells, corner, kit_extra=None):
    """One row per cell and one for its kit reference, whose capacitance and transition come from kit_extra."""
    inputs = characterise.model(kit.reference.cell).inputs
    header = (["cell"] + [f"{pin} rise/fall (fF)" for pin in inputs] + [f"delay {pin} rise/fall" for pin in inputs]
              + [f"transition {inputs[0]} rise/fall", "average delay / kit"])
    kit_figures = {pin: kit_delays(kit, pin, TRANSITION_NS, LOAD_PF) for pin in inputs}
    kit_average = mean(value for values in kit_figures.values() for value in values)
    rows = []
    for name in cells:
        cell = library.cell(name)
        output = output_pin(library, name, inputs)
        delays = {pin: cell_delays(output, pin, TRANSITION_NS, LOAD_PF) for pin in inputs}
        first = arc_figures(output, inputs[0], TRANSITION_NS, LOAD_PF)
        average = mean(value for values in delays.values() for value in values)
        capacitance = [femtofarads(cell.pin(pin).capacitance("rise"), cell.pin(pin).capacitance("fall")) for pin in inputs]
        rows.append([name] + capacitance + [pair(delays[pin]) for pin in inputs]
                    + [pair(first[2:]), f"{average / kit_average:.2f}"])
    capacitance, transition = kit_extra or ([""] * len(inputs), "")
    rows.append([REFERENCE_LABELS[kit.reference.cell]] + capacitance
                + [pair(kit_figures[pin]) for pin in inputs] + [transition, "1.00"])
    return f"{corner}, 50 ps input transition, 15 fF, delays and transitions in ps\n\n" + rst_table(header, rows)


def sweeps(library, kit, name):
    reference = characterise.model(kit.reference.cell)
    pin = reference.inputs[0]
    output = output_pin(library, name, reference.inputs)
    header = ["input (ps)", "delay rise", "delay fall", "transition rise", "transition fall",
              "kit delay rise", "kit delay fall"]
    rows = []
    for slew in characterise.KIT_SLEWS:
        rows.append([ps(slew)] + [ps(v) for v in arc_figures(output, pin, slew, LOAD_PF)]
                    + [ps(v) for v in kit_delays(kit, pin, slew, LOAD_PF)])
    by_slew = rst_table(header, rows)
    header[0] = "load (fF)"
    rows = []
    for load in characterise.KIT_LOADS:
        rows.append([f"{load * 1000:g}"] + [ps(v) for v in arc_figures(output, pin, TRANSITION_NS, load)]
                    + [ps(v) for v in kit_delays(kit, pin, TRANSITION_NS, load)])
    arc = f"{pin} to {output.name}"
    return (f"{name}, {arc} at tt, 15 fF\n\n{by_slew}\n\n"
            f"{name}, {arc} at tt, 50 ps input transition\n\n{rst_table(header, rows)}")


def families():
    """Each kit reference with the cells compared with it, in the order of the table of references."""
    found = []
    for reference in characterise.KIT_REFERENCES.values():
        cells = sorted(name for name, cell in characterise.CELLS.items() if cell.reference == reference.name)
        if cells:
            found.append((reference, cells))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the cell note's tables from the built Liberty.")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--figures", default=str(characterise.OUT))
    args = parser.parse_args(argv)
    for corner in characterise.KIT_REFERENCE_CORNERS:
        library = libertytables.read(Path(args.lib) / f"embias_{corner}.lib")
        for reference, cells in families():
            path = Path(args.figures) / reference.name / f"{corner}.json"
            kit = read_characterised(path)
            print(summary(library, kit, cells, corner, kit_pins(path, reference.inputs)) + "\n")
    library = libertytables.read(Path(args.lib) / "embias_tt.lib")
    for reference, cells in families():
        kit = read_characterised(Path(args.figures) / reference.name / "tt.json")
        for name in cells:
            print(sweeps(library, kit, name) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
