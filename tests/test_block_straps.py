from pathlib import Path

import pytest

from embias.block import straps
from embias.block.straps import StrapError
from embias.layout import arraycheck
from embias.layout.arraycheck import CheckError

from copies import changed

CASES = Path(__file__).parent / "cases"
FLOORPLAN = CASES / "block_straps_floorplan.def"
ROUTED = CASES / "block_straps_routed.def"
LEF = CASES / "block_straps_cells.lef"
VDD_STRAP = (7340, 7540)
VSS_STRAP = (8300, 8500)


def picked(def_path=FLOORPLAN, lef=LEF):
    plan = straps.read_floorplan(def_path)
    cells = straps.read_cells([lef], plan.reach)
    return straps.pick(plan, cells, straps.widths_of(plan, [lef]))


def placed(picks):
    return {instance: (x, y, orientation) for instance, _, x, y, orientation in picks}


# READING

def test_the_stack_reaches_from_the_rail():
    assert straps.read_floorplan(FLOORPLAN).reach == 360


def test_a_pin_takes_its_best_landing_in_a_column():
    # Landings from 0.57 to 0.68 um, so the best pad ends 0.535 um up, 0.175 um above the 0.36 um stack.
    cells = straps.read_cells([LEF], 360)
    gaps = {(target.pin, target.net): target.gap for target in cells["embias_near_1"].targets}
    assert gaps[("A", "VSS")] == 175
    assert gaps[("A", "VDD")] > 3000


def test_missing_lef_fails():
    with pytest.raises(StrapError, match="no LEF file"):
        straps.read_cells([CASES / "no_such_cells.lef"], 360)


def test_garbled_lef_fails(tmp_path):
    lef = changed(tmp_path, LEF, "RECT 0.575 2.3 0.865 2.6", "RECT 0.575 2.3 0.865 two")
    with pytest.raises(StrapError, match="cannot read RECT"):
        straps.read_cells([lef], 360)


def test_lef_with_no_row_cell_fails(tmp_path):
    lef = changed(tmp_path, LEF, "USE SIGNAL", "USE CLOCK")
    lef.write_text(lef.read_text().replace("CLASS CORE ;", "CLASS CORE SPACER ;"))
    with pytest.raises(StrapError, match="no row cell"):
        straps.read_cells([lef], 360)


def test_missing_def_fails():
    with pytest.raises(StrapError, match="no DEF file"):
        straps.read_floorplan(CASES / "no_such_floorplan.def")


def test_cut_off_def_fails(tmp_path):
    path = changed(tmp_path, FLOORPLAN, "END DESIGN\n", "")
    with pytest.raises(StrapError, match="cut off"):
        straps.read_floorplan(path)


def test_def_in_other_units_fails(tmp_path):
    path = changed(tmp_path, FLOORPLAN, "UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 2000 ;")
    with pytest.raises(StrapError, match="not 1000"):
        straps.read_floorplan(path)


def test_miscounted_components_fail(tmp_path):
    path = changed(tmp_path, FLOORPLAN, "COMPONENTS 8 ;", "COMPONENTS 9 ;")
    with pytest.raises(StrapError, match="declares 9"):
        straps.read_floorplan(path)


def test_def_without_a_vss_strap_fails(tmp_path):
    path = changed(tmp_path, FLOORPLAN, "+ ROUTED Metal4 200 + SHAPE STRIPE ( 8400 0 )",
                   "+ ROUTED Metal3 200 + SHAPE STRIPE ( 8400 0 )")
    path.write_text(path.read_text().replace("NEW Metal4 200 + SHAPE STRIPE ( 19920 0 )",
                                             "NEW Metal3 200 + SHAPE STRIPE ( 19920 0 )"))
    with pytest.raises(StrapError, match="no Metal4 strap of VSS"):
        straps.read_floorplan(path)


def test_def_without_stacks_fails(tmp_path):
    text = FLOORPLAN.read_text()
    path = tmp_path / FLOORPLAN.name
    path.write_text("\n".join(line for line in text.splitlines() if "Metal2" not in line) + "\n")
    with pytest.raises(StrapError, match="no Metal2 of a via stack"):
        straps.read_floorplan(path)


# PICKER

def test_every_row_cell_goes_under_both_straps():
    picks, pairs = picked()
    nets, _ = straps.coverage(straps.read_cells([LEF], 360),
                              [(master, x, y, orientation) for _, master, x, y, orientation in picks],
                              straps.read_floorplan(FLOORPLAN).straps)
    assert nets == {"embias_near_1": {"VDD", "VSS"}, "embias_far_1": {"VDD", "VSS"}}
    assert (1200, "VSS") in pairs["embias_near_1"]


def test_the_pin_at_risk_goes_first():
    # Only an instance with VDD over its first column also has A's column under VSS.
    assert placed(picked()[0])["near_0"] == (VDD_STRAP[0] - 140, 5040, "N")


def test_picks_do_not_overlap():
    picks, _ = picked()
    widths = {"embias_near_1": 1920, "embias_far_1": 960}
    spans = sorted((y, x, x + widths[master]) for _, master, x, y, _ in picks)
    for (y, _, right), (next_y, next_left, _) in zip(spans, spans[1:]):
        assert y != next_y or right <= next_left


def test_picks_are_written_as_fixed_placements():
    lines = straps.tcl(picked()[0], 1000).splitlines()
    assert "place_inst -name near_0 -location {7.200 5.040} -orientation R0 -status FIRM" in lines
    assert any("-orientation MX" in line for line in lines)


def test_the_pick_is_the_same_every_time():
    assert picked() == picked()


@pytest.mark.parametrize("near, far, column", [("0.85 1.345 1.15", "1.05 1.825 1.35", 1200),
                                                ("1.05 1.345 1.35", "0.85 1.825 1.15", 1680)])
def test_one_instance_takes_the_column_nearer_the_stack(tmp_path, near, far, column):
    # B is in column 1.20 um and C in column 1.68 um, each about 0.5 or 0.7 um above the VSS stack.
    lef = changed(tmp_path, LEF, "RECT 0.575 2.3 0.865 2.6", f"RECT 1.055 {near}")
    text = lef.read_text().replace("MACRO embias_far_1", "MACRO embias_pair_1").replace(
        "END embias_far_1", "END embias_pair_1").replace("SIZE 0.96 BY", "SIZE 2.4 BY").replace(
        "END A\n  PIN VDD", f"END A\n  PIN C\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
                            f"      LAYER Metal1 ;\n        RECT 1.535 {far} ;\n    END\n  END C\n  PIN VDD")
    lef.write_text(text)
    floorplan = changed(tmp_path, FLOORPLAN, "    - far_0 embias_far_1 ;\n    - far_1 embias_far_1 ;\n",
                        "    - pair_0 embias_pair_1 ;\n")
    floorplan.write_text(floorplan.read_text().replace("COMPONENTS 8 ;", "COMPONENTS 7 ;"))
    x, _, _ = placed(picked(floorplan, lef)[0])["pair_0"]
    assert x == VSS_STRAP[0] + 100 - column


def test_a_cell_that_cannot_be_under_both_straps_fails(tmp_path):
    # One instance two sites wide holds one strap at a time.
    floorplan = changed(tmp_path, FLOORPLAN, "    - far_1 embias_far_1 ;\n", "")
    floorplan.write_text(floorplan.read_text().replace("COMPONENTS 8 ;", "COMPONENTS 7 ;"))
    with pytest.raises(StrapError, match="no embias_far_1 under a (VDD|VSS) strap"):
        picked(floorplan)


def test_a_row_cell_missing_from_the_block_fails(tmp_path):
    floorplan = changed(tmp_path, FLOORPLAN, "    - far_0 embias_far_1 ;\n    - far_1 embias_far_1 ;\n", "")
    floorplan.write_text(floorplan.read_text().replace("COMPONENTS 8 ;", "COMPONENTS 6 ;"))
    with pytest.raises(StrapError, match="embias_far_1 has no instance"):
        picked(floorplan)


def test_a_pin_at_risk_with_no_room_fails(tmp_path):
    # Fill both rows, leaving the ring-ends' neighbours only.
    fixed = "".join(f"    - block_{index} embias_fill_1 + FIXED ( {x} {y} ) N ;\n"
                    for index, (x, y) in enumerate((x, y) for y in (5040, 10080) for x in range(6240, 22560, 480)))
    floorplan = changed(tmp_path, FLOORPLAN, "    - far_0 embias_far_1 ;\n", fixed + "    - far_0 embias_far_1 ;\n")
    count = 8 + fixed.count("\n")
    floorplan.write_text(floorplan.read_text().replace("COMPONENTS 8 ;", f"COMPONENTS {count} ;"))
    with pytest.raises(StrapError, match="embias_near_1/A .* under no VSS strap"):
        picked(floorplan)


def test_cells_with_no_lef_view_fail(tmp_path):
    floorplan = changed(tmp_path, FLOORPLAN, "near_1 embias_near_1", "near_1 embias_nowhere_1")
    with pytest.raises(StrapError, match="embias_nowhere_1"):
        picked(floorplan)


# DEF CHECK

def checked(tmp_path, far_0=None, near_0=None):
    path = ROUTED
    if far_0:
        path = changed(tmp_path, path, "far_0 embias_far_1 + PLACED ( 6720 10080 ) FS",
                       f"far_0 embias_far_1 + PLACED ( {far_0} 10080 ) FS")
    if near_0:
        path = changed(tmp_path, path, "near_0 embias_near_1 + FIXED ( 7200 5040 ) N",
                       f"near_0 embias_near_1 + FIXED ( {near_0} 5040 ) N", name="near.def")
    return straps.check(path, [LEF])[2]


def test_routed_block_passes(tmp_path):
    assert checked(tmp_path) == []


@pytest.mark.parametrize("x", [VDD_STRAP[0], VDD_STRAP[1] - 960])
def test_slice_just_under_the_strap_passes(tmp_path, x):
    assert checked(tmp_path, far_0=x) == []


@pytest.mark.parametrize("x", [VDD_STRAP[0] + 1, VDD_STRAP[1] - 961])
def test_slice_just_off_the_strap_fails(tmp_path, x):
    assert checked(tmp_path, far_0=x) == ["no embias_far_1 under a VDD strap"]


def test_pin_at_risk_beside_the_strap_fails(tmp_path):
    # One site to the left keeps both straps over the slice and moves A out from under VSS.
    faults = checked(tmp_path, near_0=6720)
    assert len(faults) == 1 and faults[0].startswith("embias_near_1/A at x 1.20 um")


def test_mirrored_slice_has_its_columns_mirrored():
    cell = straps.read_cells([LEF], 360)["embias_near_1"]
    found = straps.read_floorplan(FLOORPLAN).straps
    assert straps.columns_under(cell, 7200, "N", found) == {(240, "VDD"), (1200, "VSS")}
    assert straps.columns_under(cell, 7680, "FN", found) == {(1200, "VSS")}


def test_unplaced_cells_in_the_routed_def_fail():
    with pytest.raises(StrapError, match="unplaced"):
        straps.check(FLOORPLAN, [LEF])


def test_check_reports_fail_and_error(tmp_path, capsys):
    path = changed(tmp_path, ROUTED, "( 6720 10080 ) FS", "( 9600 10080 ) FS")
    assert straps.main(["check", "--def", str(path), "--lef", str(LEF)]) == 1
    assert straps.main(["check", "--def", str(tmp_path / "none.def"), "--lef", str(LEF)]) == 2
    assert straps.main(["check", "--def", str(ROUTED), "--lef", str(LEF)]) == 0
    assert "STRAPS PASS" in capsys.readouterr().out


# KIT DRC

def test_missing_gds_fails(tmp_path):
    assert straps.main(["drc", "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 2


def test_report_of_the_arrays_is_not_the_block():
    with pytest.raises(CheckError, match="embias_arrays"):
        arraycheck.read_report(CASES / "drc_clean.lyrdb", top=straps.TOP)


def test_deck_outside_the_kit_fails_for_the_block(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="not under PDK_ROOT"):
        arraycheck.run_deck(tmp_path / "x.gds", tmp_path / "drc", top=straps.TOP)
