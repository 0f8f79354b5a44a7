from dataclasses import replace
from pathlib import Path

import pytest

from embias.models import characterise, kitreference, libertytables
from embias.models.characterise import COMPARISON_LOAD_PF as LOAD_PF
from embias.models.kitreference import (LIMIT, REFERENCES, VARIABLES, HandArc, KitReferenceError, Row, Stage,
                                        StageFigure, compare, hand_delays, kit_liberty, read_characterised)

CASES = Path(__file__).resolve().parent / "cases"
C2, RESET, PLUS, INV, NAND2 = (REFERENCES[name] for name in ("embias_kitref_c2", "embias_kitref_c2reset",
                                                               "embias_kitref_c2plus", "embias_kitref_inv",
                                                               "embias_kitref_nand2"))
ARCS = C2.arcs


@pytest.fixture(scope="module")
def libraries():
    return {corner: libertytables.read(kit_liberty(corner)) for corner in ("tt", "ss")}


@pytest.fixture(scope="module")
def hand(libraries):
    return {corner: hand_delays(library, C2) for corner, library in libraries.items()}


def run(capsys, *names):
    status = kitreference.main([str(CASES / name) for name in names])
    return status, capsys.readouterr().out


def flat(value):
    return libertytables.make_table("case", VARIABLES, ((0.0186, 2.5074), (0.001, 0.3)), ((value, value), (value, value)))


def hand_arc(pin, edge, delay):
    return HandArc(pin, edge, (StageFigure(Stage("case", "A", "Y", edge), 0.05, 0.015, delay, 0.05),))


# HAND CALCULATION

def test_rise_path_at_tt(hand):
    # One stage, a21o A1 to X with B1 low, on 15 fF + 3.30 fF (o21ai B1 rising) = 18.30 fF.
    # Between 1 and 23.4 fF (weight 0.772) and 18.6 and 96.6 ps (weight 0.403):
    # 80.8 + 0.772 * 70.7 = 135.4 ps and 116.6 + 0.772 * 70.8 = 171.3 ps, so 135.4 + 0.403 * 35.9 = 149.8 ps.
    (stage,) = hand["tt"][("A", "rise")].stages
    assert stage.load * 1000 == pytest.approx(18.30, abs=0.01)
    assert hand["tt"][("A", "rise")].delay * 1000 == pytest.approx(149.8, abs=0.1)
    assert hand["tt"][("B", "rise")].delay * 1000 == pytest.approx(152.7, abs=0.1)


def test_fall_path_at_tt(hand):
    # o21ai A1 to nh rising on inv_1 A (2.92 fF) from 50 ps: 91.9 ps, 68.1 ps out.
    # inv_1 to h falling on a21o B1 (2.57 fF) from 68.1 ps: 37.3 ps, 24.2 ps out.
    # a21o B1 to Q falling with A1 and A2 low, on 15 fF + 3.12 fF, from 24.2 ps: 113.6 ps.
    # In all 242.7 ps, 1.62 times the rise path, as three gates against one complex gate would suggest.
    stages = hand["tt"][("A", "fall")].stages
    assert [(figure.stage.cell, figure.stage.when) for figure in stages] == [
        ("sg13g2_o21ai_1", None), ("sg13g2_inv_1", None), ("sg13g2_a21o_1", "(!A1 * !A2)")]
    assert [round(figure.load * 1000, 2) for figure in stages] == [2.92, 2.57, 18.12]
    assert [round(figure.delay * 1000, 1) for figure in stages] == [91.9, 37.3, 113.6]
    assert [round(figure.transition * 1000, 1) for figure in stages[:2]] == [68.1, 24.2]
    assert stages[1].transition_in == stages[0].transition
    assert hand["tt"][("A", "fall")].delay * 1000 == pytest.approx(242.7, abs=0.1)
    assert hand["tt"][("B", "fall")].delay * 1000 == pytest.approx(235.6, abs=0.1)


def test_ss_is_slower_than_tt_on_every_arc(hand):
    for arc in ARCS:
        assert 1.4 < hand["ss"][arc].delay / hand["tt"][arc].delay < 1.7


def test_swapped_edges_miss_the_limit(hand):
    # The fall paths are 1.54 to 1.65 times the rise paths, so a swap is 35 percent off at the least.
    for corner in ("tt", "ss"):
        for pin in ("A", "B"):
            rise, fall = hand[corner][(pin, "rise")].delay, hand[corner][(pin, "fall")].delay
            assert not Row(C2.cell, corner, pin, "rise", rise, fall).passed
            assert not Row(C2.cell, corner, pin, "fall", fall, rise).passed


# LIMIT

@pytest.mark.parametrize("simulated, passed", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_limit(simulated, passed):
    assert LIMIT == 0.25
    assert Row(C2.cell, "tt", "A", "rise", 1.0, simulated).passed is passed


@pytest.mark.parametrize("off", [("A", "rise"), ("B", "fall")])
def test_one_arc_off_fails_alone(off):
    hand = {arc: hand_arc(*arc, 0.2) for arc in ARCS}
    simulated = {arc: flat(0.4 if arc == off else 0.2) for arc in ARCS}
    rows = compare(C2, "tt", hand, simulated)
    assert [(row.pin, row.edge) for row in rows if not row.passed] == [off]


# CHARACTERISED FIGURES

def test_rows_are_per_slew():
    delays = read_characterised(CASES / "kitref_tt.json").delays
    assert delays[("A", "rise")].at(0.5, 0.001) == pytest.approx(0.311845)


@pytest.mark.parametrize("key", ["vdd", "temp"])
@pytest.mark.parametrize("share, passed", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_corner_conditions_just_inside_and_just_past(libraries, key, share, passed):
    # The kit's typical Liberty is at 1.2 V and 25 C, and the corner may sit a millionth of either away from it.
    characterised = read_characterised(CASES / "kitref_tt.json")
    assert (characterised.vdd, characterised.temp) == (1.2, 25.0)
    moved = replace(characterised, **{key: getattr(characterised, key) * (1 + share)})
    if passed:
        kitreference.check_conditions(moved, libraries["tt"])
    else:
        named = {"vdd": "nom_voltage", "temp": "nom_temperature"}[key]
        with pytest.raises(KitReferenceError, match=f"corner tt is at {named} "):
            kitreference.check_conditions(moved, libraries["tt"])


def test_rows_read_numbers():
    assert kitreference.rows([[1, 2.5], [3, 4]], "case") == [[1.0, 2.5], [3.0, 4.0]]


@pytest.mark.parametrize("value", [[], [1.0, 2.0], [[1.0], 2.0], "rows", {"a": [1.0]}, None])
def test_a_value_that_is_no_list_of_rows_fails(value):
    with pytest.raises(KitReferenceError, match="not a list of rows"):
        kitreference.rows(value, "case")


def test_unknown_corner():
    with pytest.raises(KitReferenceError, match="no kit Liberty for corner 'ff'"):
        kit_liberty("ff")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitReferenceError, match="PDK_ROOT is not set"):
        kit_liberty("tt")


# COMMAND

def test_hand_figures_pass(capsys):
    status, out = run(capsys, "kitref_tt.json", "kitref_ss.json")
    assert status == 0, out
    assert "KITREF PASS" in out
    assert ["embias_kitref_c2", "tt", "A", "fall", "242.7", "242.7", "1.000"] in [line.split() for line in out.splitlines()]


def test_two_times_slower_fails(capsys):
    status, out = run(capsys, "kitref_tt_slow.json")
    assert status == 1
    assert "KITREF FAIL" in out
    assert "embias_kitref_c2 tt A rise, embias_kitref_c2 tt A fall, embias_kitref_c2 tt B rise, embias_kitref_c2 tt B fall" in out


def test_swapped_rise_and_fall_fail(capsys):
    status, out = run(capsys, "kitref_tt_swapped.json")
    assert status == 1
    assert "embias_kitref_c2 tt A rise, embias_kitref_c2 tt A fall, embias_kitref_c2 tt B rise, embias_kitref_c2 tt B fall" in out


@pytest.mark.parametrize("case, message", [
    ("kitref_absent.json", "characterised figures not found"),
    ("kitref_garbled.json", "is not valid JSON"),
    ("kitref_tt_no_b_fall.json", "has no B fall arc"),
    ("kitref_tt_at_ss_supply.json", "corner tt is at nom_voltage 1.08, the kit's Liberty at 1.2"),
    ("kitref_nand2_tt_no_b_rise.json", "has no B rise arc"),
    ("kitref_inv_tt_b_rise.json", "has B rise arcs, which embias_kitref_inv has no path for"),
])
def test_unusable_figures_fail(capsys, case, message):
    status, out = run(capsys, case)
    assert status == 2
    assert out.startswith("KITREF ERROR") and message in out


# RESETTABLE AND PLUS REFERENCES

def test_paths_are_the_arcs_of_each_function():
    for reference in REFERENCES.values():
        model = characterise.KIT_REFERENCES[reference.cell]
        assert set(reference.arcs) == {(pin, edge) for pin, edge, _ in model.arcs()}


def test_reset_paths_at_tt(libraries):
    # RN moves Q through the and2 B arc alone, on 15 fF + the o21ai B1 pin (3.30 fF rising, 3.12 fF falling).
    # A rises through the a21o A1 arc onto the and2 A pin (2.54 fF), then the and2 A arc: 100.1 + 123.1 ps.
    found = hand_delays(libraries["tt"], RESET)
    (rise,), (fall,) = found[("RN", "rise")].stages, found[("RN", "fall")].stages
    assert (rise.stage.cell, rise.stage.input, fall.stage.input) == ("sg13g2_and2_1", "B", "B")
    assert [round(rise.load * 1000, 2), round(fall.load * 1000, 2)] == [18.30, 18.12]
    assert [round(rise.delay * 1000, 1), round(fall.delay * 1000, 1)] == [136.7, 119.4]
    assert [round(figure.delay * 1000, 1) for figure in found[("A", "rise")].stages] == [100.1, 123.1]
    assert [figure.stage.cell for figure in found[("B", "fall")].stages] == [
        "sg13g2_o21ai_1", "sg13g2_inv_1", "sg13g2_a21o_1", "sg13g2_and2_1"]
    assert found[("A", "fall")].delay * 1000 == pytest.approx(302.1, abs=0.1)


def test_plus_paths_at_tt(libraries):
    # B rises through the o21ai A1 arc onto the inverter (2.82 fF falling) in 65.1 ps with 40.2 ps out, and the
    # inverter drives 15 fF + the o21ai A2 pin (3.53 fF rising) in 81.3 ps, 146.4 ps in all.
    found = hand_delays(libraries["tt"], PLUS)
    assert set(found) == {("A", "rise"), ("A", "fall"), ("B", "rise")}
    stages = found[("B", "rise")].stages
    assert [round(figure.load * 1000, 2) for figure in stages] == [2.82, 18.53]
    assert [round(figure.delay * 1000, 1) for figure in stages] == [65.1, 81.3]
    assert stages[1].transition_in == stages[0].transition
    assert found[("A", "rise")].delay * 1000 == pytest.approx(126.1, abs=0.1)
    assert found[("A", "fall")].delay * 1000 == pytest.approx(109.9, abs=0.1)


def test_every_reference_is_slower_at_ss(libraries):
    for reference in REFERENCES.values():
        typical, slow = (hand_delays(libraries[corner], reference) for corner in ("tt", "ss"))
        for arc in reference.arcs:
            assert 1.4 < slow[arc].delay / typical[arc].delay < 1.7


def close(hand, pin):
    """Whether a pin's hand edges are so near that an exchange of them is let through."""
    rise, fall = hand[(pin, "rise")].delay, hand[(pin, "fall")].delay
    return max(rise, fall) / min(rise, fall) - 1 <= kitreference.ORDER_SHARE


def test_only_the_inverter_at_ss_has_edges_too_close_to_order(libraries):
    found = []
    for name, reference in REFERENCES.items():
        for corner in ("tt", "ss"):
            hand = hand_delays(libraries[corner], reference)
            found += [(name, corner, pin) for pin in sorted({pin for pin, _ in reference.arcs})
                      if (pin, "rise") in hand and (pin, "fall") in hand and close(hand, pin)]
    assert found == [("embias_kitref_inv", "ss", "A")]


@pytest.mark.parametrize("name", sorted(REFERENCES))
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("factor", [0.9, 1.0, 1.1])
def test_every_swapped_pair_fails(libraries, name, corner, factor):
    reference = REFERENCES[name]
    hand = hand_delays(libraries[corner], reference)
    exchanged = {"rise": "fall", "fall": "rise"}
    for pin in sorted({pin for pin, _ in reference.arcs}):
        if (pin, "rise") not in hand or (pin, "fall") not in hand or close(hand, pin):
            continue
        simulated = {}
        for arc in reference.arcs:
            source = (pin, exchanged[arc[1]]) if arc[0] == pin else arc
            simulated[arc] = flat(factor * hand[source].delay)
        failed = {(row.pin, row.edge) for row in compare(reference, corner, hand, simulated) if not row.passed}
        assert failed & {(pin, "rise"), (pin, "fall")}, f"{name} {corner} {pin}"


@pytest.mark.parametrize("share, asked", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("rise_first", [True, False])
def test_order_is_asked_only_past_its_share(share, asked, rise_first):
    # The later hand edge is 1 + share times the earlier one, and the simulated edges come the other way round.
    early, late = 0.2, 0.2 * (1 + share)
    hand = {("RN", "rise"): early, ("RN", "fall"): late} if rise_first else {("RN", "rise"): late, ("RN", "fall"): early}
    simulated = {("RN", "rise"): hand[("RN", "fall")], ("RN", "fall"): hand[("RN", "rise")]}
    assert kitreference.out_of_order(hand, simulated) == ({"RN"} if asked else set())


def test_edges_in_the_hand_order_pass_in_both_orders():
    for rise, fall in ((0.2, 0.1), (0.1, 0.2)):
        hand = {("A", "rise"): rise, ("A", "fall"): fall}
        assert kitreference.out_of_order(hand, {("A", "rise"): rise * 0.95, ("A", "fall"): fall * 1.05}) == set()
        assert kitreference.out_of_order(hand, {("A", "rise"): fall, ("A", "fall"): rise}) == {"A"}


@pytest.mark.parametrize("rise_first", [True, False])
def test_equal_simulated_edges_are_out_of_order(rise_first):
    # The hand edges are 1.5 times apart and the simulation gives both the same delay, so it shows no order at all.
    early, late = 0.2, 0.3
    hand = {("A", "rise"): early, ("A", "fall"): late} if rise_first else {("A", "rise"): late, ("A", "fall"): early}
    assert kitreference.out_of_order(hand, {("A", "rise"): 0.25, ("A", "fall"): 0.25}) == {"A"}


@pytest.mark.parametrize("cases, rows", [
    (("kitref_c2reset_tt.json", "kitref_c2plus_tt.json"),
     (["embias_kitref_c2reset", "tt", "RN", "rise", "136.7", "136.7", "1.000"],
      ["embias_kitref_c2plus", "tt", "B", "rise", "146.4", "146.4", "1.000"])),
    (("kitref_inv_tt.json", "kitref_nand2_tt.json"),
     (["embias_kitref_inv", "tt", "A", "rise", "74.4", "74.4", "1.000"],
      ["embias_kitref_nand2", "tt", "B", "fall", "106.3", "106.3", "1.000"])),
])
def test_reset_plus_and_gate_figures_pass(capsys, cases, rows):
    status, out = run(capsys, *cases)
    assert status == 0, out
    lines = [line.split() for line in out.splitlines()]
    assert all(row in lines for row in rows)


@pytest.mark.parametrize("case, failed", [
    ("kitref_c2reset_tt_swapped.json", "embias_kitref_c2reset tt A rise, embias_kitref_c2reset tt A fall, "
                                       "embias_kitref_c2reset tt B rise, embias_kitref_c2reset tt B fall, "
                                       "embias_kitref_c2reset tt RN rise, embias_kitref_c2reset tt RN fall"),
    ("kitref_c2plus_tt_swapped.json", "embias_kitref_c2plus tt A rise, embias_kitref_c2plus tt A fall"),
    ("kitref_c2plus_tt_past.json", "embias_kitref_c2plus tt B rise"),
])
def test_swapped_or_slow_reset_and_plus_figures_fail(capsys, case, failed):
    status, out = run(capsys, case)
    assert status == 1
    assert out.splitlines()[-1].endswith(f"out of order: {failed}")


@pytest.mark.parametrize("case, message", [
    ("kitref_c2reset_tt_no_rn_fall.json", "has no RN fall arc"),
    ("kitref_c2plus_tt_b_fall.json", "has B fall arcs, which embias_kitref_c2plus has no path for"),
    ("kitref_not_a_reference.json", "holds cell 'embias_c2keeper_1', which is no kit reference"),
    ("kitref_arcs_not_an_object.json", "arcs is not an object of pins holding edges"),
])
def test_unusable_reset_and_plus_figures_fail(capsys, case, message):
    status, out = run(capsys, case)
    assert status == 2
    assert out.startswith("KITREF ERROR") and message in out


def test_make_checks_every_reference_at_both_corners():
    text = (Path(__file__).resolve().parents[1] / "Makefile").read_text()
    recipe = text.split("\nkit-reference:")[1].split("\n\n")[0]
    for name in REFERENCES:
        for corner in characterise.KIT_REFERENCE_CORNERS:
            assert f"build/characterise/{name}/{corner}.json" in recipe


# GATE REFERENCES

def test_gate_paths_are_one_kit_cell_on_the_load_alone(libraries):
    # One stage each, on exactly 15 fF with no feedback pin, from the single timing group of each arc.
    for reference, cell in ((INV, "sg13g2_inv_1"), (NAND2, "sg13g2_nand2_1")):
        assert reference.feedback == ()
        for corner in ("tt", "ss"):
            for arc in hand_delays(libraries[corner], reference).values():
                (stage,) = arc.stages
                assert (stage.stage.cell, stage.stage.when, stage.load) == (cell, None, LOAD_PF)


def test_gate_paths_at_tt(libraries):
    # inv_1 from 50 ps into 15 fF, between 18.6 and 96.6 ps (weight 0.403) and 1 and 23.4 fF (weight 0.625):
    # rising 20.6 + 0.625 * 64.3 = 60.8 ps and 39.8 + 0.625 * 87.5 = 94.5 ps, so 60.8 + 0.403 * 33.7 = 74.4 ps.
    inverter = hand_delays(libraries["tt"], INV)
    assert inverter[("A", "rise")].delay * 1000 == pytest.approx(74.4, abs=0.1)
    assert inverter[("A", "fall")].delay * 1000 == pytest.approx(67.0, abs=0.1)
    nand = hand_delays(libraries["tt"], NAND2)
    assert [round(nand[arc].delay * 1000, 1) for arc in NAND2.arcs] == [76.7, 102.8, 81.1, 106.3]


def test_nand_arc_just_past_the_limit_fails(capsys):
    status, out = run(capsys, "kitref_nand2_tt_past.json")
    assert status == 1
    assert ["embias_kitref_nand2", "tt", "B", "fall", "106.3", "133.9", "1.260", "FAIL"] in [
        line.split() for line in out.splitlines()]
    assert out.splitlines()[-1].endswith("out of order: embias_kitref_nand2 tt B fall")


def inverter_with_exchanged_edges(libraries, corner):
    reference = REFERENCES["embias_kitref_inv"]
    hand = hand_delays(libraries[corner], reference)
    simulated = {("A", "rise"): flat(hand[("A", "fall")].delay), ("A", "fall"): flat(hand[("A", "rise")].delay)}
    return compare(reference, corner, hand, simulated)


@pytest.mark.xfail(strict=True, reason="the inverter's hand edges at ss are 1.09 times apart, under ORDER_SHARE, "
                                       "so an exchange passes; tt catches the same exchange")
def test_swapped_inverter_edges_at_ss_fail(libraries):
    assert not all(row.passed for row in inverter_with_exchanged_edges(libraries, "ss"))


def test_swapped_inverter_edges_at_tt_fail(libraries):
    assert not all(row.passed for row in inverter_with_exchanged_edges(libraries, "tt"))
