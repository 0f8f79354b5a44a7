import shutil
from pathlib import Path

import pytest

from embias.models import specify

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
    ("specify_no_fall.lib", "specify_c2.v", "no cell_fall table related to B"),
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
