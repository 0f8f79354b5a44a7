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

KIT_LIBERTY = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
LIMIT = 0.25
# The limit alone misses an exchange of two edges whose paths are less than 1.29 times apart (the plus reference's
# A, the resettable reference's RN). Where a pin's hand paths differ by more than this share, the simulated edges
# must also come in the hand's order. The inverter's two paths at ss are only 1.09 times apart, under the share,
# and an exchange of its edges there passes at most 9 percent off.
ORDER_SHARE = 0.10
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


@dataclass(frozen=True)
class Reference:
    cell: str
    paths: dict             # (pin, edge of the output): stages from the input to the output
    feedback: tuple = ()    # kit cell and pin that the output drives besides the load, if any

    @property
    def arcs(self):
        return tuple(self.paths)


O21AI, INV, A21O, AND2, NAND2 = "sg13g2_o21ai_1", "sg13g2_inv_1", "sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_nand2_1"

# C2: Q rises through the AND term of the a21o while h is still low (when "!B1"). Q falls only once nh has
# risen and h has fallen, through the a21o B1 arc with A1 and A2 both low (when "(!A1 * !A2)"). The o21ai
# A1 and A2 arcs have a single group, taken with the other input low and B1 high.
C2_PATHS = {
    ("A", "rise"): (Stage(A21O, "A1", "X", "rise", "!B1"),),
    ("A", "fall"): (Stage(O21AI, "A1", "Y", "rise"), Stage(INV, "A", "Y", "fall"),
                    Stage(A21O, "B1", "X", "fall", "(!A1 * !A2)")),
    ("B", "rise"): (Stage(A21O, "A2", "X", "rise", "!B1"),),
    ("B", "fall"): (Stage(O21AI, "A2", "Y", "rise"), Stage(INV, "A", "Y", "fall"),
                    Stage(A21O, "B1", "X", "fall", "(!A1 * !A2)")),
}

# Resettable C2: the C2 paths end in the and2 A arc with RN high, and RN itself takes the and2 B arc with
# the a21o output high (A and B high for a rising Q, Q high for a falling one).
RESET_PATHS = {arc: stages + (Stage(AND2, "A", "X", arc[1]),) for arc, stages in C2_PATHS.items()}
RESET_PATHS[("RN", "rise")] = (Stage(AND2, "B", "X", "rise"),)
RESET_PATHS[("RN", "fall")] = (Stage(AND2, "B", "X", "fall"),)

# Plus: nQ is the o21ai with A1 = B, A2 = Q and B1 = A. A moves Q through B1 and B through A1, each followed
# by the inverter. The kit gives B1 the same tables with and without its "(!A1 * A2)" condition, so the
# unconditional group serves both side states of the falling A.
PLUS_PATHS = {
    ("A", "rise"): (Stage(O21AI, "B1", "Y", "fall"), Stage(INV, "A", "Y", "rise")),
    ("A", "fall"): (Stage(O21AI, "B1", "Y", "rise"), Stage(INV, "A", "Y", "fall")),
    ("B", "rise"): (Stage(O21AI, "A1", "Y", "fall"), Stage(INV, "A", "Y", "rise")),
}

# Gates: one kit cell each, whose output drives the load alone. The kit gives each of their arcs one timing group.
INV_PATHS = {("A", edge): (Stage(INV, "A", "Y", edge),) for edge in ("rise", "fall")}
NAND2_PATHS = {(pin, edge): (Stage(NAND2, pin, "Y", edge),) for pin in ("A", "B") for edge in ("rise", "fall")}

REFERENCES = {
    "embias_kitref_c2": Reference("embias_kitref_c2", C2_PATHS, (O21AI, "B1")),
    "embias_kitref_c2reset": Reference("embias_kitref_c2reset", RESET_PATHS, (O21AI, "B1")),
    "embias_kitref_c2plus": Reference("embias_kitref_c2plus", PLUS_PATHS, (O21AI, "A2")),
    "embias_kitref_inv": Reference("embias_kitref_inv", INV_PATHS),
    "embias_kitref_nand2": Reference("embias_kitref_nand2", NAND2_PATHS),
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


def hand_delays(library, chosen, transition=TRANSITION_NS, load=LOAD_PF):
    """Delay of each arc of one kit reference, summed stage by stage from the kit's tables."""
    found = {}
    for (pin, edge), stages in chosen.paths.items():
        figures, slope = [], transition
        for number, stage in enumerate(stages):
            if number + 1 < len(stages):
                following = stages[number + 1]
                stage_load = library.cell(following.cell).pin(following.input).capacitance(stage.edge)
            elif chosen.feedback:
                stage_load = load + library.cell(chosen.feedback[0]).pin(chosen.feedback[1]).capacitance(stage.edge)
            else:
                stage_load = load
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
    reference: Reference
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
    if data["cell"] not in REFERENCES:
        raise KitReferenceError(f"{path} holds cell {data['cell']!r}, which is no kit reference "
                                f"(known: {', '.join(REFERENCES)})")
    chosen = REFERENCES[data["cell"]]
    corner = data["corner"]
    if corner not in KIT_LIBERTY:
        raise KitReferenceError(f"{path}: corner {corner!r} has no kit Liberty (known: {', '.join(KIT_LIBERTY)})")
    slews = grid(data["slews_ns"], f"{path} slews_ns")
    loads = grid(data["loads_pf"], f"{path} loads_pf")

    # ARCS
    arcs = data["arcs"]
    if not isinstance(arcs, dict) or not all(isinstance(edges, dict) for edges in arcs.values()):
        raise KitReferenceError(f"{path}: arcs is not an object of pins holding edges")
    foreign = [f"{pin} {edge}" for pin, edges in arcs.items() for edge in edges if (pin, edge) not in chosen.paths]
    if foreign:
        raise KitReferenceError(f"{path} has {', '.join(foreign)} arcs, which {chosen.cell} has no path for")
    delays = {}
    for pin, edge in chosen.arcs:
        where = f"{path} arcs.{pin}.{edge}.delay_ns"
        try:
            found = arcs[pin][edge]["delay_ns"]
        except (KeyError, TypeError):
            raise KitReferenceError(f"{path} has no {pin} {edge} arc (arcs.{pin}.{edge}.delay_ns)") from None
        delays[(pin, edge)] = libertytables.make_table(where, VARIABLES, (slews, loads), rows(found, where))
    return Characterised(path, chosen, corner, number(data["vdd"], f"{path} vdd"),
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
    cell: str
    corner: str
    pin: str
    edge: str
    hand: float         # ns
    simulated: float    # ns
    in_order: bool = True

    @property
    def ratio(self):
        return self.simulated / self.hand

    @property
    def passed(self):
        return abs(self.ratio - 1) <= LIMIT and self.in_order


def out_of_order(hand, simulated):
    """Pins whose rise and fall paths differ by more than ORDER_SHARE and whose simulated edges come the other way."""
    found = set()
    for pin in {pin for pin, _ in hand}:
        if (pin, "rise") not in hand or (pin, "fall") not in hand:
            continue
        rise, fall = hand[(pin, "rise")], hand[(pin, "fall")]
        simulated_rise, simulated_fall = simulated[(pin, "rise")], simulated[(pin, "fall")]
        # Equal simulated edges show neither order, so they never keep the hand order.
        if max(rise, fall) / min(rise, fall) - 1 > ORDER_SHARE \
                and (simulated_rise == simulated_fall or (rise > fall) != (simulated_rise > simulated_fall)):
            found.add(pin)
    return found


def compare(chosen, corner, hand, simulated, transition=TRANSITION_NS, load=LOAD_PF):
    """One row per arc of a reference: the hand delay against the simulated table at the same transition and load."""
    delays = {}
    for arc in chosen.arcs:
        if arc not in hand or arc not in simulated:
            raise KitReferenceError(f"{chosen.cell} at {corner}: no {' '.join(arc)} arc to compare")
        if hand[arc].delay <= 0:
            raise KitReferenceError(f"{chosen.cell} at {corner}: hand delay of {' '.join(arc)} is {hand[arc].delay:g} ns")
        delays[arc] = (hand[arc].delay, simulated[arc].at(transition, load))
    turned = out_of_order({arc: pair[0] for arc, pair in delays.items()}, {arc: pair[1] for arc, pair in delays.items()})
    return [Row(chosen.cell, corner, *arc, *pair, arc[0] not in turned) for arc, pair in delays.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Kit references: characterised delay against a hand calculation from the kit's Liberty.")
    parser.add_argument("figures", nargs="+", help="JSON of a characterised kit reference at one corner")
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
            hand = hand_delays(libraries[corner], characterised.reference)
            rows += compare(characterised.reference, corner, hand, characterised.delays)
    except (KitReferenceError, LibertyError) as error:
        print(f"KITREF ERROR {error}")
        return 2

    print(f"kit references at {TRANSITION_NS * 1000:g} ps and {LOAD_PF * 1000:g} fF")
    width = max(len(row.cell) for row in rows) + 2
    print(f"{'cell':{width}}{'corner':8}{'arc':10}{'hand ps':>10}{'simulated ps':>14}{'ratio':>8}")
    for row in rows:
        print(f"{row.cell:{width}}{row.corner:8}{row.pin + ' ' + row.edge:10}{row.hand * 1000:10.1f}"
              f"{row.simulated * 1000:14.1f}{row.ratio:8.3f}{'' if row.passed else '  FAIL'}"
              f"{'' if row.in_order else ' (rise and fall in the wrong order)'}")
    failed = [f"{row.cell} {row.corner} {row.pin} {row.edge}" for row in rows if not row.passed]
    if failed:
        print(f"KITREF FAIL more than {LIMIT:.0%} from the hand calculation or out of order: {', '.join(failed)}")
        return 1
    print(f"KITREF PASS every arc within {LIMIT:.0%} of the hand calculation and in its order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
