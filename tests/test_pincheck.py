from pathlib import Path

import pytest

from embias.layout import pincheck, template
from embias.layout.pincheck import LefError, landings, read_lef

CASES = Path(__file__).parent / "cases"


def points(case):
    (macro,) = read_lef(CASES / case)
    return landings(macro, template.build())["A"]


def test_exact_landing_on_a_track():
    assert points("pins_exact.lef") == [(240, 1105)]


def test_pin_5nm_too_short_has_no_landing():
    assert points("pins_short.lef") == []


def test_pin_5nm_off_the_track_has_no_landing():
    assert points("pins_off_track.lef") == []


def test_metal2_at_its_spacing_leaves_the_landing():
    assert points("pins_metal2_clear.lef") == [(240, 1105)]


def test_metal2_5nm_inside_its_spacing_blocks_the_landing():
    assert points("pins_metal2_near.lef") == []


def test_pin_without_metal1_has_no_landing():
    assert points("pins_no_metal1.lef") == []


def test_supplies_are_not_judged():
    (macro,) = read_lef(CASES / "pins_exact.lef")
    assert set(landings(macro, template.build())) == {"A"}


def test_garbled_rect_fails():
    with pytest.raises(LefError, match="cannot read RECT"):
        read_lef(CASES / "pins_garbled.lef")


def test_missing_lef_fails():
    with pytest.raises(LefError, match="not found"):
        read_lef(CASES / "no_such.lef")


def test_command_fails_on_a_pin_without_landing(capsys):
    assert pincheck.main([str(CASES / "pins_short.lef")]) == 1
    assert "case_cell/A" in capsys.readouterr().out


def test_command_errors_on_garbled_lef():
    assert pincheck.main([str(CASES / "pins_garbled.lef")]) == 2


def test_command_passes_exact_landing():
    assert pincheck.main([str(CASES / "pins_exact.lef")]) == 0
