import argparse
import re
import sys
from pathlib import Path

from embias.models import libertytables
from embias.models.characterise import COMPARISON_LOAD_PF as LOAD_PF
from embias.models.characterise import COMPARISON_TRANSITION_NS as TRANSITION_NS
from embias.models.libertytables import LibertyError

MARKER = (f"// Path delays from the tt Liberty at {TRANSITION_NS * 1000:g} ps and {LOAD_PF * 1000:g} fF, "
          "written by embias/models/specify.py.")
# The block claims the tt corner, so the Liberty must be at its supply and temperature.
TT_VOLTAGE = 1.2
TT_TEMPERATURE = 25.0
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class SpecifyError(Exception):
    pass


# MODELS

def ports(text, source):
    """Module name, inputs and outputs of a single-module Verilog model in the style of cells/."""
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)
    ends = re.findall(r"^\s*endmodule\b", text, re.MULTILINE)
    if len(modules) != 1 or len(ends) != 1:
        raise SpecifyError(f"{source}: expected one module and one endmodule, "
                           f"found {len(modules)} and {len(ends)}")
    declared = {}
    for direction in ("input", "output"):
        names = []
        for match in re.finditer(rf"^\s*{direction}\s+(?:reg\s+|wire\s+)?([^;]*);", text, re.MULTILINE):
            for name in match.group(1).split(","):
                name = name.strip()
                if not NAME.fullmatch(name):
                    raise SpecifyError(f"{source}: cannot read {direction} {name!r}; only scalar ports are handled")
                names.append(name)
        declared[direction] = names
    return modules[0], declared["input"], declared["output"]


def strip_block(lines, source):
    """The model without its generated block and the blank line before it."""
    lines = list(lines)
    marks = [k for k, line in enumerate(lines) if line.strip() == MARKER]
    if len(marks) > 1:
        raise SpecifyError(f"{source}: {len(marks)} generated specify blocks")
    if marks:
        start = marks[0]
        if start + 1 >= len(lines) or lines[start + 1].strip() != "specify":
            raise SpecifyError(f"{source}:{start + 2}: the generated comment is not followed by specify")
        ends = [k for k in range(start + 2, len(lines)) if lines[k].strip() == "endspecify"]
        if not ends:
            raise SpecifyError(f"{source}:{start + 2}: the generated specify block is never closed")
        if start > 0 and not lines[start - 1].strip():
            start -= 1
        del lines[start:ends[0] + 1]
    hand_written = [k for k, line in enumerate(lines, 1) if re.match(r"\s*specify\b", line)]
    if hand_written:
        raise SpecifyError(f"{source}:{hand_written[0]}: a specify block not written by embias/models/specify.py")
    return lines


def delays(library, module, inputs, outputs, source):
    """Delays per input and Liberty output pin in ns: (rise, fall), or the one edge that the arc has."""
    cell = library.cell(module)
    found = []
    for output in cell.outputs():
        if output.name not in outputs:
            raise SpecifyError(f"{source}: {module} has Liberty output {output.name}, which the model does not declare")
        if not inputs:
            raise SpecifyError(f"{source}: {module} has an output but the model declares no input")
        for pin in inputs:
            timing = output.timing(pin)
            edges = tuple(timing.table(name).at(TRANSITION_NS, LOAD_PF)
                          for name in ("cell_rise", "cell_fall") if name in timing.tables)
            if not edges:
                raise SpecifyError(f"{source}: {module} has no cell_rise or cell_fall table related to {pin}")
            found.append((pin, output.name, edges))
    return found


def path_line(pin, output, edges):
    # One figure stands for every edge. An arc with one edge only, such as the plus input of embias_c2plus_1,
    # never moves the output the other way, so the figure is never taken for that edge.
    figures = ", ".join(f"{edge:.3f}" for edge in edges)
    return f"    ({pin} => {output}) = " + (f"({figures});" if len(edges) > 1 else f"{figures};")


def rewrite(text, library, source):
    """The model with its generated specify block; the same text whatever the number of runs."""
    module, inputs, outputs = ports(text, source)
    paths = delays(library, module, inputs, outputs, source)
    lines = strip_block(text.split("\n"), source)
    if paths:
        (end,) = [k for k, line in enumerate(lines) if re.match(r"\s*endmodule\b", line)]
        block = ["", f"  {MARKER}", "  specify"]
        block += [path_line(pin, output, edges) for pin, output, edges in paths]
        block += ["  endspecify"]
        lines[end:end] = block
    return "\n".join(lines)


def check_corner(library):
    for key, expected in (("nom_voltage", TT_VOLTAGE), ("nom_temperature", TT_TEMPERATURE)):
        value = library.number(key)
        if abs(value - expected) > 1e-6:
            raise SpecifyError(f"{library.path}: {key} is {value:g}, the tt corner is at {expected:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Specify blocks of the Verilog models from the tt Liberty.")
    parser.add_argument("liberty")
    parser.add_argument("verilog", nargs="+")
    parser.add_argument("--check", action="store_true",
                        help="change nothing and fail on a model that differs from what would be written")
    args = parser.parse_args(argv)
    try:
        library = libertytables.read(args.liberty)
        check_corner(library)
        texts = {}
        for name in args.verilog:
            path = Path(name)
            if not path.is_file():
                raise SpecifyError(f"Verilog model not found: {path}")
            old = path.read_text()
            texts[path] = (old, rewrite(old, library, path))
    except (SpecifyError, LibertyError) as error:
        print(f"SPECIFY ERROR {error}")
        return 2

    changed = [path for path, (old, new) in texts.items() if old != new]
    if args.check:
        for path in changed:
            print(f"SPECIFY STALE {path} differs from the delays of {args.liberty}")
        if changed:
            return 1
        print(f"SPECIFY PASS {len(texts)} models match {args.liberty}")
        return 0
    for path in changed:
        path.write_text(texts[path][1])
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
