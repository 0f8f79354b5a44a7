import shutil
from pathlib import Path

import pytest

from embias.models import libertytables, specify
from embias.models.characterise import Corner
from embias.models.liberty import library

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "specify_tt.lib"

# Each table is interpolated at 4/9 of the way from 10 to 100 ps and halfway from 10 to 20 fF,
# e.g. A rise: 0.120 + 4/9 * (0.165 - 0.120) = 0.140.
BLOCK = """
  assign Q = state;

  // Path delays from the tt Liberty at 50 ps and 15 fF, written by embias/models/specify.py.
  specify
    (A => Q) = (0.140, 0.150);
    (B => Q) = (0.160, 0.145);
  endspecify
endmodule
"""


def copy(tmp_path, name):
    target = tmp_path / name
    shutil.copy(CASES / name, target)
    return target


def run(capsys, *args):
    status = specify.main([str(arg) for arg in args])
    return status, capsys.readouterr().out


# GENERATION

def test_block_is_written_before_endmodule(tmp_path, capsys):
    model = copy(tmp_path, "specify_c2.v")
    status, out = run(capsys, LIBERTY, model)
    assert status == 0
    assert f"wrote {model}" in out
    text = model.read_text()
    assert text.endswith(BLOCK)
    assert text.startswith((CASES / "specify_c2.v").read_text().replace("  assign Q = state;\nendmodule\n", ""))


def test_second_run_changes_nothing(tmp_path, capsys):
    model = copy(tmp_path, "specify_c2.v")
    run(capsys, LIBERTY, model)
    first = model.read_text()
    status, out = run(capsys, LIBERTY, model)
    assert status == 0 and out == ""
    assert model.read_text() == first


def test_stale_block_is_replaced(tmp_path, capsys):
    model = copy(tmp_path, "specify_stale.v")
    run(capsys, LIBERTY, model)
    assert model.read_text().endswith(BLOCK)
    assert model.read_text().count(specify.MARKER) == 1


def test_ring_end_gets_no_block(tmp_path, capsys):
    model = copy(tmp_path, "specify_ringend.v")
    status, _ = run(capsys, LIBERTY, model)
    assert status == 0
    assert model.read_text() == (CASES / "specify_ringend.v").read_text()


# VARIANTS

VARIANTS = CASES / "specify_variants_tt.lib"


def test_three_inputs_give_three_paths(tmp_path, capsys):
    model = copy(tmp_path, "specify_reset.v")
    status, _ = run(capsys, VARIANTS, model)
    assert status == 0
    assert model.read_text().endswith("""  specify
    (A => Q) = (0.140, 0.150);
    (B => Q) = (0.160, 0.145);
    (RN => Q) = (0.120, 0.110);
  endspecify
endmodule
""")


def test_arc_with_one_edge_gets_one_figure(tmp_path, capsys):
    model = copy(tmp_path, "specify_plus.v")
    status, _ = run(capsys, VARIANTS, model)
    assert status == 0
    assert "    (A => Q) = (0.140, 0.150);\n    (B => Q) = 0.160;\n  endspecify" in model.read_text()


def test_liberty_without_a_fall_table_gives_the_rise_alone(tmp_path, capsys):
    model = copy(tmp_path, "specify_c2.v")
    status, _ = run(capsys, CASES / "specify_no_fall.lib", model)
    assert status == 0
    assert "(B => Q) = 0.160;" in model.read_text()


def test_check_passes_on_fresh_variant_blocks(tmp_path, capsys):
    models = [copy(tmp_path, name) for name in ("specify_reset.v", "specify_plus.v")]
    run(capsys, VARIANTS, *models)
    status, out = run(capsys, "--check", VARIANTS, *models)
    assert status == 0
    assert "SPECIFY PASS 2 models" in out


def test_check_fails_when_a_one_edge_arc_gains_a_fall_table(tmp_path, capsys):
    model = copy(tmp_path, "specify_plus.v")
    run(capsys, VARIANTS, model)
    grown = tmp_path / "grown.lib"
    grown.write_text(VARIANTS.read_text().replace(
        "rise_transition (delay_template) {", "cell_fall (delay_template) {"))
    status, out = run(capsys, "--check", grown, model)
    assert status == 1
    assert f"SPECIFY STALE {model}" in out


# CHECK

def test_check_passes_on_a_fresh_block(tmp_path, capsys):
    model = copy(tmp_path, "specify_c2.v")
    run(capsys, LIBERTY, model)
    status, out = run(capsys, "--check", LIBERTY, model, CASES / "specify_ringend.v")
    assert status == 0
    assert "SPECIFY PASS 2 models" in out


@pytest.mark.parametrize("name", ["specify_stale.v", "specify_c2.v"])
def test_check_fails_on_a_stale_or_absent_block(capsys, name):
    before = (CASES / name).read_text()
    status, out = run(capsys, "--check", LIBERTY, CASES / name)
    assert status == 1
    assert f"SPECIFY STALE {CASES / name}" in out
    assert (CASES / name).read_text() == before


# FAILURES

@pytest.mark.parametrize("liberty, model, message", [
    ("specify_no_b.lib", "specify_c2.v", "no group related to B"),
    ("specify_no_b_tables.lib", "specify_c2.v", "no cell_rise or cell_fall table related to B"),
    ("specify_tt.lib", "specify_absent.v", "no cell embias_c2absent_1"),
    ("specify_ss.lib", "specify_c2.v", "nom_voltage is 1.08, the tt corner is at 1.2"),
    ("specify_tt.lib", "specify_missing.v", "Verilog model not found"),
])
def test_unusable_input_fails(tmp_path, capsys, liberty, model, message):
    target = tmp_path / model
    if (CASES / model).is_file():
        shutil.copy(CASES / model, target)
    status, out = run(capsys, CASES / liberty, target)
    assert status == 2
    assert out.startswith("SPECIFY ERROR") and message in out
    if target.is_file():
        assert target.read_text() == (CASES / model).read_text()


# GATES

def test_gate_models_get_a_path_per_input_to_y(tmp_path):
    names = ["embias_inv_1", "embias_nand2_1"]
    for name in names:
        shutil.copy(CASES / "size_only.lef", tmp_path / f"{name}.lef")
    path = tmp_path / "embias_tt.lib"
    path.write_text(library(Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2}), names,
                            CASES / "figures", tmp_path))
    tables = libertytables.read(path)
    specify.check_corner(tables)
    models = Path(__file__).resolve().parents[1] / "cells"
    inverter = specify.rewrite((models / "embias_inv_1.v").read_text(), tables, "embias_inv_1.v")
    # A rises into 15 fF from 50 ps: 66.9 ps at 18.6 ps and 104.0 ps at 96.6 ps, weight 0.403, so 81.8 ps.
    assert "    (A => Y) = (0.082, 0.074);\n  endspecify\nendmodule" in inverter
    nand = specify.rewrite((models / "embias_nand2_1.v").read_text(), tables, "embias_nand2_1.v")
    assert [line.split(" = ")[0].strip() for line in nand.splitlines() if "=>" in line] == ["(A => Y)", "(B => Y)"]


# WHEN ARCS

def test_reset_paths_follow_the_default_arcs(tmp_path):
    shutil.copy(CASES / "size_only.lef", tmp_path / "embias_c2reset_1.lef")
    path = tmp_path / "embias_tt.lib"
    path.write_text(library(Corner("tt", "tt", 1.2, 25, {"vbn": 0.0, "vbp": 1.2}), ["embias_c2reset_1"],
                            CASES / "figures", tmp_path))
    tables = libertytables.read(path)
    output = tables.cell("embias_c2reset_1").pin("Q")
    rise, fall = (output.table("RN", name).at(0.05, 0.015) for name in ("cell_rise", "cell_fall"))
    assert fall > output.table("RN", "cell_fall", "!A&B").at(0.05, 0.015)
    models = Path(__file__).resolve().parents[1] / "cells"
    text = specify.rewrite((models / "embias_c2reset_1.v").read_text(), tables, "embias_c2reset_1.v")
    assert f"    (RN => Q) = ({rise:.3f}, {fall:.3f});" in text
