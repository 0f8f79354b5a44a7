import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from embias.layout import template
from embias.layout.rules import RuleError, load
from embias.layout.slicedoc import um
from embias.study import stress

SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / "embias_biasswitch.spice"
GRID = 5

# The kit's thick-oxide PCells stop at nmosHV_minW and pmosHV_minW (0.30 um), wider than Act.a.
HV_LEAST_WIDTH = 300
# maxW of every MOS PCell of the kit, thin and thick oxide
FINGER_WIDTH_MAX = 10000

ROWS = (
    "gate_length", "gate_length_hv_nmos", "gate_length_hv_pmos", "activ_width", "activ_space",
    "cont_size", "activ_enclose_cont", "cont_space_gate", "tgo_enclose_activ", "tgo_space_activ",
    "tgo_enclose_gate", "ring_width", "nbulay_enclose_iso_activ", "nwell_space_iso_activ",
    "nwell_enclose_pactiv", "nwell_enclose_ntap", "nwell_space_nactiv", "nwell_space_ptap",
    "nwell_enclose_pactiv_hv", "nwell_enclose_ntap_hv", "nwell_space_nactiv_hv", "nwell_space_ptap_hv",
    "nbulay_space_other_net", "nbulay_space_nwell_other_net", "nwell_space_other_net",
)


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class Model:
    channel: str        # n or p
    thick: bool
    least_length: str   # rule table row


MODELS = {
    "sg13_lv_nmos": Model("n", False, "gate_length"),
    "sg13_lv_pmos": Model("p", False, "gate_length"),
    "sg13_hv_nmos": Model("n", True, "gate_length_hv_nmos"),
    "sg13_hv_pmos": Model("p", True, "gate_length_hv_pmos"),
}


@dataclass(frozen=True)
class WellKind:
    net: str
    kind: str           # isolated PWell, NWell or PWell
    channel: str        # n or p, the devices it holds


# Row order, from the edge that faces the leaves' rows to the macro edge
ROW = (
    WellKind("VBN", "isolated PWell", "n"),
    WellKind("VBP", "NWell", "p"),
    WellKind("VRBN", "isolated PWell", "n"),
    WellKind("VDD", "NWell", "p"),
    WellKind("VRBP", "NWell", "p"),
    WellKind("VSS", "PWell", "n"),
)
WELL_OF = {well.net: well for well in ROW}


# SCHEMATIC

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: Decimal      # nm per finger
    length: Decimal     # nm
    fingers: int        # ng
    copies: int         # m
    where: str

    @property
    def thick(self):
        return MODELS[self.model].thick


PARAMETERS = ("w", "l", "ng", "m")
MICRONS = re.compile(r"(\d+(?:\.\d+)?|\.\d+)u", re.IGNORECASE)


def _lines(path):
    if not Path(path).is_file():
        raise PlanError(f"no schematic {path}")
    try:
        return stress.cards(path)
    except stress.StressError as error:
        raise PlanError(str(error)) from None


def _nm(where, text):
    match = MICRONS.fullmatch(text)
    if not match or Decimal(match.group(1)) <= 0:
        raise PlanError(f"{where}: '{text}' is not a positive length in um (such as 0.45u)")
    return Decimal(match.group(1)) * 1000


def _count(where, key, text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise PlanError(f"{where}: {key}={text} is not a whole number of at least 1")
    return int(text)


def _device(where, line):
    words = line.split()
    shape = f"{where}: unparsed line '{line}', where 'X<name> d g s b MODEL w=..u l=..u ng=1 m=..' was expected"
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise PlanError(shape)
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS or key in values or not value:
            raise PlanError(shape)
        values[key] = value
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise PlanError(f"{where}: {words[0]} lacks {', '.join(missing)}")
    name, drain, gate, source, body, model = words[:6]
    return Device(name, drain, gate, source, body, model.lower(), _nm(where, values["w"]),
                  _nm(where, values["l"]), _count(where, "ng", values["ng"]), _count(where, "m", values["m"]),
                  where)


def read(path):
    """Every device of the schematic, in the order written."""
    devices, subcircuit = [], None
    for where, line in _lines(path):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if subcircuit is not None or len(words) < 2:
                raise PlanError(f"{where}: unparsed line '{line}'")
            subcircuit = words[1]
        elif card == ".ends":
            if subcircuit is None:
                raise PlanError(f"{where}: .ends with no subcircuit open")
            subcircuit = None
        elif card == ".end":
            break
        elif card.startswith("x"):
            devices.append(_device(where, line))
        else:
            raise PlanError(f"{where}: unparsed line '{line}'")
    if subcircuit is not None:
        raise PlanError(f"{path}: subcircuit {subcircuit} has no .ends")
    if not devices:
        raise PlanError(f"{path} holds no device")
    names = [device.name.upper() for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PlanError(f"{path}: devices named twice: {', '.join(repeated)}")
    return devices


# DRAWABILITY

def _text(value):
    """A length in nm as um, every digit kept."""
    return format((Decimal(value) / 1000).normalize(), "f")


def needed(rules):
    missing = [name for name in ROWS if name not in rules.rows]
    if missing:
        raise PlanError(f"rule table lacks rows that the switch plan needs: {', '.join(missing)}")


def least_width(model, rules):
    """(nm, source) of the narrowest finger of the model."""
    if MODELS[model].thick:
        return HV_LEAST_WIDTH, "the thick-oxide PCell minimum"
    return rules.nm("activ_width"), rules.rows["activ_width"].kit_rule


def least_length(model, rules):
    row = MODELS[model].least_length
    return rules.nm(row), rules.rows[row].kit_rule


def faults(device, rules):
    """Why the device cannot be drawn from the rule table; empty when it can."""
    model = MODELS.get(device.model)
    if model is None:
        return [f"unknown model {device.model}"]
    found = []
    for key, value in (("w", device.width), ("l", device.length)):
        if value % GRID:
            found.append(f"{key} {_text(value)} um is off the 0.005 um grid")
    length, rule = least_length(device.model, rules)
    if device.length < length:
        found.append(f"l {_text(device.length)} um is under {rule} {um(length)} um")
    width, rule = least_width(device.model, rules)
    if device.width < width:
        found.append(f"w {_text(device.width)} um is under {rule} {um(width)} um")
    if device.width > FINGER_WIDTH_MAX:
        found.append(f"w {_text(device.width)} um is over {um(FINGER_WIDTH_MAX)} um per finger")
    if device.fingers != 1:
        found.append(f"ng={device.fingers}, where every copy is one finger (use m)")
    well = WELL_OF.get(device.body.upper())
    if well is None:
        found.append(f"body {device.body} is on none of the block's wells")
    elif well.channel != model.channel:
        what = "an NMOS" if model.channel == "n" else "a PMOS"
        found.append(f"{what} cannot sit in the {well.kind} on {well.net}")
    return found


# WELL ESTIMATE

@dataclass(frozen=True)
class Well:
    net: str
    kind: str
    devices: tuple      # names, in schematic order
    channel_width: int  # nm, every finger's width added
    strip_length: int   # nm along the row: the tap, then the thick-oxide devices, then the thin ones
    strip_height: int   # nm, the widest finger
    enclosure: int      # nm from the well edge to its actives, on every side
    enclosure_rule: str
    x0: int             # the well itself: the PWell inside its ring, or the NWell
    x1: int
    height: int         # an isolated PWell's height includes its ring
    placed_by: str


@dataclass(frozen=True)
class Buried:
    net: str
    x0: int
    x1: int
    height: int


@dataclass(frozen=True)
class Plan:
    wells: tuple
    nbulay: tuple
    width: int
    height: int

    def well(self, net):
        (found,) = [well for well in self.wells if well.net == net]
        return found

    @property
    def rows(self):
        return -(-self.height // (template.ROW_PITCHES * template.HORIZONTAL_PITCH))


def greatest(rules, candidates):
    """(nm, kit rule) of the largest of (nm, row name) pairs; the first one listed wins a tie."""
    value, name = max(candidates, key=lambda candidate: candidate[0])
    return value, rules.rows[name].kit_rule


def _active_length(device, rules):
    """Length along the row of one device's copies, side by side at the contacted pitch."""
    cont, enclose, gate_space = rules.nm("cont_size"), rules.nm("activ_enclose_cont"), rules.nm("cont_space_gate")
    # A finger too narrow to contact moves each contact one enclosure out, as the slice strips do.
    widen = enclose if device.width < 2 * enclose + cont else 0
    end = enclose + cont + gate_space + widen
    node = 2 * gate_space + cont + 2 * widen
    return int(2 * end + device.copies * device.length + (device.copies - 1) * node)


def _strip(devices, rules):
    tap = 2 * rules.nm("activ_enclose_cont") + rules.nm("cont_size")
    thick = [device for device in devices if device.thick]
    thin = [device for device in devices if not device.thick]
    length = tap
    for device in thick:
        length += rules.nm("activ_space") + _active_length(device, rules)
    for index, device in enumerate(thin):
        # The first thin device clears the ThickGateOx drawn round the tap and the thick devices.
        if index == 0 and thick:
            length += rules.nm("tgo_enclose_activ") + rules.nm("tgo_space_activ")
        else:
            length += rules.nm("activ_space")
        length += _active_length(device, rules)
    height = max([tap] + [int(device.width) for device in devices])
    return length, height


def _enclosure(kind, devices, rules):
    """The well's enclosure of its tap and devices; the tap lies in ThickGateOx when any device does."""
    thick = any(device.thick for device in devices)
    if kind == "NWell":
        names = ["nwell_enclose_ntap_hv" if thick else "nwell_enclose_ntap"]
        names += ["nwell_enclose_pactiv_hv" if device.thick else "nwell_enclose_pactiv" for device in devices]
    else:
        names = ["nwell_space_ptap_hv" if thick else "nwell_space_ptap"]
        names += ["nwell_space_nactiv_hv" if device.thick else "nwell_space_nactiv" for device in devices]
        if kind == "isolated PWell":
            names.append("nwell_space_iso_activ")
    return greatest(rules, [(rules.nm(name), name) for name in names])


def _ring(enclosure, rules):
    """(nm, kit rule) from an isolated PWell's edge to its nBuLay edge: the ring, or nmosi.b if more."""
    return greatest(rules, [(rules.nm("ring_width"), "ring_width"),
                            (rules.nm("nbulay_enclose_iso_activ") - enclosure, "nbulay_enclose_iso_activ")])


def estimate(devices, rules):
    """Wells and outline of the bias switch block, in nm, placed in one row in ROW order.

    The leaves' pair comes first and is drawn as in a slice: one nBuLay on VBP under both wells,
    with the VBP NWell closing the ring round the VBN PWell. That face can then meet the rows'
    own nBuLay, which is on the same net, and the tiler will put the block at a macro edge with
    the VSS PWell outermost, where the substrate is on VSS anyway.

    The VRBN PWell has its own nBuLay, ringed by NWell on VDD: the inner end of the VDD NWell
    closes the ring, and the VDD PMOS lie past the nBuLay edge. The VDD and VRBP NWells are then
    plain NWells, so NW.b1 rather than NBL.d sets their gap. ThickGateOx regions closer than
    TGO.e are merged across well edges, so TGO.e never widens a gap. The wells are centred on one
    axis, and the outline takes the tallest.
    """
    needed(rules)
    refused = [device.name for device in devices if faults(device, rules)]
    if refused:
        raise PlanError(f"devices that cannot be drawn: {', '.join(refused)}")
    held = {well.net: [] for well in ROW}
    for device in devices:
        held[device.body.upper()].append(device)
    empty = [net for net, found in held.items() if not found]
    if empty:
        raise PlanError(f"no device has its body on {', '.join(empty)}, so the block's wells do not fit the schematic")

    parts = {}
    for well in ROW:
        length, height = _strip(held[well.net], rules)
        enclosure, rule = _enclosure(well.kind, held[well.net], rules)
        parts[well.net] = (length, height, enclosure, rule)

    def make(net, x0, x1, height, placed_by):
        length, strip_height, enclosure, rule = parts[net]
        found = held[net]
        return Well(net, WELL_OF[net].kind, tuple(device.name for device in found),
                    int(sum(device.width * device.copies for device in found)), length, strip_height,
                    enclosure, rule, x0, x1, height, placed_by)

    def span(net):
        length, height, enclosure, _ = parts[net]
        return length + 2 * enclosure, height + 2 * enclosure

    # LEAVES' WELLS
    vbn_width, vbn_height = span("VBN")
    ring, ring_rule = _ring(parts["VBN"][2], rules)
    vbn_height += 2 * ring
    vbn = make("VBN", ring, ring + vbn_width, vbn_height, f"{ring_rule} ring at the block edge")
    vbp_width, vbp_height = span("VBP")
    vbp = make("VBP", vbn.x1, vbn.x1 + vbp_width, max(vbp_height, vbn_height), "closes the VBN ring")
    leaves = Buried("VBP", 0, vbp.x1, vbp.height)

    # LOW-SIDE SHIFTER AND NMOS BIAS SWITCH
    gap, gap_rule = greatest(rules, [(rules.nm("nbulay_space_other_net"), "nbulay_space_other_net"),
                                     (rules.nm("nbulay_space_nwell_other_net"), "nbulay_space_nwell_other_net"),
                                     (rules.nm("nwell_space_other_net"), "nwell_space_other_net")])
    start = leaves.x1 + gap
    vrbn_width, vrbn_height = span("VRBN")
    ring, _ = _ring(parts["VRBN"][2], rules)
    vrbn_height += 2 * ring
    vrbn = make("VRBN", start + ring, start + ring + vrbn_width, vrbn_height, f"{gap_rule} from the leaves' nBuLay")
    low = Buried("VDD", start, vrbn.x1 + ring, vrbn_height)
    vdd_width, vdd_height = span("VDD")
    vdd = make("VDD", vrbn.x1, max(vrbn.x1 + vdd_width, low.x1), max(vdd_height, vrbn_height),
               "closes the VRBN ring")

    # HIGH-SIDE SHIFTER AND PMOS BIAS SWITCH
    x0, gap_rule = greatest(rules, [(vdd.x1 + rules.nm("nwell_space_other_net"), "nwell_space_other_net"),
                                    (low.x1 + rules.nm("nbulay_space_nwell_other_net"),
                                     "nbulay_space_nwell_other_net")])
    vrbp_width, vrbp_height = span("VRBP")
    vrbp = make("VRBP", x0, x0 + vrbp_width, vrbp_height, f"{gap_rule} from VDD")

    # The free sides of the VSS PWell keep the ThickGateOx round its devices inside the outline.
    length, strip_height, enclosure, rule = parts["VSS"]
    if any(device.thick for device in held["VSS"]):
        across, along = rules.nm("tgo_enclose_activ"), rules.nm("tgo_enclose_gate")
    else:
        across = along = rules.nm("activ_space") // 2
    vss = make("VSS", vrbp.x1, vrbp.x1 + enclosure + length + across, strip_height + 2 * along,
               f"{rule} from VRBP")

    wells = (vbn, vbp, vrbn, vdd, vrbp, vss)
    return Plan(wells, (leaves, low), vss.x1, max(well.height for well in wells))


# REPORT

def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in [header] + rows]


def device_lines(devices, rules):
    rows = []
    for device in devices:
        found = faults(device, rules)
        rows.append((device.name, device.model, _text(device.width), _text(device.length), device.copies,
                     device.body, "yes" if not found else "no: " + ", ".join(found)))
    return table(("device", "model", "w (um)", "l (um)", "m", "body", "drawable"), rows)


def plan_lines(plan):
    rows = [(well.net, well.kind, " ".join(well.devices), um(well.channel_width),
             f"{um(well.strip_length)} x {um(well.strip_height)}", f"{um(well.enclosure)} {well.enclosure_rule}",
             um(well.x0), um(well.x1), um(well.height), well.placed_by) for well in plan.wells]
    lines = table(("well", "kind", "devices", "channel (um)", "actives (um)", "enclosure (um)", "x0 (um)",
                   "x1 (um)", "height (um)", "placed by"), rows)
    lines.append("")
    lines += table(("nBuLay on", "x0 (um)", "x1 (um)", "height (um)"),
                   [(region.net, um(region.x0), um(region.x1), um(region.height)) for region in plan.nbulay])
    lines.append("")
    area = plan.width * plan.height / 1e6
    lines.append(f"outline {um(plan.width)} x {um(plan.height)} um ({area:.2f} um²), "
                 f"{plan.rows} slice rows high")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Devices of the bias switch schematic, whether the rule table "
                                                 "can draw them, and an estimate of the block's wells and outline.")
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC))
    parser.add_argument("--rules", help="rule table, the project's own by default")
    args = parser.parse_args(argv)
    try:
        rules = load(args.rules) if args.rules else load()
        needed(rules)
        devices = read(args.schematic)
        lines = device_lines(devices, rules)
        refused = [device.name for device in devices if faults(device, rules)]
        plan = None if refused else estimate(devices, rules)
    except (PlanError, RuleError) as error:
        print(f"SWITCHPLAN ERROR {error}")
        return 2
    # A crash must not exit 1, which reads as a device that cannot be drawn.
    except Exception as error:
        print(f"SWITCHPLAN ERROR {type(error).__name__}: {error}")
        return 2
    for line in lines:
        print(line)
    print()
    if refused:
        print(f"SWITCHPLAN FAIL cannot draw {', '.join(refused)}, so no well estimate is made")
        return 1
    for line in plan_lines(plan):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
