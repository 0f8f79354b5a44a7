from pathlib import Path

import pytest

from embias.models import kitreference, libertytables
from embias.models.kitreference import (ARCS, LIMIT, VARIABLES, HandArc, KitReferenceError, Row, Stage, StageFigure,
                                        compare, hand_delays, kit_liberty, read_characterised)

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def hand():
    return {corner: hand_delays(libertytables.read(kit_liberty(corner))) for corner in ("tt", "ss")}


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
            assert not Row(corner, pin, "rise", rise, fall).passed
            assert not Row(corner, pin, "fall", fall, rise).passed


# LIMIT

@pytest.mark.parametrize("simulated, passed", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_limit(simulated, passed):
    assert LIMIT == 0.25
    assert Row("tt", "A", "rise", 1.0, simulated).passed is passed


@pytest.mark.parametrize("off", [("A", "rise"), ("B", "fall")])
def test_one_arc_off_fails_alone(off):
    hand = {arc: hand_arc(*arc, 0.2) for arc in ARCS}
    simulated = {arc: flat(0.4 if arc == off else 0.2) for arc in ARCS}
    rows = compare("tt", hand, simulated)
    assert [(row.pin, row.edge) for row in rows if not row.passed] == [off]


# CHARACTERISED FIGURES

def test_rows_are_per_slew():
    delays = read_characterised(CASES / "kitref_tt.json").delays
    assert delays[("A", "rise")].at(0.5, 0.001) == pytest.approx(0.311845)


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
    assert ["tt", "A", "fall", "242.7", "242.7", "1.000"] in [line.split() for line in out.splitlines()]


def test_two_times_slower_fails(capsys):
    status, out = run(capsys, "kitref_tt_slow.json")
    assert status == 1
    assert "KITREF FAIL" in out and "tt A rise, tt A fall, tt B rise, tt B fall" in out


def test_swapped_rise_and_fall_fail(capsys):
    status, out = run(capsys, "kitref_tt_swapped.json")
    assert status == 1
    assert "tt A rise, tt A fall, tt B rise, tt B fall" in out


@pytest.mark.parametrize("case, message", [
    ("kitref_absent.json", "characterised figures not found"),
    ("kitref_garbled.json", "is not valid JSON"),
    ("kitref_tt_no_b_fall.json", "has no B fall arc"),
    ("kitref_tt_at_ss_supply.json", "corner tt is at nom_voltage 1.08, the kit's Liberty at 1.2"),
])
def test_unusable_figures_fail(capsys, case, message):
    status, out = run(capsys, case)
    assert status == 2
    assert out.startswith("KITREF ERROR") and message in out
