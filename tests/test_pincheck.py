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


def test_command_fails_a_pin_on_one_track(capsys):
    assert pincheck.main([str(CASES / "pins_exact.lef")]) == 1
    assert "fewer than 2 tracks: case_cell/A" in capsys.readouterr().out


def test_command_passes_a_pin_on_two_tracks():
    assert pincheck.main([str(CASES / "pins_two_tracks.lef")]) == 0


# STRAP VIA STACKS

def test_keepout_is_the_stack_metal2_on_every_track():
    (macro,) = read_lef(CASES / "pins_exact.lef")
    boxes = sorted((b.left, b.bottom, b.right, b.top)
                   for b in (p.bbox() for p in pincheck.strap_keepout(macro, template.build()).each()))
    assert boxes == [(140, -360, 340, 360), (140, 4680, 340, 5400), (620, -360, 820, 360), (620, 4680, 820, 5400)]


@pytest.mark.parametrize("case, found", [
    ("pins_keepout_clear.lef", [(240, 715)]),
    ("pins_keepout_near.lef", []),
    ("pins_keepout_top_clear.lef", [(240, 4325)]),
    ("pins_keepout_top_near.lef", []),
])
def test_via_point_at_the_via_floor_and_5nm_past_it(case, found):
    assert points(case) == found


def test_keepout_only_with_straps():
    (macro,) = read_lef(CASES / "pins_keepout_near.lef")
    assert landings(macro, template.build(), straps=False)["A"] == [(240, 710)]


def test_vanberkel_pins_as_drawn_before_fail(capsys):
    assert pincheck.main([str(CASES / "pins_vanberkel_drawn.lef")]) == 1
    out = capsys.readouterr().out
    assert "clear of the strap via stacks: embias_c2vanberkel_1/A, embias_c2vanberkel_1/B" in out


def test_vanberkel_pins_as_drawn_before_reach_a_track_without_straps():
    (macro,) = read_lef(CASES / "pins_vanberkel_drawn.lef")
    found = landings(macro, template.build(), straps=False)
    assert {x for x, _ in found["A"]} == {1200} and max(y for _, y in found["A"]) < 715
    assert found["B"] == [(1200, 4535)]
