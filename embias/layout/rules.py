import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import yaml

RULES_PATH = Path(__file__).resolve().parents[2] / "rules" / "sg13g2.yaml"
KIT_RULES_RELATIVE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

REQUIRED = (
    "nwell_width", "nwell_enclose_pactiv", "nwell_enclose_ntap", "nbulay_enclose_iso_activ",
    "nwell_space_iso_activ", "ring_width", "activ_space", "activ_extend_gate",
    "gate_length", "poly_space", "poly_endcap", "poly_space_activ", "psd_width",
    "psd_space", "psd_enclose_pactiv", "psd_enclose_ptap", "psd_space_nactiv",
    "psd_space_ntap", "psd_enclose_pgate", "cont_size", "cont_space",
    "activ_enclose_cont", "poly_enclose_cont", "poly_cont_space_activ",
    "cont_space_gate", "metal1_width", "metal1_space", "metal1_endcap_cont",
    "via1_size", "via1_space", "metal1_enclose_via1", "metal1_endcap_via1",
    "metal1_area", "psd_area", "metaln_width", "metaln_space", "metaln_area",
    "vian_size", "vian_space", "metaln_endcap_via",
)
REQUIRED_LAYERS = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2",
    "pSD", "Via1", "Via2", "Metal3", "Metal3.pin", "Metal3.text", "NWell",
    "nBuLay", "prBoundary",
)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    kit_rule: str
    layers: tuple


class Rules:
    """The rule table, read once; values in um and in database units (nm)."""

    def __init__(self, rows, layers):
        self.rows = rows
        self.layers = layers

    def __getitem__(self, name):
        return self.rows[name].value

    def nm(self, name):
        return round(self.rows[name].value * 1000)

    def layer(self, name):
        return tuple(self.layers[name])


def kit_rules_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's DRC values cannot be read")
    path = Path(root) / KIT_RULES_RELATIVE
    if not path.is_file():
        raise RuleError(f"kit DRC rule file not found: {path}")
    return path


def read_kit_rules(path=None):
    path = Path(path) if path else kit_rules_path()
    try:
        data = json.loads(path.read_text())
        return data["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read kit DRC values from {path}: {error}") from error


def load(path=RULES_PATH, kit_path=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise RuleError(f"rule table {path} is not valid YAML: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("rules"), list) \
            or not isinstance(data.get("layers"), dict):
        raise RuleError(f"rule table {path} needs a 'layers' mapping and a 'rules' list")
    kit = read_kit_rules(kit_path)

    layers = {}
    for name, pair in data["layers"].items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, int) for v in pair)):
            raise RuleError(f"layer {name} needs [layer, datatype], got {pair!r}")
        layers[name] = tuple(pair)
    missing_layers = [name for name in REQUIRED_LAYERS if name not in layers]
    if missing_layers:
        raise RuleError(f"rule table lacks layers: {', '.join(missing_layers)}")

    rows = {}
    for row in data["rules"]:
        if not isinstance(row, dict) or set(row) != {"name", "value", "kit_rule", "layers"}:
            raise RuleError(f"rule row needs name, value, kit_rule and layers: {row!r}")
        name, value, kit_rule = row["name"], row["value"], row["kit_rule"]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RuleError(f"rule {name}: value {value!r} is not a number")
        if name in rows:
            raise RuleError(f"rule {name} appears twice")
        key = str(kit_rule).replace(".", "_")
        if key not in kit:
            raise RuleError(f"rule {name}: {kit_rule} is not a rule of the kit")
        if value < float(kit[key]) - 1e-9:
            raise RuleError(f"rule {name}: {value} um is below the kit's {kit_rule} of {kit[key]} um")
        unknown = [layer for layer in row["layers"] if layer not in layers]
        if unknown:
            raise RuleError(f"rule {name}: unknown layers {unknown}")
        if not name.endswith("_area") and abs(value * 200 - round(value * 200)) > 1e-6:
            raise RuleError(f"rule {name}: {value} um is off the kit's 0.005 um grid")
        rows[name] = Rule(name, float(value), kit_rule, tuple(row["layers"]))
    missing = [name for name in REQUIRED if name not in rows]
    if missing:
        raise RuleError(f"rule table lacks rows: {', '.join(missing)}")
    return Rules(rows, layers)
