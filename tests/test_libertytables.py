import os
from pathlib import Path

import pytest

from embias.models.libertytables import LibertyError, make_table, read

CASES = Path(__file__).resolve().parent / "cases"
KIT_TYPICAL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def small():
    return read(CASES / "tables_small.lib")


@pytest.fixture(scope="module")
def rise_when_b(small):
    return small.cell("case_c2").pin("Q").table("A", "cell_rise", when="B")


# INTERPOLATION

@pytest.mark.parametrize("transition, load, value", [
    (0.01, 0.001, 0.10),
    (0.01, 0.3, 1.00),
    (1.0, 0.001, 0.95),
    (1.0, 0.3, 2.10),
    (0.1, 0.01, 0.60),
])
def test_bounds_and_grid_points(rise_when_b, transition, load, value):
    assert rise_when_b.at(transition, load) == pytest.approx(value, abs=1e-12)


def test_value_between_points(rise_when_b):
    # Halfway along the transition axis and a quarter along the load axis:
    # 0.5 * 0.75 * 0.10 + 0.5 * 0.25 * 0.20 + 0.5 * 0.75 * 0.30 + 0.5 * 0.25 * 0.60 = 0.25.
    # Rows read as loads would give 0.225.
    assert rise_when_b.at(0.055, 0.00325) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("transition, load, message", [
    (0.0099, 0.01, "input transition 0.0099 is outside"),
    (1.0001, 0.01, "input transition 1.0001 is outside"),
    (0.1, 0.00099, "load 0.00099 is outside"),
    (0.1, 0.3001, "load 0.3001 is outside"),
])
def test_point_past_a_bound_fails(rise_when_b, transition, load, message):
    with pytest.raises(LibertyError, match=message):
        rise_when_b.at(transition, load)


def test_indices_from_the_template(small):
    table = small.cell("case_c2").pin("Q").table("B", "cell_fall")
    assert table.indices == ((0.01, 0.1, 1.0), (0.001, 0.01, 0.1, 0.3))
    assert table.at(1.0, 0.3) == pytest.approx(2.11)


def test_index_not_increasing_fails():
    variables = ("input_net_transition", "total_output_net_capacitance")
    with pytest.raises(LibertyError, match="index_2 is not increasing"):
        make_table("case", variables, ((0.1, 0.2), (0.01, 0.01)), ((1, 2), (3, 4)))


# WHEN CONDITIONS

def test_choice_by_when(small):
    pin = small.cell("case_c2").pin("Q")
    assert pin.table("A", "cell_rise", when="B").at(0.01, 0.001) == pytest.approx(0.10)
    assert pin.table("A", "cell_rise", when="!B").at(0.01, 0.001) == pytest.approx(0.40)
    assert pin.timing("A", when=" !B ").when == "!B"


def test_single_group_with_that_table_needs_no_when(small):
    pin = small.cell("case_c2").pin("Q")
    assert pin.table("A", "rise_transition").at(0.01, 0.001) == pytest.approx(0.02)


def test_when_matching_no_group_fails(small):
    with pytest.raises(LibertyError, match='no group related to A has when "A"'):
        small.cell("case_c2").pin("Q").table("A", "cell_rise", when="A")


def test_several_groups_without_a_when_fail(small):
    with pytest.raises(LibertyError, match="2 groups related to A; choose one by its when"):
        small.cell("case_c2").pin("Q").table("A", "cell_rise")


# PINS

def test_capacitance_by_edge(small):
    cell = small.cell("case_c2")
    assert cell.pin("A").capacitance("rise") == 0.0026
    assert cell.pin("A").capacitance("fall") == 0.0024
    assert cell.pin("A").capacitance() == 0.0025
    assert cell.pin("B").capacitance("rise") == 0.0027


def test_output_without_capacitance_fails(small):
    with pytest.raises(LibertyError, match="case_c2/Q gives no capacitance"):
        small.cell("case_c2").pin("Q").capacitance()


def test_directions(small):
    cell = small.cell("case_c2")
    assert [pin.name for pin in cell.outputs()] == ["Q"]
    assert [pin.name for pin in cell.inputs()] == ["A", "B"]


# MISSING AND GARBLED INPUT

def test_missing_file():
    with pytest.raises(LibertyError, match="Liberty file not found"):
        read(CASES / "tables_absent.lib")


def test_missing_cell(small):
    with pytest.raises(LibertyError, match="no cell case_absent"):
        small.cell("case_absent")


def test_missing_pin(small):
    with pytest.raises(LibertyError, match="case_c2 has no pin Z"):
        small.cell("case_c2").pin("Z")


def test_missing_related_pin(small):
    with pytest.raises(LibertyError, match="no group related to C"):
        small.cell("case_c2").pin("Q").table("C", "cell_rise")


def test_missing_table(small):
    with pytest.raises(LibertyError, match="no fall_transition table related to B"):
        small.cell("case_c2").pin("Q").table("B", "fall_transition")


def test_values_row_of_wrong_length():
    with pytest.raises(LibertyError, match="values row 2 has 3 numbers, index_2 has 4"):
        read(CASES / "tables_short_row.lib")


def test_text_in_values():
    with pytest.raises(LibertyError, match="'0.9O' is not a number"):
        read(CASES / "tables_text_value.lib")


def test_unclosed_brace():
    with pytest.raises(LibertyError, match=r"group library \(case_small\) is never closed"):
        read(CASES / "tables_unclosed.lib")


def test_time_unit_other_than_ns():
    with pytest.raises(LibertyError, match="time_unit is 1ps"):
        read(CASES / "tables_ps.lib")


# KIT LIBERTY

def test_kit_inverter_matches_the_cell_note():
    # The cell note gives sg13g2_inv_1 at 50 ps and 15 fF: 74 ps and 67 ps, transitions 73 ps and 57 ps.
    library = read(Path(os.environ["PDK_ROOT"]) / KIT_TYPICAL)
    output = library.cell("sg13g2_inv_1").pin("Y")
    figures = [output.table("A", name).at(0.05, 0.015) * 1000
               for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    assert [round(value) for value in figures] == [74, 67, 73, 57]


def test_kit_condition_groups():
    library = read(Path(os.environ["PDK_ROOT"]) / KIT_TYPICAL)
    output = library.cell("sg13g2_a21o_1").pin("X")
    assert output.timing("B1", when="(!A1 * !A2)").when == "(!A1 * !A2)"
    assert output.timing("B1").when is None
    with pytest.raises(LibertyError, match='no group related to B1 has when "A1 \\* A2"'):
        output.timing("B1", when="A1 * A2")
