import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from embias import build
from embias.study import bodyload
from embias.study.bodyload import BodyLoadError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"
PWELL_HEIGHT_UM = 1.79
ROW_HEIGHT_UM = 5.04
LEAVES = ("embias_ringend", "embias_c2reset_1", "embias_inv_1", "embias_nand2_1", "embias_c2keeper_1")


def lef_size(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    assert found, f"no SIZE line in the LEF of {name}"
    return float(found.group(1)), float(found.group(2))


def hand_wells(stage, rows):
    """Areas and perimeters of a stack of rows worked out from the LEF widths."""
    length = sum(count * lef_size(name)[0] for name, count in stage.items())
    row_width = length + 2 * lef_size("embias_ringend")[0]
    height = rows * ROW_HEIGHT_UM
    pwell = (length * PWELL_HEIGHT_UM, 2 * length + 2 * PWELL_HEIGHT_UM)
    substrate = (row_width * height, 2 * (row_width + height))
    return pwell, substrate


@pytest.fixture(scope="module")
def gds():
    if not all((BUILT / f"{name}.gds").is_file() for name in LEAVES):
        build.build(ROOT / "build")
    return BUILT


def copied(tmp_path, gds, leaves=LEAVES):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name in leaves:
        shutil.copy(gds / f"{name}.gds", folder)
    return folder


# COUNTS

def test_stage_of_four_bits():
    assert bodyload.stage_leaves(4) == {"embias_c2reset_1": 8, "embias_inv_1": 9,
                                        "embias_nand2_1": 4, "embias_c2keeper_1": 3}


def test_stage_of_two_bits_is_the_least():
    assert bodyload.stage_leaves(2) == {"embias_c2reset_1": 4, "embias_inv_1": 5,
                                        "embias_nand2_1": 2, "embias_c2keeper_1": 1}
    with pytest.raises(BodyLoadError, match="1 bits"):
        bodyload.stage_leaves(1)


def test_fifo_of_four_bits_by_eight_stages():
    expected = {"embias_c2reset_1": 64, "embias_inv_1": 72, "embias_nand2_1": 32, "embias_c2keeper_1": 24}
    assert bodyload.fifo_counts() == expected
    assert bodyload.fifo_counts(4, 8) == expected


def test_fifo_of_one_stage_is_the_least():
    assert bodyload.fifo_counts(3, 1) == {"embias_c2reset_1": 6, "embias_inv_1": 7,
                                          "embias_nand2_1": 3, "embias_c2keeper_1": 2}
    with pytest.raises(BodyLoadError, match="0 stages"):
        bodyload.fifo_counts(4, 0)
    with pytest.raises(BodyLoadError, match="1 bits"):
        bodyload.fifo_counts(1, 8)


# WELLS

@pytest.mark.parametrize("bits, stages", [(4, 8), (2, 3)])
def test_wells_match_the_hand_calculation(gds, bits, stages):
    (pwell_area, pwell_perimeter), (substrate_area, substrate_perimeter) = \
        hand_wells(bodyload.stage_leaves(bits), stages)
    found = bodyload.wells(bits, stages, gds)

    pwells = [well for well in found if well.kind == "pwell"]
    assert len(pwells) == stages
    for well in pwells:
        assert well.area_um2 == pytest.approx(pwell_area, abs=1e-6)
        assert well.perimeter_um == pytest.approx(pwell_perimeter, abs=1e-6)

    substrates = [well for well in found if well.kind == "substrate"]
    assert len(substrates) == 1
    assert substrates[0].area_um2 == pytest.approx(substrate_area, abs=1e-6)
    assert substrates[0].perimeter_um == pytest.approx(substrate_perimeter, abs=1e-6)
    assert len(found) == stages + 1


def test_hand_calculation_of_the_fifo_in_figures():
    (pwell_area, pwell_perimeter), (substrate_area, substrate_perimeter) = hand_wells(bodyload.stage_leaves(4), 8)
    assert 8 * pwell_area == pytest.approx(1209.754, abs=1e-3)
    assert 8 * pwell_perimeter == pytest.approx(1380.320, abs=1e-3)
    assert substrate_area == pytest.approx(3522.355, abs=1e-3)
    assert substrate_perimeter == pytest.approx(255.360, abs=1e-3)


def test_row_height_in_the_lef_is_that_of_every_leaf():
    assert {lef_size(name)[1] for name in LEAVES} == {ROW_HEIGHT_UM}


def test_diode_lines_are_in_metres():
    pwell = bodyload.Well("pwell", 151.2192, 172.54)
    substrate = bodyload.Well("substrate", 3522.3552, 255.36)
    assert pwell.diode("well_0", "vbn", "vbp") == "Xwell_0 vbn vbp dpwdnw aw=1.51219e-10 pw=0.00017254"
    assert substrate.diode("tub_0", "vbn", "vbp") == "Xtub_0 vbp 0 ddnwpsub ab=3.52236e-09 pb=0.00025536"


# INPUT FAULTS

def test_missing_gds_folder_fails(tmp_path):
    with pytest.raises(BodyLoadError, match="no GDS file"):
        bodyload.wells(gds_folder=tmp_path / "none")


@pytest.mark.parametrize("missing", ["embias_ringend", "embias_c2keeper_1"])
def test_missing_leaf_gds_fails(tmp_path, gds, missing):
    folder = copied(tmp_path, gds, [name for name in LEAVES if name != missing])
    with pytest.raises(BodyLoadError, match=f"no GDS file .*{missing}.gds"):
        bodyload.wells(gds_folder=folder)


def test_gds_without_the_named_cell_fails(tmp_path, gds):
    folder = copied(tmp_path, gds)
    layout = db.Layout()
    layout.read(str(folder / "embias_inv_1.gds"))
    layout.rename_cell(layout.cell("embias_inv_1").cell_index(), "other")
    layout.write(str(folder / "embias_inv_1.gds"))
    with pytest.raises(BodyLoadError, match="holds no cell embias_inv_1"):
        bodyload.wells(gds_folder=folder)


def test_garbled_gds_fails(tmp_path, gds):
    folder = copied(tmp_path, gds)
    path = folder / "embias_nand2_1.gds"
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(BodyLoadError, match="cannot read"):
        bodyload.wells(gds_folder=folder)


# COMMAND LINE

def test_command_prints_counts_and_totals(gds, capsys):
    assert bodyload.main(["--gds", str(gds)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "embias_c2reset_1       64",
        "embias_inv_1           72",
        "embias_nand2_1         32",
        "embias_c2keeper_1      24",
        "pwell: 8 wells, 1209.754 um2, 1380.320 um of edge",
        "substrate: 1 wells, 3522.355 um2, 255.360 um of edge",
    ]


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert bodyload.main(["--gds", str(tmp_path / "none")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("BODY LOAD ERROR no GDS file")


def test_command_fails_on_a_stage_of_one_bit(gds, capsys):
    assert bodyload.main(["--bits", "1", "--gds", str(gds)]) == 2
    assert "BODY LOAD ERROR" in capsys.readouterr().err


def test_module_runs_from_the_shell(tmp_path, gds):
    run = subprocess.run([sys.executable, "-m", "embias.study.bodyload"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "substrate: 1 wells, 3522.355 um2, 255.360 um of edge"
    run = subprocess.run([sys.executable, "-m", "embias.study.bodyload", "--gds", str(tmp_path / "none")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "BODY LOAD ERROR" in run.stderr
