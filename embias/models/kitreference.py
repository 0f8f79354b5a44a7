import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from embias.models import libertytables
from embias.models.characterise import COMPARISON_LOAD_PF as LOAD_PF
from embias.models.characterise import COMPARISON_TRANSITION_NS as TRANSITION_NS
from embias.models.libertytables import LibertyError

CELL = "embias_kitref_c2"
KIT_LIBERTY = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
# The fall paths are 1.54 to 1.65 times the rise paths, so a swapped edge is at least 35 percent off.
LIMIT = 0.25
ARCS = (("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall"))
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class KitReferenceError(Exception):
    pass


# PATHS

@dataclass(frozen=True)
class Stage:
    cell: str
    input: str
    output: str
    edge: str           # of the output
    when: object = None


# Q drives the o21ai B1 pin besides the external load.
FEEDBACK = ("sg13g2_o21ai_1", "B1")

# Q rises through the AND term of the a21o while h is still low (when "!B1"). Q falls only once
# nh has risen and h has fallen, through the a21o B1 arc with A1 and A2 both low (when "(!A1 * !A2)").
# The o21ai A1 and A2 arcs have a single group, taken with the other input low and B1 high.
PATHS = {
    ("A", "rise"): (Stage("sg13g2_a21o_1", "A1", "X", "rise", "!B1"),),
    ("A", "fall"): (Stage("sg13g2_o21ai_1", "A1", "Y", "rise"),
                    Stage("sg13g2_inv_1", "A", "Y", "fall"),
                    Stage("sg13g2_a21o_1", "B1", "X", "fall", "(!A1 * !A2)")),
    ("B", "rise"): (Stage("sg13g2_a21o_1", "A2", "X", "rise", "!B1"),),
    ("B", "fall"): (Stage("sg13g2_o21ai_1", "A2", "Y", "rise"),
                    Stage("sg13g2_inv_1", "A", "Y", "fall"),
                    Stage("sg13g2_a21o_1", "B1", "X", "fall", "(!A1 * !A2)")),
}


@dataclass(frozen=True)
class StageFigure:
    stage: Stage
    transition_in: float    # ns
    load: float             # pF
    delay: float            # ns
    transition: float       # ns


@dataclass(frozen=True)
class HandArc:
    pin: str
    edge: str
    stages: tuple

    @property
    def delay(self):
        return sum(figure.delay for figure in self.stages)


def kit_liberty(corner):
    if corner not in KIT_LIBERTY:
        raise KitReferenceError(f"no kit Liberty for corner {corner!r} (known: {', '.join(KIT_LIBERTY)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitReferenceError("PDK_ROOT is not set, so the kit's Liberty cannot be read")
    return Path(root) / KIT_LIBERTY[corner]


def hand_delays(library, transition=TRANSITION_NS, load=LOAD_PF):
    """Delay of each arc of the kit reference, summed stage by stage from the kit's tables."""
    found = {}
    for (pin, edge), stages in PATHS.items():
        figures, slope = [], transition
        for number, stage in enumerate(stages):
            if number + 1 < len(stages):
                following = stages[number + 1]
                stage_load = library.cell(following.cell).pin(following.input).capacitance(stage.edge)
            else:
                stage_load = load + library.cell(FEEDBACK[0]).pin(FEEDBACK[1]).capacitance(stage.edge)
            output = library.cell(stage.cell).pin(stage.output)
            delay = output.table(stage.input, f"cell_{stage.edge}", stage.when).at(slope, stage_load)
            slope_out = output.table(stage.input, f"{stage.edge}_transition", stage.when).at(slope, stage_load)
            figures.append(StageFigure(stage, slope, stage_load, delay, slope_out))
            slope = slope_out
        found[(pin, edge)] = HandArc(pin, edge, tuple(figures))
    return found


# CHARACTERISED FIGURES

@dataclass(frozen=True)
class Characterised:
    path: Path
    corner: str
    vdd: float
    temp: float
    delays: dict        # (pin, edge) to a delay table in ns


def number(value, where, error=None):
    """A finite JSON number; anything else raises error (KitReferenceError unless given)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise (error or KitReferenceError)(f"{where} is {value!r}, not a number")
    return float(value)


def grid(value, where, error=None):
    if not isinstance(value, list) or not value:
        raise (error or KitReferenceError)(f"{where} is not a list of numbers")
    return [number(item, f"{where}[{k}]", error) for k, item in enumerate(value)]


def rows(value, where, error=None):
    if not isinstance(value, list) or not value or not all(isinstance(row, list) for row in value):
        raise (error or KitReferenceError)(f"{where} is not a list of rows")
    return [[number(item, f"{where}[{i}][{j}]", error) for j, item in enumerate(row)] for i, row in enumerate(value)]


def read_characterised(path):
    path = Path(path)
    if not path.is_file():
        raise KitReferenceError(f"characterised figures not found: {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitReferenceError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise KitReferenceError(f"{path} does not hold a JSON object")
    missing = [key for key in ("cell", "corner", "vdd", "temp", "slews_ns", "loads_pf", "arcs") if key not in data]
    if missing:
        raise KitReferenceError(f"{path} lacks {', '.join(missing)}")
    if data["cell"] != CELL:
        raise KitReferenceError(f"{path} holds cell {data['cell']!r}, not {CELL}")
    corner = data["corner"]
    if corner not in KIT_LIBERTY:
        raise KitReferenceError(f"{path}: corner {corner!r} has no kit Liberty (known: {', '.join(KIT_LIBERTY)})")
    slews = grid(data["slews_ns"], f"{path} slews_ns")
    loads = grid(data["loads_pf"], f"{path} loads_pf")

    delays = {}
    for pin, edge in ARCS:
        where = f"{path} arcs.{pin}.{edge}.delay_ns"
        try:
            found = data["arcs"][pin][edge]["delay_ns"]
        except (KeyError, TypeError):
            raise KitReferenceError(f"{path} has no {pin} {edge} arc (arcs.{pin}.{edge}.delay_ns)") from None
        delays[(pin, edge)] = libertytables.make_table(where, VARIABLES, (slews, loads), rows(found, where))
    return Characterised(path, corner, number(data["vdd"], f"{path} vdd"),
                         number(data["temp"], f"{path} temp"), delays)


def check_conditions(characterised, library):
    """The characterised corner must sit at the supply and temperature of the kit's Liberty."""
    for key, value in (("nom_voltage", characterised.vdd), ("nom_temperature", characterised.temp)):
        expected = library.number(key)
        if abs(value - expected) > 1e-6 * max(1.0, abs(expected)):
            raise KitReferenceError(f"{characterised.path}: corner {characterised.corner} is at {key} {value:g}, "
                                    f"the kit's Liberty at {expected:g}")


# COMPARISON

@dataclass(frozen=True)
class Row:
    corner: str
    pin: str
    edge: str
    hand: float         # ns
    simulated: float    # ns

    @property
    def ratio(self):
        return self.simulated / self.hand

    @property
    def passed(self):
        return abs(self.ratio - 1) <= LIMIT


def compare(corner, hand, simulated, transition=TRANSITION_NS, load=LOAD_PF):
    """One row per arc: the hand delay against the simulated table at the same transition and load."""
    rows = []
    for arc in ARCS:
        if arc not in hand or arc not in simulated:
            raise KitReferenceError(f"{corner}: no {' '.join(arc)} arc to compare")
        if hand[arc].delay <= 0:
            raise KitReferenceError(f"{corner}: hand delay of {' '.join(arc)} is {hand[arc].delay:g} ns")
        rows.append(Row(corner, *arc, hand[arc].delay, simulated[arc].at(transition, load)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Kit reference C-element: characterised delay against a hand calculation from the kit's Liberty.")
    parser.add_argument("figures", nargs="+", help="JSON of the characterised kit reference, one per corner")
    args = parser.parse_args(argv)
    rows = []
    try:
        libraries = {}
        for path in args.figures:
            characterised = read_characterised(path)
            corner = characterised.corner
            if corner not in libraries:
                libraries[corner] = libertytables.read(kit_liberty(corner))
            check_conditions(characterised, libraries[corner])
            rows += compare(corner, hand_delays(libraries[corner]), characterised.delays)
    except (KitReferenceError, LibertyError) as error:
        print(f"KITREF ERROR {error}")
        return 2

    print(f"kit reference C-element at {TRANSITION_NS * 1000:g} ps and {LOAD_PF * 1000:g} fF")
    print(f"{'corner':8}{'arc':8}{'hand ps':>10}{'simulated ps':>14}{'ratio':>8}")
    for row in rows:
        print(f"{row.corner:8}{row.pin + ' ' + row.edge:8}{row.hand * 1000:10.1f}{row.simulated * 1000:14.1f}"
              f"{row.ratio:8.3f}{'' if row.passed else '  FAIL'}")
    failed = [f"{row.corner} {row.pin} {row.edge}" for row in rows if not row.passed]
    if failed:
        print(f"KITREF FAIL more than {LIMIT:.0%} from the hand calculation: {', '.join(failed)}")
        return 1
    print(f"KITREF PASS every arc within {LIMIT:.0%} of the hand calculation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
