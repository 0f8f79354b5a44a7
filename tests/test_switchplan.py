from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from copies import changed
from embias.layout import switchplan
from embias.layout.rules import RULES_PATH, load
from embias.layout.switchplan import ROW, SCHEMATIC, Device, PlanError, estimate, faults, greatest, read

CASES = Path(__file__).resolve().parent / "cases"


HAND = CASES / "switchplan_hand.spice"


@pytest.fixture(scope="module")
def real_rules():
    return load()


@pytest.fixture(scope="module")
def real_plan(real_rules):
    return estimate(read(HAND), real_rules)


def table_with(tmp_path, values=None, drop=()):
    """A copy of the rule table with some rows changed (name -> um) or dropped."""
    data = yaml.safe_load(RULES_PATH.read_text())
    data["rules"] = [row for row in data["rules"] if row["name"] not in drop]
    for row in data["rules"]:
        if row["name"] in (values or {}):
            row["value"] = values[row["name"]]
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return load(path), path


def device(model, width, length, copies=1, fingers=1, body=None, name="X1"):
    """One device; width and length in nm."""
    body = body or ("VBP" if model.endswith("pmos") else "VBN")
    return Device(name, "d", "g", "s", body, model, Decimal(width), Decimal(length), fingers, copies, "test")


LEAST = {                           # model: (least width, least length), nm
    "sg13_lv_nmos": (150, 130),
    "sg13_lv_pmos": (150, 130),
    "sg13_hv_nmos": (300, 450),
    "sg13_hv_pmos": (300, 400),
}


# SCHEMATIC

def test_reads_the_schematic():
    devices = read(HAND)
    assert len(devices) == 14
    (rail_p,) = [found for found in devices if found.name == "XRAIL_P"]
    assert (rail_p.model, rail_p.width, rail_p.length, rail_p.copies, rail_p.body) == \
        ("sg13_hv_pmos", 4000, 400, 4, "VBP")
    assert (rail_p.drain, rail_p.gate, rail_p.source) == ("VBP", "rail_p_gate", "VDD")


@pytest.mark.parametrize("path", [SCHEMATIC, HAND])
def test_schematic_is_drawable(real_rules, path):
    assert [(found.name, faults(found, real_rules)) for found in read(path)
            if faults(found, real_rules)] == []


def test_continuation_line():
    (found,) = read(CASES / "switchplan_continued.spice")
    assert (found.width, found.length, found.copies) == (1000, 450, 3)


@pytest.mark.parametrize("case, message", [
    ("switchplan_garbled.spice", "unparsed line 'XN1 A B VSS sg13_hv_nmos"),
    ("switchplan_extra_parameter.spice", "unparsed line"),
    ("switchplan_resistor.spice", "unparsed line 'R1 A B 1k'"),
    ("switchplan_no_unit.spice", "'1e-6' is not a positive length in um"),
    ("switchplan_no_m.spice", "XN1 lacks m"),
    ("switchplan_zero_m.spice", "m=0 is not a whole number of at least 1"),
    ("switchplan_no_device.spice", "holds no device"),
    ("switchplan_unclosed.spice", "subcircuit open has no .ends"),
    ("switchplan_twice.spice", "devices named twice: XN1"),
])
def test_unreadable_schematic(case, message):
    with pytest.raises(PlanError, match=message):
        read(CASES / case)


def test_missing_schematic(tmp_path):
    with pytest.raises(PlanError, match="no schematic"):
        read(tmp_path / "absent.spice")


# DRAWABILITY

@pytest.mark.parametrize("model", LEAST)
def test_length_at_least_passes_and_just_under_fails(real_rules, model):
    width, length = LEAST[model]
    assert faults(device(model, width, length), real_rules) == []
    (fault,) = faults(device(model, width, length - 5), real_rules)
    assert fault.startswith(f"l {(length - 5) / 1000:g} um is under")


@pytest.mark.parametrize("model", LEAST)
def test_width_at_least_passes_and_just_under_fails(real_rules, model):
    width, length = LEAST[model]
    assert faults(device(model, width, length), real_rules) == []
    (fault,) = faults(device(model, width - 5, length), real_rules)
    assert fault.startswith(f"w {(width - 5) / 1000:g} um is under")


@pytest.mark.parametrize("model", LEAST)
def test_finger_of_ten_um_passes_and_just_over_fails(real_rules, model):
    length = LEAST[model][1]
    assert faults(device(model, 10000, length, copies=3), real_rules) == []
    assert faults(device(model, 10005, length), real_rules) == ["w 10.005 um is over 10 um per finger"]


def test_least_rules_are_named(real_rules):
    assert faults(device("sg13_hv_nmos", 1000, 400), real_rules) == ["l 0.4 um is under Gat.a3 0.45 um"]
    assert faults(device("sg13_hv_pmos", 1000, 350), real_rules) == ["l 0.35 um is under Gat.a4 0.4 um"]
    assert faults(device("sg13_lv_nmos", 145, 130), real_rules) == ["w 0.145 um is under Act.a 0.15 um"]
    assert faults(device("sg13_hv_pmos", 295, 400), real_rules) == \
        ["w 0.295 um is under the thick-oxide PCell minimum 0.3 um"]


@pytest.mark.parametrize("model, width, length, fingers, body, fault", [
    ("sg13_hv_nmos", "1002.5", "450", 1, None, "w 1.0025 um is off the 0.005 um grid"),
    ("sg13_hv_nmos", "1002", "450", 1, None, "w 1.002 um is off the 0.005 um grid"),
    ("sg13_hv_nmos", "1000", "452", 1, None, "l 0.452 um is off the 0.005 um grid"),
    ("nokit_nmos", 1000, 450, 1, "VBN", "unknown model nokit_nmos"),
    ("sg13_hv_nmos", 1000, 450, 2, None, "ng=2, where every copy is one finger (use m)"),
    ("sg13_hv_nmos", 1000, 450, 1, "VBP", "an NMOS cannot sit in the NWell on VBP"),
    ("sg13_hv_pmos", 1000, 450, 1, "VRBN", "a PMOS cannot sit in the isolated PWell on VRBN"),
    ("sg13_hv_nmos", 1000, 450, 1, "wake", "body wake is on none of the block's wells"),
])
def test_one_fault_is_named(real_rules, model, width, length, fingers, body, fault):
    assert faults(device(model, width, length, fingers=fingers, body=body), real_rules) == [fault]


# ESTIMATE

def test_estimate_by_hand(real_plan):
    assert [well.net for well in real_plan.wells] == [well.net for well in ROW]
    assert (real_plan.width, real_plan.height, real_plan.rows) == (43970, 5940, 2)
    extents = {well.net: (well.x0, well.x1, well.height) for well in real_plan.wells}
    assert extents == {
        "VBN": (850, 6050, 5940), "VBP": (6050, 12510, 5940), "VRBN": (16560, 25220, 3940),
        "VDD": (25220, 29540, 3940), "VRBP": (31340, 39950, 4240), "VSS": (39950, 43970, 1680),
    }
    assert [(region.net, region.x0, region.x1) for region in real_plan.nbulay] == \
        [("VBP", 0, 12510), ("VDD", 15710, 26070)]


def test_wells_hold_their_bodies(real_plan):
    assert real_plan.well("VBN").devices == ("XINV_N", "XRAIL_N")
    assert real_plan.well("VBP").devices == ("XINV_P", "XRAIL_P")
    assert real_plan.well("VDD").devices == ("XLOW_PULLUP_RAIL", "XLOW_PULLUP_BIAS")
    assert real_plan.well("VRBN").devices == ("XLOW_LATCH_RAIL", "XLOW_LATCH_BIAS", "XBIAS_N")
    assert real_plan.well("VSS").devices == ("XHIGH_PULLDOWN_RAIL", "XHIGH_PULLDOWN_BIAS")
    assert real_plan.well("VRBP").devices == ("XHIGH_LATCH_RAIL", "XHIGH_LATCH_BIAS", "XBIAS_P")
    assert real_plan.well("VBP").channel_width == 16300
    assert real_plan.well("VBN").channel_width == 6150


def test_gaps_are_set_by_the_spacing_rules(real_plan):
    assert real_plan.well("VRBN").placed_by == "NBL.c from the leaves' nBuLay"
    assert real_plan.well("VRBP").placed_by == "NW.b1 from VDD"
    assert real_plan.nbulay[1].x0 - real_plan.nbulay[0].x1 == 3200
    assert real_plan.well("VRBP").x0 - real_plan.well("VDD").x1 == 1800


@pytest.mark.parametrize("row, kit_rule, value", [
    ("nbulay_space_other_net", "NBL.c", 3.7),
    ("nwell_space_other_net", "NW.b1", 2.3),
])
def test_estimate_grows_by_a_raised_spacing(tmp_path, real_plan, row, kit_rule, value):
    rules, _ = table_with(tmp_path, {row: value})
    assert rules.rows[row].kit_rule == kit_rule
    plan = estimate(read(HAND), rules)
    assert plan.width - real_plan.width == 500
    assert plan.height == real_plan.height


def test_widest_gap_rule_wins_in_both_orders(tmp_path, real_plan):
    rules, _ = table_with(tmp_path, {"nwell_space_other_net": 4.0})
    plan = estimate(read(HAND), rules)
    assert plan.well("VRBN").placed_by == "NW.b1 from the leaves' nBuLay"
    assert plan.width - real_plan.width == 800 + 2200
    rules, _ = table_with(tmp_path, {"nbulay_space_nwell_other_net": 6.0})
    plan = estimate(read(HAND), rules)
    assert plan.well("VRBN").placed_by == "NBL.d from the leaves' nBuLay"
    assert plan.well("VRBP").placed_by == "NBL.d from VDD"
    assert plan.well("VRBP").x0 == plan.nbulay[1].x1 + 6000


@pytest.mark.parametrize("candidates", [
    [(3200, "nbulay_space_other_net"), (1800, "nwell_space_other_net")],
    [(1800, "nwell_space_other_net"), (3200, "nbulay_space_other_net")],
])
def test_greatest_in_both_orders(real_rules, candidates):
    assert greatest(real_rules, candidates) == (3200, "NBL.c")


def test_greatest_takes_the_first_of_a_tie(real_rules):
    assert greatest(real_rules, [(620, "nwell_space_ptap_hv"), (620, "nwell_space_nactiv_hv")]) == (620, "NW.f1")


@pytest.mark.parametrize("widths", [(1000, 3000), (3000, 1000)])
def test_strip_height_is_the_widest_finger_in_both_orders(real_rules, widths):
    devices = [device("sg13_hv_pmos", width, 400, body=net, name=f"X{net}{width}")
               for width in widths for net in ("VBP", "VDD", "VRBP")]
    devices += [device("sg13_hv_nmos", width, 450, body=net, name=f"X{net}{width}")
                for width in widths for net in ("VBN", "VRBN", "VSS")]
    plan = estimate(devices, real_rules)
    assert {well.strip_height for well in plan.wells} == {3000}


def test_thin_oxide_wells_take_the_thin_enclosures(real_rules):
    devices = [device("sg13_lv_pmos", 1000, 130, body=net, name=f"X{net}") for net in ("VBP", "VDD", "VRBP")]
    devices += [device("sg13_lv_nmos", 1000, 130, body=net, name=f"X{net}") for net in ("VBN", "VRBN", "VSS")]
    plan = estimate(devices, real_rules)
    assert (plan.well("VDD").enclosure, plan.well("VDD").enclosure_rule) == (310, "NW.c")
    assert (plan.well("VRBN").enclosure, plan.well("VRBN").enclosure_rule) == (390, "nmosi.c")
    assert (plan.well("VSS").enclosure, plan.well("VSS").enclosure_rule) == (310, "NW.d")


def test_thin_device_clears_the_thick_oxide(real_rules, real_plan):
    # tap 0.30, Act.b, XHIGH_PULLDOWN_RAIL 1.13, TGO.a and TGO.b, XHIGH_PULLDOWN_BIAS 0.95 (a narrow finger)
    assert real_plan.well("VSS").strip_length == 300 + 210 + 1130 + 270 + 270 + 950


def test_copies_sit_at_the_contacted_pitch(real_plan):
    # tap 0.30, Act.b, XINV_P 1.08, Act.b, XRAIL_P four copies: 2 x 0.34 + 4 x 0.40 + 3 x 0.38
    assert real_plan.well("VBP").strip_length == 300 + 210 + 1080 + 210 + 680 + 1600 + 1140


def test_well_without_device_fails(real_rules):
    devices = [found for found in read(HAND) if found.body != "VSS"]
    with pytest.raises(PlanError, match="no device has its body on VSS"):
        estimate(devices, real_rules)


def test_estimate_refuses_a_device_it_cannot_draw(real_rules):
    with pytest.raises(PlanError, match="cannot be drawn: X1"):
        estimate(read(HAND) + [device("sg13_hv_nmos", 1000, 445)], real_rules)


def test_table_without_a_thick_oxide_row(tmp_path):
    rules, _ = table_with(tmp_path, drop=("gate_length_hv_pmos",))
    with pytest.raises(PlanError, match="lacks rows that the switch plan needs: gate_length_hv_pmos"):
        estimate(read(HAND), rules)


# COMMAND

def test_command_on_the_fixed_copy(capsys):
    assert switchplan.main([str(HAND)]) == 0
    printed = capsys.readouterr().out
    assert "XRAIL_P              sg13_hv_pmos  4       0.4     4  VBP   yes" in printed
    assert "outline 43.97 x 5.94 um" in printed


def test_command_on_the_committed_schematic(capsys):
    assert switchplan.main([]) == 0
    assert "outline " in capsys.readouterr().out


def test_command_fails_on_a_device_it_cannot_draw(tmp_path, capsys):
    path = changed(tmp_path, HAND, "XBIAS_N VBN bias_n_gate VRBN VRBN sg13_hv_nmos w=1u l=0.45u",
                   "XBIAS_N VBN bias_n_gate VRBN VRBN sg13_hv_nmos w=1u l=0.445u")
    assert switchplan.main([str(path)]) == 1
    printed = capsys.readouterr().out
    assert "no: l 0.445 um is under Gat.a3 0.45 um" in printed
    assert "SWITCHPLAN FAIL cannot draw XBIAS_N" in printed
    assert "outline" not in printed


def test_command_fails_on_an_unknown_model(tmp_path, capsys):
    path = changed(tmp_path, HAND, "XINV_N wake SLEEP VSS VBN sg13_lv_nmos",
                   "XINV_N wake SLEEP VSS VBN nokit_nmos")
    assert switchplan.main([str(path)]) == 1
    assert "no: unknown model nokit_nmos" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    [str(CASES / "switchplan_garbled.spice")],
    [str(CASES / "absent.spice")],
])
def test_command_cannot_read(capsys, arguments):
    assert switchplan.main(arguments) == 2
    assert capsys.readouterr().out.startswith("SWITCHPLAN ERROR")


def test_command_with_a_table_that_lacks_a_row(tmp_path, capsys):
    _, path = table_with(tmp_path, drop=("tgo_enclose_activ",))
    assert switchplan.main(["--rules", str(path)]) == 2
    assert "lacks rows that the switch plan needs: tgo_enclose_activ" in capsys.readouterr().out
