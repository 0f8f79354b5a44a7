from pathlib import Path

import pytest

from embias.block import report
from embias.block.report import ReportError

from copies import changed

CASES = Path(__file__).parent / "cases"
DEF = CASES / "route_block.def"
LEF = CASES / "route_cells.lef"
LOG = CASES / "route_openroad.log"
CLEAN = CASES / "route_drt_clean.rpt"
STEPS = CASES / "route_steps.txt"


def judged(def_path=DEF, log=LOG, drc=CLEAN, steps=STEPS):
    return report.judge(def_path, [LEF], log, drc, steps)


# FIGURES

def test_figures_are_the_hand_sums():
    found, openroad, steps, faults = judged()
    # Two paths of 1.50 and 18.78 um on one net, 5.22 and 0.48 um on the other.
    assert found["wire_um"] == pytest.approx(25.98)
    assert found["vias"] == 4
    # Four ring-ends of 1.44 um and four keeper slices of 4.32 um, 5.04 um high, in a core of 19.20 by 10.08 um.
    assert found["area_um2"] == pytest.approx(116.1216)
    assert found["utilisation"] == pytest.approx(0.6)
    assert set(found["placements"].values()) == {1}
    assert found["masters"]["embias_fill_1"] == 3
    assert steps == [("read", 0.05), ("detailed_route", 1.5)]
    assert faults == []


def test_starred_point_repeats_the_last_coordinate():
    length, vias = report.path_length("( 100 200 ) ( * 700 ) ( 400 * )")
    assert (length, vias) == (800, 0)


def test_a_via_adds_no_length():
    assert report.path_length("( 100 200 ) Via1_XY") == (0, 1)


def test_unknown_path_words_are_an_error():
    with pytest.raises(ReportError, match="cannot read"):
        report.path_length("( 100 200 ) ( 300 * ) TAPER Via1")


# ROWS

def test_a_row_of_fill_between_ring_ends_is_a_fault(tmp_path):
    # The second row loses both slices and keeps fill alone.
    path = changed(tmp_path, DEF, "second embias_c2keeper_1", "second embias_fill_1")
    path = changed(tmp_path, path, "fourth embias_c2keeper_1", "fourth embias_fill_1")
    _, _, _, faults = judged(def_path=path)
    assert any("ROW_1" in fault and "ROW_0" not in fault for fault in faults)


def test_a_slice_on_the_last_site_of_a_row_counts(tmp_path):
    # The last site of the second row starts at 1200 + 39 x 480 nm, an odd site.
    path = changed(tmp_path, DEF, "fourth embias_c2keeper_1 + PLACED ( 10320 6040 )", "fourth embias_c2keeper_1 + PLACED ( 19920 6040 )")
    assert judged(def_path=path)[3] == []


def test_a_slice_just_past_the_row_end_does_not_count(tmp_path):
    path = changed(tmp_path, DEF, "fourth embias_c2keeper_1 + PLACED ( 10320 6040 )", "fourth embias_c2keeper_1 + PLACED ( 20400 6040 )")
    assert judged(def_path=path)[3] == ["no slice at odd sites of FS rows"]


def test_no_slice_at_even_sites_of_n_rows_is_a_fault(tmp_path):
    path = changed(tmp_path, DEF, "third embias_c2keeper_1 + PLACED ( 7920 1000 )", "third embias_c2keeper_1 + PLACED ( 8400 1000 )")
    assert judged(def_path=path)[3] == ["no slice at even sites of N rows"]


def test_a_cell_without_a_view_is_an_error(tmp_path):
    path = changed(tmp_path, DEF, "first embias_c2keeper_1", "first embias_c2nokit_1")
    with pytest.raises(ReportError, match="embias_c2nokit_1"):
        judged(def_path=path)


# ROUTING

def test_an_unrouted_net_is_a_fault(tmp_path):
    path = changed(tmp_path, DEF, """      + ROUTED Metal2 ( 6000 3180 ) ( * 8400 )
      NEW Metal2 ( 6000 8400 ) ( 5520 * )
      NEW Metal1 ( 6000 3180 ) Via1_XY
      NEW Metal1 ( 5520 8400 ) Via1_XY ;""", "      ;")
    log = changed(tmp_path, LOG, "Total wire length = 26 um.", "Total wire length = 20.3 um.")
    faults = judged(def_path=path, log=log)[3]
    assert faults == ["unrouted nets: middle"]


def test_the_last_violation_count_is_judged(tmp_path):
    log = changed(tmp_path, LOG, "Number of violations = 0.", "Number of violations = 1.")
    assert any("1 detailed-route violations" in fault for fault in judged(log=log)[3])


def test_a_marker_in_the_router_report_is_a_fault():
    faults = judged(drc=CASES / "route_drt_marker.rpt")[3]
    assert any("1 in" in fault for fault in faults)


# AGREEMENT WITH OPENROAD

@pytest.mark.parametrize("theirs, agrees", [("25.5", True), ("25.4", False), ("26.5", True), ("26.6", False)])
def test_wire_length_agrees_within_the_share(tmp_path, theirs, agrees):
    # Ours is 25.98 um; 2 percent of OpenROAD's figure either side.
    log = changed(tmp_path, LOG, "Total wire length = 26 um.", f"Total wire length = {theirs} um.")
    faults = judged(log=log)[3]
    assert (not any("wire length" in fault for fault in faults)) == agrees


@pytest.mark.parametrize("theirs", ["58", "232"])
def test_a_factor_of_two_in_area_is_caught_both_ways(tmp_path, theirs):
    log = changed(tmp_path, LOG, "Design area 116 um^2", f"Design area {theirs} um^2")
    assert any("cell area" in fault for fault in judged(log=log)[3])


# UNREADABLE INPUT

def test_a_cut_off_def_is_an_error(tmp_path):
    path = tmp_path / "cut.def"
    path.write_text(DEF.read_text().split("NETS 2 ;")[0])
    with pytest.raises(ReportError, match="cut off"):
        judged(def_path=path)


def test_a_section_count_that_disagrees_is_an_error(tmp_path):
    path = changed(tmp_path, DEF, "COMPONENTS 11 ;", "COMPONENTS 12 ;")
    with pytest.raises(ReportError, match="declares 12"):
        judged(def_path=path)


def test_a_log_without_the_router_figures_is_an_error(tmp_path):
    log = changed(tmp_path, LOG, "Total wire length = 26 um.", "")
    with pytest.raises(ReportError, match="wire length"):
        judged(log=log)


@pytest.mark.parametrize("which", ["def_path", "log", "drc", "steps"])
def test_a_missing_file_is_an_error(tmp_path, which):
    with pytest.raises(ReportError, match="no "):
        judged(**{which: tmp_path / "absent"})


def test_a_garbled_step_line_is_an_error(tmp_path):
    steps = changed(tmp_path, STEPS, "read 0.05", "read fast")
    with pytest.raises(ReportError, match="cannot read"):
        judged(steps=steps)


def test_the_command_fails_on_a_fault(tmp_path):
    log = changed(tmp_path, LOG, "Number of violations = 0.", "Number of violations = 2.")
    status = report.main(["--def", str(DEF), "--lef", str(LEF), "--log", str(log), "--drc", str(CLEAN),
                          "--steps", str(STEPS), "--out", str(tmp_path / "report.txt")])
    assert status == 1
    assert (tmp_path / "report.txt").read_text().rstrip().endswith("BLOCK FAIL")
