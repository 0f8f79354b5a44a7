import re
import shutil
from pathlib import Path

import pytest

from embias.models import celltables, liberty, libertytables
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


# RESETTABLE AND PLUS CELLS

CASES = Path(__file__).resolve().parent / "cases"
TT = Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    for name in ("embias_c2reset_1", "embias_c2plus_1"):
        shutil.copy(CASES / "size_only.lef", folder / f"{name}.lef")
    path = folder / "embias_tt.lib"
    path.write_text(liberty.library(TT, ["embias_c2reset_1", "embias_c2plus_1"], CASES / "figures", folder))
    return libertytables.read(path)


def test_families_put_each_cell_with_its_own_reference():
    found = [(reference.name, cells) for reference, cells in celltables.families()]
    assert found == [("embias_kitref_c2", ["embias_c2keeper_1", "embias_c2sutherland_1", "embias_c2vanberkel_1"]),
                     ("embias_kitref_c2reset", ["embias_c2reset_1"]), ("embias_kitref_c2plus", ["embias_c2plus_1"])]


def test_plus_summary_marks_the_missing_edge(library):
    kit = read_characterised(CASES / "kitref_c2plus_tt.json")
    lines = celltables.summary(library, kit, ["embias_c2plus_1"], "tt").splitlines()
    assert lines[3].split()[:3] == ["cell", "A", "rise/fall"]
    plus = lines[5]
    assert re.search(r"\d+ / -  ", plus)
    assert lines[6].startswith("plus kit reference") and "146 / -" in lines[6]


def test_reset_summary_has_a_column_per_input(library):
    kit = read_characterised(CASES / "kitref_c2reset_tt.json")
    text = celltables.summary(library, kit, ["embias_c2reset_1"], "tt", ("A", "B", "RN"))
    assert "RN rise/fall (fF)" in text and "delay RN rise/fall" in text
    assert "resettable kit reference" in text and "137 / 119" in text


def test_average_over_the_kit_counts_only_the_edges_there_are():
    assert celltables.mean([0.1, None, 0.2]) == pytest.approx(0.15)


def test_average_of_no_delay_fails():
    with pytest.raises(LibertyError, match="no delay to average"):
        celltables.mean([None, None])
