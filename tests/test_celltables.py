import json
import re
import shutil
from pathlib import Path

import pytest

from embias.models import celltables, characterise, liberty, libertytables
from embias.models.characterise import Corner
from embias.models.kitreference import read_characterised
from embias.models.libertytables import LibertyError


def test_table_columns_fit_their_widest_entry():
    text = celltables.rst_table(["cell", "ps"], [["embias_c2keeper_1", 160]])
    rule, header, _, row, _ = text.splitlines()
    assert rule == "=================  ==="
    assert row == "embias_c2keeper_1  160"


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError):
        celltables.main(["--lib", str(tmp_path), "--figures", str(tmp_path)])


# RESETTABLE, PLUS AND GATE CELLS

CASES = Path(__file__).resolve().parent / "cases"
TT = Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    names = ["embias_c2reset_1", "embias_c2plus_1", "embias_inv_1", "embias_nand2_1"]
    for name in names:
        shutil.copy(CASES / "size_only.lef", folder / f"{name}.lef")
    path = folder / "embias_tt.lib"
    path.write_text(liberty.library(TT, names, CASES / "figures", folder))
    return libertytables.read(path)


def test_families_put_each_cell_with_its_own_reference():
    found = [(reference.name, cells) for reference, cells in celltables.families()]
    assert found == [("embias_kitref_c2", ["embias_c2keeper_1", "embias_c2sutherland_1", "embias_c2vanberkel_1"]),
                     ("embias_kitref_c2reset", ["embias_c2reset_1"]), ("embias_kitref_c2plus", ["embias_c2plus_1"]),
                     ("embias_kitref_inv", ["embias_inv_1"]), ("embias_kitref_nand2", ["embias_nand2_1"])]


def test_plus_summary_marks_the_missing_edge(library):
    kit = read_characterised(CASES / "kitref_c2plus_tt.json")
    lines = celltables.summary(library, kit, ["embias_c2plus_1"], "tt").splitlines()
    assert lines[3].split()[:3] == ["cell", "A", "rise/fall"]
    plus = lines[5]
    assert re.search(r"\d+ / -  ", plus)
    assert lines[6].startswith("plus kit reference") and "146 / -" in lines[6]


def test_reset_summary_has_a_column_per_input(library):
    kit = read_characterised(CASES / "kitref_c2reset_tt.json")
    text = celltables.summary(library, kit, ["embias_c2reset_1"], "tt")
    assert "RN rise/fall (fF)" in text and "delay RN rise/fall" in text
    assert "resettable kit reference" in text and "137 / 119" in text


def test_average_over_the_kit_counts_only_the_edges_there_are():
    assert celltables.mean([0.1, None, 0.2]) == pytest.approx(0.15)


def test_average_of_no_delay_fails():
    with pytest.raises(LibertyError, match="no delay to average"):
        celltables.mean([None, None])


def test_every_reference_has_a_label():
    assert set(celltables.REFERENCE_LABELS) == set(characterise.KIT_REFERENCES)


def test_nand_summary_reads_y_beside_the_kit_cell(library):
    kit = read_characterised(CASES / "kitref_nand2_tt.json")
    lines = celltables.summary(library, kit, ["embias_nand2_1"], "tt").splitlines()
    assert "A rise/fall (fF)" in lines[3] and "delay B rise/fall" in lines[3] and "RN" not in lines[3]
    assert lines[5].startswith("embias_nand2_1 ") and "2.92 / 2.82" in lines[5]
    assert lines[6].startswith("sg13g2_nand2_1 ") and "77 / 103" in lines[6] and "81 / 106" in lines[6]


def test_inverter_summary_has_one_input(library):
    kit = read_characterised(CASES / "kitref_inv_tt.json")
    text = celltables.summary(library, kit, ["embias_inv_1"], "tt")
    assert "delay A rise/fall" in text and "delay B" not in text
    assert "sg13g2_inv_1" in text and "74 / 67" in text


def test_inverter_sweeps_name_its_output(library, monkeypatch):
    # The figures of the cases hold two transitions and two loads of the kit's grid.
    monkeypatch.setattr(characterise, "KIT_SLEWS", (0.0186, 0.0966))
    monkeypatch.setattr(characterise, "KIT_LOADS", (0.001, 0.0234))
    kit = read_characterised(CASES / "kitref_inv_tt.json")
    text = celltables.sweeps(library, kit, "embias_inv_1")
    assert "embias_inv_1, A to Y at tt, 15 fF" in text
    assert "embias_inv_1, A to Y at tt, 50 ps input transition" in text
    # A rises into 15 fF from 18.6 ps in 22.6 + 0.625 * 70.8 = 66.9 ps, and the kit reference in 74.4 - 15.7 ps.
    assert text.splitlines()[5].split() == ["19", "67", "58", "75", "56", "59", "51"]


def test_cell_with_other_inputs_than_its_reference_fails(library):
    kit = read_characterised(CASES / "kitref_nand2_tt.json")
    with pytest.raises(LibertyError, match="embias_inv_1 has inputs A, its kit reference A, B"):
        celltables.summary(library, kit, ["embias_inv_1"], "tt")


# KIT ROW

def test_kit_row_takes_capacitance_and_transition_from_the_figures(library):
    path = CASES / "kitref_inv_tt_full.json"
    capacitance, transition = celltables.kit_pins(path, ("A",))
    # The kit's typ Liberty gives sg13g2_inv_1 A 2.92 fF rising and 2.82 fF falling.
    assert capacitance == ["3.09 / 3.09"]
    assert transition == "68 / 51"
    lines = celltables.summary(library, read_characterised(path), ["embias_inv_1"], "tt",
                               (capacitance, transition)).splitlines()
    assert lines[6].split() == ["sg13g2_inv_1", "3.09", "/", "3.09", "72", "/", "63", "68", "/", "51", "1.00"]


def test_kit_row_without_capacitance_fails(tmp_path):
    data = json.loads((CASES / "kitref_inv_tt_full.json").read_text())
    del data["capacitance_pf"]["A"]["fall"]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="no pin capacitance or transition"):
        celltables.kit_pins(path, ("A",))


def test_kit_row_with_a_short_transition_table_fails(tmp_path):
    data = json.loads((CASES / "kitref_inv_tt_full.json").read_text())
    data["arcs"]["A"]["rise"]["transition_ns"].pop()
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LibertyError):
        celltables.kit_pins(path, ("A",))


def test_kit_row_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("{\"capacitance_pf\": ")
    with pytest.raises(LibertyError, match="no pin capacitance or transition"):
        celltables.kit_pins(path, ("A",))
