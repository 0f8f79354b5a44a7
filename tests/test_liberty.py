import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from embias.models import characterise, liberty, libertytables
from embias.models.characterise import CELLS, Corner
from embias.models.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = CASES / "figures"
TT = Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})
TT_STANDBY = Corner("tt_standby", "tt", 1.2, 25, {"vbn": -0.4, "vbp": 1.6})


@pytest.fixture
def lef_folder(tmp_path):
    for name in ("embias_c2keeper_1", "embias_c2reset_1", "embias_c2plus_1", "embias_inv_1", "embias_nand2_1",
                 "embias_ringend", "embias_fill_1"):
        shutil.copy(CASES / "size_only.lef", tmp_path / f"{name}.lef")
    return tmp_path


def written(tmp_path, text):
    path = tmp_path / "out.lib"
    path.write_text(text)
    return libertytables.read(path)


# WRITER

def test_c_element_reads_back_with_its_tables(tmp_path, lef_folder):
    text = liberty.library(TT, ["embias_c2keeper_1"], FIGURES, lef_folder)
    cell = written(tmp_path, text).cell("embias_c2keeper_1")
    assert cell.pin("Q").table("A", "cell_rise").at(0.0966, 0.0234) == pytest.approx(0.25)
    assert cell.pin("Q").table("B", "cell_fall").at(0.0186, 0.001) == pytest.approx(0.16)
    assert cell.pin("A").capacitance("rise") == pytest.approx(0.0022)
    assert "area : 21.7728;" in text


def widened(value, loads):
    """Every load table of value with one more column, twice its last."""
    if isinstance(value, dict):
        return {key: widened(item, loads) for key, item in value.items()}
    if isinstance(value, list) and value and all(isinstance(row, list) and len(row) == loads for row in value):
        return [row + [row[-1] * 2] for row in value]
    return value


def test_output_max_capacitance_is_the_largest_table_load(tmp_path, lef_folder):
    data = json.loads((FIGURES / "embias_c2keeper_1" / "tt.json").read_text())
    data = widened(data, len(data["loads_pf"]))
    data["loads_pf"] = data["loads_pf"] + [0.3]
    (tmp_path / "figures" / "embias_c2keeper_1").mkdir(parents=True)
    (tmp_path / "figures" / "embias_c2keeper_1" / "tt.json").write_text(json.dumps(data))
    text = liberty.library(TT, ["embias_c2keeper_1"], tmp_path / "figures", lef_folder)
    # Three loads, so that the second is not the last; 0.3 pF is typed here, not read from the index.
    assert re.findall(r"max_capacitance : (\S+);", text) == ["0.3"]
    assert written(tmp_path, text).cell("embias_c2keeper_1").pin("Q").table("A", "cell_rise").at(0.0186, 0.3) > 0


def test_leakage_states_carry_their_condition(lef_folder):
    text = liberty.library(TT, ["embias_c2keeper_1"], FIGURES, lef_folder)
    assert 'when : "A&!B&Q";' in text and "value : 224.0000;" in text
    assert 'when : "!A&!B&!Q";' in text
    assert "cell_leakage_power : 194.3333;" in text


def test_voltage_map_follows_the_corner_bias(tmp_path, lef_folder):
    figures = tmp_path / "figures" / "embias_c2keeper_1"
    figures.mkdir(parents=True)
    data = json.loads((FIGURES / "embias_c2keeper_1" / "tt.json").read_text())
    data.update(corner="tt_standby", bias={"VBN": -0.4, "VBP": 1.6})
    (figures / "tt_standby.json").write_text(json.dumps(data))
    text = liberty.library(TT_STANDBY, ["embias_c2keeper_1"], tmp_path / "figures", lef_folder)
    assert "voltage_map (VBN, -0.4);" in text and "voltage_map (VBP, 1.6);" in text


def test_figures_from_other_supplies_fail(tmp_path, lef_folder):
    figures = tmp_path / "figures" / "embias_c2keeper_1"
    figures.mkdir(parents=True)
    data = json.loads((FIGURES / "embias_c2keeper_1" / "tt.json").read_text())
    data["corner"] = "tt_standby"
    (figures / "tt_standby.json").write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="other supplies"):
        liberty.library(TT_STANDBY, ["embias_c2keeper_1"], tmp_path / "figures", lef_folder)


def test_figures_of_another_corner_fail(lef_folder):
    other = Corner("ss", "ss", 1.08, 125, {"vbn": 0.0, "vbp": 1.08})
    with pytest.raises(LibertyError, match="no characterisation"):
        liberty.library(other, ["embias_c2keeper_1"], FIGURES, lef_folder)


def test_garbled_figures_fail(tmp_path, lef_folder):
    figures = tmp_path / "figures" / "embias_c2keeper_1"
    figures.mkdir(parents=True)
    (figures / "tt.json").write_text('{"cell": "embias_c2keeper_1", ')
    with pytest.raises(LibertyError, match="tt.json"):
        liberty.library(TT, ["embias_c2keeper_1"], tmp_path / "figures", lef_folder)


def test_ring_end_has_area_and_supplies_only(tmp_path, lef_folder):
    text = liberty.library(TT, ["embias_ringend"], FIGURES, lef_folder)
    cell = written(tmp_path, text).cell("embias_ringend")
    assert cell.outputs() == [] and cell.inputs() == []
    assert "pg_pin (VBN)" in text and "pg_type : pwell;" in text


def test_fill_has_area_and_supplies_only(tmp_path, lef_folder):
    text = liberty.library(TT, ["embias_fill_1"], FIGURES, lef_folder)
    cell = written(tmp_path, text).cell("embias_fill_1")
    assert cell.outputs() == [] and cell.inputs() == []
    assert "pg_pin (VBP)" in text and "pg_type : nwell;" in text


def test_lef_without_size_fails(tmp_path):
    shutil.copy(CASES / "no_size.lef", tmp_path / "embias_ringend.lef")
    with pytest.raises(LibertyError, match="no SIZE line"):
        liberty.library(TT, ["embias_ringend"], FIGURES, tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibertyError, match="no LEF"):
        liberty.library(TT, ["embias_ringend"], FIGURES, tmp_path)


# RESETTABLE AND PLUS CELLS

def changed_figures(tmp_path, cell, change):
    data = json.loads((FIGURES / cell / "tt.json").read_text())
    change(data)
    folder = tmp_path / "figures" / cell
    folder.mkdir(parents=True)
    (folder / "tt.json").write_text(json.dumps(data))
    return tmp_path / "figures"


def test_default_cells_include_the_resettable_and_plus_cells():
    assert {"embias_ringend", "embias_c2reset_1", "embias_c2plus_1", "embias_c2keeper_1"} <= set(liberty.DEFAULT_CELLS)


def test_reset_cell_has_three_inputs_and_reset_wins(tmp_path, lef_folder):
    text = liberty.library(TT, ["embias_c2reset_1"], FIGURES, lef_folder)
    cell = written(tmp_path, text).cell("embias_c2reset_1")
    assert sorted(pin.name for pin in cell.inputs()) == ["A", "B", "RN"]
    assert 'statetable ("A B RN", "IQ") {' in text
    assert 'table : "- - L : - : L, L L H : - : L, H H H : - : H, L H H : - : N, H L H : - : N";' in text
    output = cell.pin("Q")
    assert set(output.timing("RN").tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert output.timing("RN").timing_sense == "positive_unate"
    data = json.loads((FIGURES / "embias_c2reset_1" / "tt.json").read_text())
    assert output.table("RN", "cell_fall").at(0.0186, 0.001) == pytest.approx(data["arcs"]["RN"]["fall"]["delay_ns"][0][0])
    assert text.count("leakage_power ()") == 10
    assert 'when : "A&B&!RN&!Q";' in text and 'when : "!A&B&RN&Q";' in text


def test_plus_input_b_has_rise_tables_only(tmp_path, lef_folder):
    text = liberty.library(TT, ["embias_c2plus_1"], FIGURES, lef_folder)
    cell = written(tmp_path, text).cell("embias_c2plus_1")
    assert 'statetable ("A B", "IQ") {' in text and 'table : "L - : - : L, H H : - : H, H L : - : N";' in text
    output = cell.pin("Q")
    assert set(output.timing("B").tables) == {"cell_rise", "rise_transition"}
    assert set(output.timing("A").tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert [(arc.related_pins, arc.when, arc.timing_sense) for arc in output.timings] == [
        (("A",), "B", "positive_unate"), (("A",), "!B", "positive_unate"), (("A",), None, "positive_unate"),
        (("B",), None, "positive_unate")]
    (energy,) = [arc for arc in output.powers if arc.related_pins == ("B",)]
    assert set(energy.tables) == {"rise_power"}
    assert set(cell.pin("B").powers[0].tables) == {"rise_power", "fall_power"}
    assert text.count("leakage_power ()") == 5


@pytest.mark.parametrize("name", sorted(name for name, cell in CELLS.items() if liberty.holds_state(cell)))
def test_every_state_table_agrees_with_its_function(name):
    assert liberty.state_table(CELLS[name]) in liberty.STATE_TABLES.values()


@pytest.mark.parametrize("table, message", [
    ("L - : - : L, H H : - : H", r"gives nothing for inputs \[1, 0\] and state 0"),
    ("L - : - : L, H H : - : H, H L : - : H", r"gives \[1\] for inputs \[1, 0\] and state 0, the function 0"),
    ("L - : - : L, H H : - : H, H L : - : N, - L : - : L", r"gives \[0, 1\] for inputs \[1, 0\] and state 1"),
    ("L - : L, H H : - : H, H L : - : N", "cannot read statetable row 'L - : L'"),
    ("L - - : - : L, H H : - : H, H L : - : N", "cannot read statetable row 'L - - : - : L'"),
    ("L X : - : L, H H : - : H, H L : - : N", "cannot read statetable row 'L X : - : L'"),
])
def test_state_table_that_misses_or_contradicts_the_function_fails(monkeypatch, table, message):
    monkeypatch.setitem(liberty.STATE_TABLES, characterise.c_element_plus, table)
    with pytest.raises(LibertyError, match=message):
        liberty.state_table(CELLS["embias_c2plus_1"])


def test_function_without_a_state_table_fails():
    cell = replace(CELLS["embias_c2plus_1"], next_state=lambda inputs, state: inputs[0])
    with pytest.raises(LibertyError, match="no statetable"):
        liberty.state_table(cell)


@pytest.mark.parametrize("next_state, inputs, sense", [
    (lambda inputs, state: 1 - inputs[0], ("A",), "negative_unate"),
    (lambda inputs, state: inputs[0] ^ inputs[1], ("A", "B"), "non_unate"),
    (lambda inputs, state: inputs[0], ("A",), "positive_unate"),
])
def test_timing_sense_follows_the_arcs(next_state, inputs, sense):
    cell = replace(CELLS["embias_c2plus_1"], inputs=inputs, next_state=next_state)
    assert liberty.timing_sense(cell, "A") == sense


def test_pin_without_an_arc_has_no_sense():
    cell = replace(CELLS["embias_c2plus_1"], next_state=lambda inputs, state: inputs[0])
    with pytest.raises(LibertyError, match="B has no arc"):
        liberty.timing_sense(cell, "B")


def drop(*keys):
    def change(data):
        value = data
        for key in keys[:-1]:
            value = value[key]
        del value[keys[-1]]
    return change


@pytest.mark.parametrize("cell, change, message", [
    ("embias_c2plus_1", drop("arcs", "B", "rise"), r"missing: B rise; not in the function: none"),
    ("embias_c2reset_1", drop("arcs", "RN"), r"missing: RN fall, RN rise; not in the function: none"),
    ("embias_c2plus_1", lambda data: data["arcs"]["B"].update(fall=data["arcs"]["A"]["fall"]),
     r"missing: none; not in the function: B fall"),
    ("embias_c2plus_1", drop("energy_pj", "A", "fall"), r"has no energy_pj.A.fall"),
    ("embias_c2plus_1", drop("arcs", "B", "rise", "transition_ns"), r"has no arcs.B.rise.transition_ns"),
    ("embias_c2reset_1", drop("capacitance_pf", "RN"), r"has no capacitance_pf.RN.rise"),
    ("embias_c2reset_1", drop("passive_energy_pj", "RN", "fall"), r"has no passive_energy_pj.RN.fall"),
    ("embias_c2reset_1", lambda data: data["leakage_pw"].pop(), r"are not the legal states of embias_c2reset_1"),
    ("embias_c2plus_1", lambda data: data["arcs"]["B"]["rise"]["delay_ns"].pop(),
     r"arcs.B.rise.delay_ns holds a table of shape \(1, 2\), the grid is \(2, 2\)"),
])
def test_missing_arc_or_figure_fails(tmp_path, lef_folder, cell, change, message):
    figures = changed_figures(tmp_path, cell, change)
    with pytest.raises(LibertyError, match=message):
        liberty.library(TT, [cell], figures, lef_folder)


def test_cell_without_a_model_fails(lef_folder):
    shutil.copy(CASES / "size_only.lef", lef_folder / "embias_nokit_1.lef")
    with pytest.raises(LibertyError, match="embias_nokit_1 has no cell model"):
        liberty.library(TT, ["embias_nokit_1"], FIGURES, lef_folder)


# COMBINATIONAL CELLS

GATES = ["embias_inv_1", "embias_nand2_1"]


def cell_groups(text):
    (library,) = libertytables.parse(text)
    return {group.args[0]: group for group in library.children("cell")}


def test_gates_are_the_only_cells_without_a_held_state():
    assert sorted(name for name, cell in CELLS.items() if not liberty.holds_state(cell)) == GATES


def test_gates_read_back_with_a_function_and_no_statetable(tmp_path, lef_folder):
    text = liberty.library(TT, GATES, FIGURES, lef_folder)
    library = written(tmp_path, text)
    groups = cell_groups(text)
    expected = (("embias_inv_1", "!A", ["A"], 2), ("embias_nand2_1", "!(A&B)", ["A", "B"], 4))
    for name, function, inputs, states in expected:
        cell = library.cell(name)
        assert [pin.name for pin in cell.outputs()] == ["Y"] and "IQ" not in cell.pins
        assert sorted(pin.name for pin in cell.inputs()) == inputs
        output = cell.pin("Y")
        assert output.attributes["function"] == function
        assert [(arc.related_pins, arc.timing_sense, arc.timing_type) for arc in output.timings] == [
            ((pin,), "negative_unate", "combinational") for pin in inputs]
        assert not groups[name].children("statetable")
        conditions = [group.attributes["when"] for group in groups[name].children("leakage_power")]
        assert len(conditions) == states and not any("Y" in when for when in conditions)
    assert "statetable" not in text and "internal_node" not in text


def test_gate_tables_and_leakage_come_from_the_figures(tmp_path, lef_folder):
    text = liberty.library(TT, GATES, FIGURES, lef_folder)
    output = written(tmp_path, text).cell("embias_nand2_1").pin("Y")
    data = json.loads((FIGURES / "embias_nand2_1" / "tt.json").read_text())
    assert output.table("B", "cell_fall").at(0.0966, 0.0234) == pytest.approx(
        data["arcs"]["B"]["fall"]["delay_ns"][1][1])
    assert output.table("A", "rise_transition").at(0.0186, 0.001) == pytest.approx(
        data["arcs"]["A"]["rise"]["transition_ns"][0][0])
    leakage = {group.attributes["when"]: group.attributes["value"]
               for group in cell_groups(text)["embias_nand2_1"].children("leakage_power")}
    assert leakage == {"!A&!B": "49.3000", "!A&B": "68.2000", "A&!B": "43.1000", "A&B": "165.4000"}


def test_inverter_input_has_no_passive_power_and_nand_inputs_have_both_edges(tmp_path, lef_folder):
    library = written(tmp_path, liberty.library(TT, GATES, FIGURES, lef_folder))
    assert library.cell("embias_inv_1").pin("A").powers == []
    for pin in ("A", "B"):
        (passive,) = library.cell("embias_nand2_1").pin(pin).powers
        assert set(passive.tables) == {"rise_power", "fall_power"}


@pytest.mark.parametrize("cell, change, message", [
    ("embias_nand2_1", drop("passive_energy_pj", "B", "fall"), r"has no passive_energy_pj.B.fall"),
    ("embias_nand2_1", drop("arcs", "A", "fall"), r"missing: A fall; not in the function: none"),
    ("embias_inv_1", lambda data: data["leakage_pw"][0].update(state=0),
     r"are not the legal states of embias_inv_1"),
    ("embias_inv_1", lambda data: data["arcs"]["A"]["rise"]["delay_ns"].append([0.1, 0.2]),
     r"arcs.A.rise.delay_ns holds a table of shape \(3, 2\), the grid is \(2, 2\)"),
])
def test_missing_or_garbled_gate_figures_fail(tmp_path, lef_folder, cell, change, message):
    figures = changed_figures(tmp_path, cell, change)
    with pytest.raises(LibertyError, match=message):
        liberty.library(TT, [cell], figures, lef_folder)


@pytest.mark.parametrize("name", GATES)
def test_every_function_agrees_with_its_model(name):
    assert liberty.output_function(CELLS[name]) == liberty.FUNCTIONS[CELLS[name].next_state]


@pytest.mark.parametrize("text, inputs, expected", [
    ("!(A)", ("A",), [1, 0]),
    ("!(A*B)", ("A", "B"), [1, 1, 1, 0]),
    ("A + B", ("A", "B"), [0, 1, 1, 1]),
    ("!A | !B & 0", ("A", "B"), [1, 1, 0, 0]),
])
def test_kit_notation_evaluates(text, inputs, expected):
    found = [liberty.evaluate(text, dict(zip(inputs, vector)), "case") for vector in characterise.vectors(len(inputs))]
    assert found == expected


@pytest.mark.parametrize("text, message", [
    ("!(A|B)", r"gives 0 for inputs \[0, 1\] and state 0, the function 1"),
    ("!A", r"gives 0 for inputs \[1, 0\] and state 0, the function 1"),
    ("!(A&C)", "names C, which is no input"),
    ("!(A&Y)", "names Y, which is no input"),
    ("!(A&B", "ends too early"),
    ("!(A&B))", r"cannot read function '!\(A&B\)\)' past"),
    ("!(A#B)", "cannot read function"),
    ("", "ends too early"),
])
def test_function_that_contradicts_the_model_or_cannot_be_read_fails(monkeypatch, text, message):
    monkeypatch.setitem(liberty.FUNCTIONS, characterise.nand, text)
    with pytest.raises(LibertyError, match=message):
        liberty.output_function(CELLS["embias_nand2_1"])


@pytest.mark.parametrize("name, inputs", [("embias_c2plus_1", r"\[1, 0\]"), ("embias_c2keeper_1", r"\[0, 1\]")])
def test_held_state_needs_a_statetable_even_with_a_function(monkeypatch, name, inputs):
    monkeypatch.setitem(liberty.FUNCTIONS, CELLS[name].next_state, "A&B")
    with pytest.raises(LibertyError, match=f"Q depends on the held state at inputs {inputs}"):
        liberty.output_function(CELLS[name])


def test_gate_without_a_function_string_fails():
    cell = replace(CELLS["embias_inv_1"], next_state=lambda inputs, state: inputs[0])
    with pytest.raises(LibertyError, match="no function string"):
        liberty.output_function(cell)


def test_leakage_condition_names_the_output_only_where_a_state_is_held():
    assert liberty.leakage_condition(CELLS["embias_c2keeper_1"], (1, 0), 1) == "A&!B&Q"
    assert liberty.leakage_condition(CELLS["embias_nand2_1"], (1, 0), 1) == "A&!B"
    assert liberty.leakage_condition(CELLS["embias_inv_1"], (1,), 0) == "A"


def sta_read(tmp_path, library):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_opensta_reads_gates_and_c_elements_without_a_warning(tmp_path, lef_folder):
    path = tmp_path / "embias_tt.lib"
    path.write_text(liberty.library(TT, ["embias_c2keeper_1", "embias_c2reset_1", "embias_c2plus_1"] + GATES, FIGURES,
                                    lef_folder))
    status, out = sta_read(tmp_path, path)
    assert status == 0 and "Warning" not in out and "Error" not in out, out


def test_opensta_warns_on_a_function_of_an_unknown_pin(tmp_path, lef_folder):
    text = liberty.library(TT, GATES, FIGURES, lef_folder)
    path = tmp_path / "embias_tt.lib"
    path.write_text(text.replace('function : "!A";', 'function : "!B";'))
    assert "function references unknown port B" in sta_read(tmp_path, path)[1]


# WHEN ARCS

def timings_of(library, cell, pin):
    return [arc for arc in library.cell(cell).pin("Q").timings if arc.related_pins == (pin,)]


def side_of(data, pin, edge, inputs):
    (side,) = [side for side in data["arcs"][pin][edge]["sides"] if side["inputs"] == inputs]
    return side


def test_reset_rn_has_a_when_arc_per_side_level_and_a_default(tmp_path, lef_folder):
    text = liberty.library(TT, ["embias_c2reset_1"], FIGURES, lef_folder)
    library = written(tmp_path, text)
    data = json.loads((FIGURES / "embias_c2reset_1" / "tt.json").read_text())
    arcs = timings_of(library, "embias_c2reset_1", "RN")
    assert [(arc.when, sorted(arc.tables), arc.timing_sense) for arc in arcs] == [
        ("A&B", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"], "positive_unate"),
        ("A&!B", ["cell_fall", "fall_transition"], "positive_unate"),
        ("!A&B", ["cell_fall", "fall_transition"], "positive_unate"),
        (None, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"], "positive_unate")]
    assert 'sdf_cond : "A == 1\'b1 && B == 1\'b0";' in text and 'when : "A&!B";' in text
    output = library.cell("embias_c2reset_1").pin("Q")
    for when, inputs in (("A&B", [1, 1, 1]), ("A&!B", [1, 0, 1]), ("!A&B", [0, 1, 1])):
        side = side_of(data, "RN", "fall", inputs)
        for name, kind in (("cell_fall", "delay_ns"), ("fall_transition", "transition_ns")):
            for i, j in ((0, 0), (1, 1)):
                assert output.table("RN", name, when).at(data["slews_ns"][i], data["loads_pf"][j]) == pytest.approx(
                    side[kind][i][j])
    rise = side_of(data, "RN", "rise", [1, 1, 0])
    assert output.table("RN", "rise_transition", "A&B").at(0.0186, 0.001) == pytest.approx(rise["transition_ns"][0][0])
    for pin in ("A", "B"):
        assert [arc.when for arc in timings_of(library, "embias_c2reset_1", pin)] == [None]


def test_default_arc_takes_the_worst_delay_and_the_worst_transition(tmp_path, lef_folder):
    # At the first point the slowest side state, A&B, has the shortest transition, and !A&B the longest.
    output = written(tmp_path, liberty.library(TT, ["embias_c2reset_1"], FIGURES, lef_folder)).cell(
        "embias_c2reset_1").pin("Q")
    delays = {when: output.table("RN", "cell_fall", when).at(0.0186, 0.001) for when in ("A&B", "A&!B", "!A&B")}
    transitions = {when: output.table("RN", "fall_transition", when).at(0.0186, 0.001) for when in delays}
    assert max(delays, key=delays.get) == "A&B" and max(transitions, key=transitions.get) == "!A&B"
    assert output.table("RN", "cell_fall").at(0.0186, 0.001) == pytest.approx(0.070203)
    assert output.table("RN", "fall_transition").at(0.0186, 0.001) == pytest.approx(0.021668)
    assert output.timing("RN").when is None


def test_plus_a_has_when_arcs_over_b(tmp_path, lef_folder):
    library = written(tmp_path, liberty.library(TT, ["embias_c2plus_1"], FIGURES, lef_folder))
    arcs = timings_of(library, "embias_c2plus_1", "A")
    assert [(arc.when, sorted(arc.tables)) for arc in arcs] == [
        ("B", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]),
        ("!B", ["cell_fall", "fall_transition"]),
        (None, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])]
    output = library.cell("embias_c2plus_1").pin("Q")
    assert output.table("A", "fall_transition", "!B").at(0.0186, 0.001) == pytest.approx(0.016756)
    assert output.table("A", "fall_transition", "B").at(0.0186, 0.001) == pytest.approx(0.014756)
    assert output.table("A", "cell_fall").at(0.0186, 0.001) == pytest.approx(0.058191)
    assert [arc.when for arc in timings_of(library, "embias_c2plus_1", "B")] == [None]
    assert [arc.when for arc in output.powers] == [None, None]


def test_order_of_the_side_states_in_the_figures_does_not_matter(tmp_path, lef_folder):
    figures = changed_figures(tmp_path, "embias_c2reset_1", lambda data: data["arcs"]["RN"]["fall"]["sides"].reverse())
    assert liberty.library(TT, ["embias_c2reset_1"], figures, lef_folder) == liberty.library(
        TT, ["embias_c2reset_1"], FIGURES, lef_folder)


def foreign_side(data):
    side = dict(data["arcs"]["RN"]["fall"]["sides"][0], inputs=[0, 0, 1], state=0)
    data["arcs"]["RN"]["fall"]["sides"].append(side)


def raise_side(pin, edge, number, kind, step):
    def change(data):
        data["arcs"][pin][edge]["sides"][number][kind][1][0] += step
    return change


def change_default(pin, edge, kind, step):
    def change(data):
        data["arcs"][pin][edge][kind][1][0] += step
    return change


@pytest.mark.parametrize("cell, change, message", [
    ("embias_c2reset_1", lambda data: data["arcs"]["RN"]["fall"]["sides"].pop(0),
     r"side states of arcs.RN.fall differ .* \(missing: \[0, 1, 1\] Q=1; not in the function: none\)"),
    ("embias_c2reset_1", foreign_side, r"\(missing: none; not in the function: \[0, 0, 1\] Q=0\)"),
    ("embias_c2reset_1", lambda data: data["arcs"]["RN"]["fall"]["sides"].append(
        data["arcs"]["RN"]["fall"]["sides"][0]), r"sides\[3\] repeats side state \[0, 1, 1\] Q=1"),
    ("embias_c2reset_1", drop("arcs", "RN", "fall", "sides"),
     "has no arcs.RN.fall.sides, but embias_c2reset_1 moves Q from 3 side states there"),
    ("embias_c2plus_1", drop("arcs", "A", "fall", "sides"),
     "has no arcs.A.fall.sides, but embias_c2plus_1 moves Q from 2 side states there"),
    ("embias_c2plus_1", lambda data: data["arcs"]["B"]["rise"]["sides"][0].update(inputs=[1, 1]),
     r"\(missing: \[1, 0\] Q=0; not in the function: \[1, 1\] Q=0\)"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"]["sides"][1].pop("state"),
     r"arcs.A.fall.sides\[1\] is not a side state with its tables"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"]["sides"][0]["transition_ns"].pop(),
     r"arcs.A.fall.sides\[0\].transition_ns holds a table of shape \(1, 2\)"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"].update(sides={}), "arcs.A.fall.sides is not a list"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"]["sides"][1].update(inputs="11"),
     r"arcs.A.fall.sides\[1\] gives inputs '11' and state 1, not levels"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"]["sides"][1].update(state=2),
     r"arcs.A.fall.sides\[1\] gives inputs \[1, 1\] and state 2, not levels"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"]["sides"][0]["delay_ns"][1].pop(),
     r"arcs.A.fall.sides\[0\].delay_ns holds a table of shape ragged"),
    ("embias_c2plus_1", lambda data: data["arcs"]["A"]["fall"]["sides"][1]["delay_ns"][0].__setitem__(0, "0.058191"),
     r"arcs.A.fall.sides\[1\].delay_ns holds '0.058191', not a finite number"),
    ("embias_c2reset_1", lambda data: data["arcs"]["RN"]["fall"]["transition_ns"][1].__setitem__(1, float("nan")),
     r"arcs.RN.fall.transition_ns holds nan, not a finite number"),
])
def test_missing_foreign_or_garbled_side_state_fails(tmp_path, lef_folder, cell, change, message):
    figures = changed_figures(tmp_path, cell, change)
    with pytest.raises(LibertyError, match=message):
        liberty.library(TT, [cell], figures, lef_folder)


@pytest.mark.parametrize("edge, change, kind", [
    ("fall", raise_side("RN", "fall", 2, "transition_ns", 1e-6), "transition_ns"),
    ("fall", raise_side("RN", "fall", 2, "delay_ns", 1e-6), "delay_ns"),
    ("fall", change_default("RN", "fall", "transition_ns", 1e-6), "transition_ns"),
    ("fall", change_default("RN", "fall", "delay_ns", -1e-6), "delay_ns"),
    ("rise", change_default("RN", "rise", "delay_ns", 1e-6), "delay_ns"),
])
def test_default_that_is_not_the_worst_of_its_side_states_fails(tmp_path, lef_folder, edge, change, kind):
    figures = changed_figures(tmp_path, "embias_c2reset_1", change)
    with pytest.raises(LibertyError, match=rf"arcs.RN.{edge}.{kind} is not the worst of its side states"):
        liberty.library(TT, ["embias_c2reset_1"], figures, lef_folder)


def test_single_side_state_arcs_without_sides_are_read(tmp_path, lef_folder):
    figures = changed_figures(tmp_path, "embias_c2reset_1",
                              lambda data: [data["arcs"][pin][edge].pop("sides") for pin in ("A", "B")
                                            for edge in ("rise", "fall")])
    assert liberty.library(TT, ["embias_c2reset_1"], figures, lef_folder) == liberty.library(
        TT, ["embias_c2reset_1"], FIGURES, lef_folder)


@pytest.mark.parametrize("pin, others, sense", [
    ("A", (0,), "positive_unate"), ("A", (1,), "negative_unate"), ("A", None, "non_unate")])
def test_timing_sense_of_a_when_arc_counts_its_own_side_states(pin, others, sense):
    cell = replace(CELLS["embias_nand2_1"], next_state=lambda inputs, state: inputs[0] ^ inputs[1])
    assert liberty.timing_sense(cell, pin, others) == sense
