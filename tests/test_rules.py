import json
from pathlib import Path

import pytest
import yaml

from embias.layout import rules
from embias.layout.rules import RULES_PATH, RuleError, load

CASES = Path(__file__).resolve().parent / "cases"
SMALL_KIT = CASES / "kit_rules_small.json"
TABLE_ROWS = yaml.safe_load(RULES_PATH.read_text())["rules"]


@pytest.fixture(scope="module")
def kit_values():
    return json.loads(rules.kit_rules_path().read_text())["drc_rules"]


@pytest.fixture(scope="module")
def real_rules():
    return load()


def real_table_with(tmp_path, name, value=None, drop=False):
    data = yaml.safe_load(RULES_PATH.read_text())
    if drop:
        data["rules"] = [row for row in data["rules"] if row["name"] != name]
    else:
        (row,) = [row for row in data["rules"] if row["name"] == name]
        row["value"] = value
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


# REAL TABLE AGAINST THE KIT

def test_real_table_loads_every_row(real_rules):
    assert set(real_rules.rows) == {row["name"] for row in TABLE_ROWS}
    assert set(rules.REQUIRED) <= set(real_rules.rows)


@pytest.mark.parametrize("row", TABLE_ROWS, ids=[row["name"] for row in TABLE_ROWS])
def test_real_row_meets_kit_value(row, real_rules, kit_values):
    kit_value = kit_values[row["kit_rule"].replace(".", "_")]
    assert real_rules.rows[row["name"]].kit_rule == row["kit_rule"]
    assert real_rules[row["name"]] == row["value"]
    assert real_rules[row["name"]] >= kit_value - 1e-9, \
        f"{row['name']} {real_rules[row['name']]} um is under {row['kit_rule']} {kit_value} um"


def test_values_in_nanometres_and_layers(real_rules):
    assert real_rules.nm("activ_space") == 210
    assert real_rules.nm("metaln_area") == 144
    assert real_rules.layer("NWell") == (31, 0)
    assert real_rules.layer("Metal1.pin") == (8, 2)


# THICK OXIDE

THICK_OXIDE_ROWS = {                # name: (kit rule, um)
    "gate_length_hv_nmos": ("Gat.a3", 0.45),
    "gate_length_hv_pmos": ("Gat.a4", 0.40),
    "tgo_enclose_activ": ("TGO.a", 0.27),
    "tgo_space_activ": ("TGO.b", 0.27),
    "tgo_enclose_gate": ("TGO.c", 0.34),
    "tgo_space_gate": ("TGO.d", 0.34),
    "tgo_space": ("TGO.e", 0.86),
    "tgo_width": ("TGO.f", 0.86),
    "nwell_enclose_pactiv_hv": ("NW.c1", 0.62),
    "nwell_space_nactiv_hv": ("NW.d1", 0.62),
    "nwell_enclose_ntap_hv": ("NW.e1", 0.62),
    "nwell_space_ptap_hv": ("NW.f1", 0.62),
    "nwell_space_nactiv": ("NW.d", 0.31),
    "nwell_space_ptap": ("NW.f", 0.24),
}


@pytest.mark.parametrize("name", THICK_OXIDE_ROWS)
def test_thick_oxide_row_loads_at_the_kit_value(name, real_rules, kit_values):
    kit_rule, value = THICK_OXIDE_ROWS[name]
    assert real_rules.rows[name].kit_rule == kit_rule
    assert real_rules[name] == value == kit_values[kit_rule.replace(".", "_")]


def test_thick_gate_oxide_layer(real_rules):
    assert real_rules.layer("ThickGateOx") == (44, 0)
    assert "ThickGateOx" in real_rules.rows["tgo_width"].layers


@pytest.mark.parametrize("name", THICK_OXIDE_ROWS)
def test_thick_oxide_rows_are_not_required(tmp_path, name):
    assert name not in rules.REQUIRED
    assert name not in load(real_table_with(tmp_path, name, drop=True)).rows


def test_thick_oxide_rows_need_their_layer(tmp_path):
    data = yaml.safe_load(RULES_PATH.read_text())
    del data["layers"]["ThickGateOx"]
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(RuleError, match=r"unknown layers \['ThickGateOx'\]"):
        load(path)


# KIT MINIMUM

@pytest.mark.parametrize("name, value, kit_rule", [
    ("activ_space", 0.205, "Act.b"),
    ("ring_width", 0.615, "nmosi.d"),
    ("gate_length_hv_nmos", 0.445, "Gat.a3"),
    ("gate_length_hv_pmos", 0.395, "Gat.a4"),
    ("tgo_enclose_gate", 0.335, "TGO.c"),
    ("tgo_width", 0.855, "TGO.f"),
    ("nwell_space_nactiv_hv", 0.615, "NW.d1"),
])
def test_value_just_below_kit_minimum(tmp_path, name, value, kit_rule):
    with pytest.raises(RuleError, match=f"below the kit's {kit_rule}"):
        load(real_table_with(tmp_path, name, value))


@pytest.mark.parametrize("name, value", [
    ("activ_space", 0.21), ("ring_width", 0.62), ("gate_length_hv_nmos", 0.45), ("gate_length_hv_pmos", 0.40),
    ("tgo_enclose_gate", 0.34), ("tgo_width", 0.86), ("nwell_space_nactiv_hv", 0.62),
])
def test_value_at_kit_minimum_loads(tmp_path, name, value):
    assert load(real_table_with(tmp_path, name, value))[name] == value


# TABLE FAILURES

def test_unknown_kit_rule():
    with pytest.raises(RuleError, match="nokit.a is not a rule of the kit"):
        load(CASES / "unknown_kit_rule.yaml", kit_path=SMALL_KIT)


def test_missing_required_row(tmp_path):
    with pytest.raises(RuleError, match="lacks rows: cont_space$"):
        load(real_table_with(tmp_path, "cont_space", drop=True))


def test_row_needed_by_template_is_required(tmp_path):
    with pytest.raises(RuleError, match="lacks rows: nwell_width"):
        load(real_table_with(tmp_path, "nwell_width", drop=True))


def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="rule table not found"):
        load(tmp_path / "absent.yaml")


def test_garbled_yaml():
    with pytest.raises(RuleError, match="is not valid YAML"):
        load(CASES / "garbled.yaml", kit_path=SMALL_KIT)


def test_table_without_rules_list():
    with pytest.raises(RuleError, match="needs a 'layers' mapping and a 'rules' list"):
        load(CASES / "no_rules_list.yaml", kit_path=SMALL_KIT)


def test_text_value():
    with pytest.raises(RuleError, match="value '0.21um' is not a number"):
        load(CASES / "text_value.yaml", kit_path=SMALL_KIT)


def test_nan_value():
    with pytest.raises(RuleError, match="activ_space"):
        load(CASES / "nan_value.yaml", kit_path=SMALL_KIT)


def test_unknown_layer():
    with pytest.raises(RuleError, match=r"unknown layers \['Metal9'\]"):
        load(CASES / "unknown_layer.yaml", kit_path=SMALL_KIT)


def test_value_off_grid():
    with pytest.raises(RuleError, match="0.212 um is off the kit's 0.005 um grid"):
        load(CASES / "off_grid.yaml", kit_path=SMALL_KIT)


# KIT LOOKUP

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        load()


def test_pdk_root_without_kit_json(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match="kit DRC rule file not found"):
        load()
