import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from embias.models import spiceraw
from embias.models.spiceraw import RawError

# Thick-oxide devices are held to the same limits, because the specification's rows name every device.
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
ISOLATION_PORTS = {                                     # the kit's subcircuits, ports in order
    "dpwdnw": ("isosub", "nwell"),
    "ddnwpsub": ("nwell", "substrate"),
    "isolbox": ("isosub", "nwell", "substrate"),
}
GROUND = ("0", "gnd")
FIGURES = ("vgs_max_v", "vdb_nmos_max_v", "vdb_pmos_max_v", "forward_max_v", "iso_junction_max_v")

SKIPPED_ELEMENTS = "rclkviefghb"                        # passives and sources
SKIPPED_CARDS = {".param", ".option", ".options", ".temp", ".nodeset", ".ic", ".save", ".model", ".op", ".tran",
                 ".dc", ".ac", ".noise", ".tf", ".meas", ".measure", ".print", ".plot", ".probe", ".four", ".func",
                 ".csparam", ".title", ".width"}
IGNORED_CARDS = {".include", ".inc", ".lib", ".endl"}  # never followed

# Figures are kept to 1 nV, so that the printed value and the verdict always agree.
DIGITS = 9


class StressError(Exception):
    pass


# LIMITS AND RESULTS

@dataclass(frozen=True)
class Limits:
    vgs_max_v: float = 1.65
    vdb_nmos_max_v: float = 1.80
    vdb_pmos_max_v: float = 2.00
    forward_max_v: float = 0.30
    iso_junction_max_v: float = 8.7


@dataclass(frozen=True)
class Mos:
    path: str
    kind: str           # nmos or pmos
    d: str
    g: str
    s: str
    b: str


@dataclass(frozen=True)
class Isolation:
    path: str
    kind: str           # dpwdnw, ddnwpsub or isolbox
    nwell: str
    isosub: str = None
    substrate: str = None


@dataclass(frozen=True)
class Worst:
    figure: str
    value: float        # V
    device: str
    quantity: str
    point: int
    time: float = None  # s, where the raw file has a time vector


@dataclass
class Report:
    limits: Limits
    points: int
    worst: dict = field(default_factory=dict)        # figure -> Worst, or None where no device is judged
    violations: list = field(default_factory=list)   # the worst of each device and quantity past its limit

    @property
    def holds(self):
        return not self.violations

    def measured(self, figure):
        return self.worst.get(figure) is not None


# NETLISTS

@dataclass
class _Subcircuit:
    name: str
    ports: tuple
    where: str
    elements: list = field(default_factory=list)


TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


def _strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"(?:^|\s)(?:\$|//)", line, maxsplit=1)[0]


def cards(path):
    """Logical lines of one netlist as (where, text), with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} can't be read ({error})") from None
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not cards:
                raise StressError(f"{path}:{number}: a continuation line with no line before it")
            where, before = cards[-1]
            cards[-1] = (where, f"{before} {stripped[1:]}")
            continue
        cards.append((f"{path}:{number}", stripped))
    return cards


def _tokens(text):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text.lower()))


def _parse(paths):
    """Top-level instances, subcircuits and global nodes of every netlist."""
    top, subcircuits, global_nodes = [], {}, set()
    for path in paths:
        current, control = None, None
        for where, text in cards(path):
            tokens = _tokens(text)
            card = tokens[0]

            # CONTROL BLOCKS
            if control is not None:
                if card == ".endc":
                    control = None
                continue
            if card == ".control":
                control = where
                continue

            # DOT CARDS
            if card.startswith("."):
                if card == ".end":
                    break
                if card in IGNORED_CARDS or card in SKIPPED_CARDS:
                    continue
                if card == ".global":
                    global_nodes.update(tokens[1:])
                elif card == ".subckt":
                    if current is not None:
                        raise StressError(f"{where}: a subcircuit defined inside {current.name}")
                    if len(tokens) < 2 or "=" in tokens[1]:
                        raise StressError(f"{where}: unparsed line '{text}'")
                    ports = []
                    for token in tokens[2:]:
                        if "=" in token or token == "params:":
                            break
                        ports.append(token)
                    current = _Subcircuit(tokens[1], tuple(ports), where)
                    if current.name in subcircuits:
                        raise StressError(f"{where}: subcircuit {current.name} is defined twice, "
                                          f"first at {subcircuits[current.name].where}")
                    subcircuits[current.name] = current
                elif card == ".ends":
                    if current is None:
                        raise StressError(f"{where}: .ends with no subcircuit open")
                    current = None
                else:
                    raise StressError(f"{where}: unparsed line '{text}'")
                continue

            # ELEMENTS
            kind = card[0]
            if kind in SKIPPED_ELEMENTS:
                continue
            if kind not in "xm":
                raise StressError(f"{where}: unparsed line '{text}'")
            positional = [token for token in tokens if "=" not in token and token != "params:"]
            if len(positional) < 2:
                raise StressError(f"{where}: unparsed line '{text}'")
            model = positional[-1]
            if kind == "m" and (model not in MOS_MODELS or len(positional) != 6):
                raise StressError(f"{where}: unparsed line '{text}', where a MOS device of "
                                  f"{' or '.join(MOS_MODELS)} with four nodes was expected")
            element = (where, card, tuple(positional[1:-1]), model)
            (current.elements if current is not None else top).append(element)
        if current is not None:
            raise StressError(f"{current.where}: subcircuit {current.name} has no .ends")
        if control is not None:
            raise StressError(f"{control}: .control has no .endc")
    return top, subcircuits, global_nodes


def _flatten(elements, subcircuits, global_nodes, prefix, ports, within, mos, isolation):
    def node(name):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        return name if name in global_nodes else prefix + name

    for where, name, nodes, model in elements:
        path = prefix + name
        actual = [node(n) for n in nodes]
        if model in MOS_MODELS:
            if len(actual) != 4:
                raise StressError(f"{where}: {name} has {len(actual)} nodes, where {model} has 4")
            mos.append(Mos(path, MOS_MODELS[model], *actual))
        elif model in ISOLATION_PORTS:
            names = ISOLATION_PORTS[model]
            if len(actual) != len(names):
                raise StressError(f"{where}: {name} has {len(actual)} nodes, where {model} has {len(names)}")
            isolation.append(Isolation(path, model, **dict(zip(names, actual))))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(actual) != len(inner.ports):
                raise StressError(f"{where}: {name} has {len(actual)} nodes, "
                                  f"where {model} has {len(inner.ports)} ports")
            if model in within:
                raise StressError(f"{where}: {model} holds an instance of itself")
            _flatten(inner.elements, subcircuits, global_nodes, path + ".", dict(zip(inner.ports, actual)),
                     within + (model,), mos, isolation)
        else:
            raise StressError(f"{where}: {name} names {model}, which is neither a subcircuit of the netlists "
                              f"nor a device that this check knows")


def devices(netlist_paths):
    """Flattened (MOS devices, isolation diodes) of the netlists, with node names as ngspice writes them."""
    if isinstance(netlist_paths, (str, Path)):
        netlist_paths = [netlist_paths]
    top, subcircuits, global_nodes = _parse(netlist_paths)
    mos, isolation = [], []
    _flatten(top, subcircuits, global_nodes, "", {}, (), mos, isolation)
    repeated = sorted(path for path, count in Counter(d.path for d in mos + isolation).items() if count > 1)
    if repeated:
        raise StressError(f"instance names appear twice: {', '.join(repeated[:5])}")
    return mos, isolation


# CHECK

def _quantities(mos, isolation):
    """(figure, device, quantity, node, reference node, absolute) of every voltage that is judged."""
    for device in mos:
        path, d, g, s, b = device.path, device.d, device.g, device.s, device.b
        yield "vgs_max_v", path, "VGS", g, s, True
        yield "vgs_max_v", path, "VGD", g, d, True
        yield "vgs_max_v", path, "VGB", g, b, True
        bulk = f"vdb_{device.kind}_max_v"
        yield bulk, path, "VDB", d, b, True
        yield bulk, path, "VSB", s, b, True
        if device.kind == "nmos":
            yield "forward_max_v", path, "body to drain", b, d, False
            yield "forward_max_v", path, "body to source", b, s, False
        else:
            yield "forward_max_v", path, "drain to body", d, b, False
            yield "forward_max_v", path, "source to body", s, b, False
    for diode in isolation:
        if diode.isosub is not None:
            yield "iso_junction_max_v", diode.path, "NWell to isolated PWell", diode.nwell, diode.isosub, False
            yield "forward_max_v", diode.path, "isolated PWell to NWell", diode.isosub, diode.nwell, False
        if diode.substrate is not None:
            yield "forward_max_v", diode.path, "substrate to NWell", diode.substrate, diode.nwell, False


def _voltages(vectors, nodes, raw_path):
    points = len(next(iter(vectors.values())))
    found, missing = {}, []
    for name in nodes:
        if name == "0":
            found[name] = np.zeros(points)
        elif f"v({name})" in vectors:
            found[name] = vectors[f"v({name})"]
        elif name in vectors:
            found[name] = vectors[name]
        else:
            missing.append(name)
    if missing:
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise StressError(f"{raw_path} lacks the device nodes {', '.join(sorted(missing)[:5])}{more}")
    return found, points


def check(netlist_paths, raw_path, limits=Limits(), select=None):
    """Worst of every figure over the devices of the netlists and every point of the raw file.

    select, where given, takes a device path and keeps only the devices for which it is true.
    """
    mos, isolation = devices(netlist_paths)
    if select is not None:
        mos = [device for device in mos if select(device.path)]
        isolation = [diode for diode in isolation if select(diode.path)]
    if not mos:
        raise StressError("the netlists hold no MOS device" + (" that the selection keeps" if select else ""))
    try:
        vectors = spiceraw.read(raw_path, least_points=1)
    except RawError as error:
        raise StressError(str(error)) from None
    quantities = list(_quantities(mos, isolation))
    nodes = dict.fromkeys(name for quantity in quantities for name in quantity[3:5])
    voltages, points = _voltages(vectors, nodes, raw_path)
    time = vectors.get("time")

    report = Report(limits, points, {figure: None for figure in FIGURES})
    for figure, device, quantity, node, reference, absolute in quantities:
        values = voltages[node] - voltages[reference]
        if absolute:
            values = np.abs(values)
        point = int(np.argmax(values))
        worst = Worst(figure, round(float(values[point]), DIGITS) + 0.0, device, quantity, point,
                      None if time is None else float(time[point]))
        if report.worst[figure] is None or worst.value > report.worst[figure].value:
            report.worst[figure] = worst
        if worst.value > getattr(limits, figure):
            report.violations.append(worst)
    report.violations.sort(key=lambda worst: (FIGURES.index(worst.figure), -worst.value))
    return report


# REPORT

ABSENT = {
    "vgs_max_v": "no MOS device",
    "vdb_nmos_max_v": "no NMOS device",
    "vdb_pmos_max_v": "no PMOS device",
    "forward_max_v": "no junction",
    "iso_junction_max_v": "no isolation diode (dpwdnw or isolbox)",
}


def describe(worst):
    at = f"point {worst.point}"
    if worst.time is not None:
        at += f" (time {worst.time:.6g} s)"
    return f"{worst.quantity} of {worst.device} at {at}"


def summary(report, corner, shown=20):
    corner_text = f"corner {corner}" if corner else "corner not given"
    printed = []
    for figure in FIGURES:
        worst = report.worst[figure]
        if worst is None:
            printed.append(f"{figure} not measured, as the netlists hold {ABSENT[figure]}")
        else:
            printed.append(f"{figure} = {worst.value!r}")
    for figure in FIGURES:
        worst = report.worst[figure]
        if worst is not None:
            printed.append(f"{figure}: {describe(worst)}, {corner_text}")
    for worst in report.violations[:shown]:
        printed.append(f"past the {worst.figure} limit: {worst.value!r} V, {describe(worst)}")
    if len(report.violations) > shown:
        printed.append(f"past a limit: {len(report.violations) - shown} more device quantities")
    if report.holds:
        points = f"{report.points} point" + "s" * (report.points != 1)
        printed.append(f"STRESS PASS every limit holds over {points} at {corner_text}")
    else:
        past = [f"{figure} {report.worst[figure].value!r} V over {getattr(report.limits, figure)!r} V"
                for figure in FIGURES if report.measured(figure)
                and report.worst[figure].value > getattr(report.limits, figure)]
        printed.append(f"STRESS FAIL {', '.join(past)} at {corner_text}")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device stress of thin-oxide MOS devices and isolation diodes "
                                                 "over an ngspice operating point or waveform.")
    parser.add_argument("--raw", required=True, help="ngspice binary raw file")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    try:
        report = check(args.netlists, args.raw)
    except StressError as error:
        print(f"STRESS ERROR {error}")
        return 2
    # A crash must not exit 1, which reads as a limit exceeded.
    except Exception as error:
        print(f"STRESS ERROR {type(error).__name__}: {error}")
        return 2
    for line in summary(report, args.corner):
        print(line)
    return 0 if report.holds else 1

if __name__ == "__main__":
    sys.exit(main())
