import json
import re
import shutil
from pathlib import Path

import pytest

from embias.models import liberty, libertytables
from embias.models.characterise import Corner
from embias.models.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = CASES / "figures"
TT = Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2})
TT_STANDBY = Corner("tt_standby", "tt", 1.2, 25, {"vbn": -0.4, "vbp": 1.6})


@pytest.fixture
def lef_folder(tmp_path):
    shutil.copy(CASES / "size_only.lef", tmp_path / "embias_c2keeper_1.lef")
    shutil.copy(CASES / "size_only.lef", tmp_path / "embias_ringend.lef")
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


def test_lef_without_size_fails(tmp_path):
    shutil.copy(CASES / "no_size.lef", tmp_path / "embias_ringend.lef")
    with pytest.raises(LibertyError, match="no SIZE line"):
        liberty.library(TT, ["embias_ringend"], FIGURES, tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibertyError, match="no LEF"):
        liberty.library(TT, ["embias_ringend"], FIGURES, tmp_path)
