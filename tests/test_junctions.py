import re
from pathlib import Path

import klayout.db as db
import pytest

from embias import build
from embias.study import junctions
from embias.study.junctions import JunctionError, measure

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"
HEIGHT = 5040
RING_TOP, BAND_BOTTOM = 850, 2640   # nm
PWELL_HEIGHT_UM = 1.79
HEIGHT_UM = 5.04


def lef_width(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    assert found, f"no SIZE line in the LEF of {name}"
    return float(found.group(1))


def draw(path, name="leaf", width=2000, nbulay=None, nwell=None, boundary=True, extra=()):
    """A synthetic leaf in nm: nBuLay over the outline, the two NWell bands and a prBoundary by default."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layers = junctions.layers()

    def put(layer, box):
        cell.shapes(layout.layer(*layers[layer])).insert(box)

    for box in [db.Box(0, 0, width, HEIGHT)] if nbulay is None else nbulay:
        put("nBuLay", box)
    for box in [db.Box(0, 0, width, RING_TOP), db.Box(0, BAND_BOTTOM, width, HEIGHT)] if nwell is None else nwell:
        put("NWell", box)
    if boundary:
        put("prBoundary", db.Box(0, 0, width, HEIGHT))
    for layer, box in extra:
        put(layer, box)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def built():
    if not all((BUILT / f"{name}.gds").is_file() for name in junctions.LEAF_NAMES):
        build.build(ROOT / "build")
    return junctions.measure_leaves(junctions.LEAF_NAMES)


# BUILT LEAVES

def test_c2keeper_matches_the_outline(built):
    width = lef_width("embias_c2keeper_1")
    found = built["embias_c2keeper_1"].spice_parameters()
    assert found["aw"] == pytest.approx(width * PWELL_HEIGHT_UM * 1e-12, rel=1e-6)
    assert found["pw"] == pytest.approx(2 * width * 1e-6, rel=1e-6)
    assert found["ab"] == pytest.approx(width * HEIGHT_UM * 1e-12, rel=1e-6)
    assert found["pb"] == pytest.approx(2 * width * 1e-6, rel=1e-6)


def test_ringend_has_no_pwell_and_an_outer_left_side(built):
    width = lef_width("embias_ringend")
    found = built["embias_ringend"].spice_parameters()
    assert found["aw"] == 0
    assert found["pw"] == 0
    assert found["ab"] == pytest.approx(width * HEIGHT_UM * 1e-12, rel=1e-6)
    assert found["pb"] == pytest.approx((2 * width + HEIGHT_UM) * 1e-6, rel=1e-6)


def test_fill_continues_the_pwell_band_with_both_sides_shared(built):
    # One site of 0.48 um: only the top and bottom edges of each junction remain.
    found = built["embias_fill_1"].spice_parameters()
    assert found["aw"] == pytest.approx(0.48 * PWELL_HEIGHT_UM * 1e-12, rel=1e-6)
    assert found["pw"] == pytest.approx(2 * 0.48 * 1e-6, rel=1e-6)
    assert found["ab"] == pytest.approx(0.48 * HEIGHT_UM * 1e-12, rel=1e-6)
    assert found["pb"] == pytest.approx(2 * 0.48 * 1e-6, rel=1e-6)


def test_ringend_inside_a_row_loses_its_side():
    found = measure(BUILT / "embias_ringend.gds", outer_side="neither")
    assert found.substrate_perimeter_um == pytest.approx(2 * lef_width("embias_ringend"))


def test_every_c2_leaf_has_the_pwell_band(built):
    for name in ("embias_c2sutherland_1", "embias_c2vanberkel_1"):
        width = lef_width(name)
        assert built[name].pwell_area_um2 == pytest.approx(width * PWELL_HEIGHT_UM, rel=1e-6)
        assert built[name].pwell_perimeter_um == pytest.approx(2 * width, rel=1e-6)


# SYNTHETIC LEAVES

def test_plain_leaf(tmp_path):
    found = measure(draw(tmp_path / "leaf.gds"))
    assert found.cell == "leaf"
    assert found.pwell_area_um2 == pytest.approx(2.0 * PWELL_HEIGHT_UM)
    assert found.pwell_perimeter_um == pytest.approx(4.0)
    assert found.substrate_area_um2 == pytest.approx(2.0 * HEIGHT_UM)
    assert found.substrate_perimeter_um == pytest.approx(4.0)


def test_nwell_notch_adds_its_sides(tmp_path):
    notch = ("NWell", db.Box(1000, BAND_BOTTOM - 200, 1200, BAND_BOTTOM))
    found = measure(draw(tmp_path / "leaf.gds", extra=[notch]))
    assert found.pwell_area_um2 == pytest.approx(2.0 * PWELL_HEIGHT_UM - 0.04)
    assert found.pwell_perimeter_um == pytest.approx(4.4)
    assert found.substrate_area_um2 == pytest.approx(2.0 * HEIGHT_UM)
    assert found.substrate_perimeter_um == pytest.approx(4.0)


def test_edge_one_unit_inside_the_boundary_counts(tmp_path):
    short = 1999
    path = draw(tmp_path / "leaf.gds", nbulay=[db.Box(0, 0, short, HEIGHT)],
                nwell=[db.Box(0, 0, short, RING_TOP), db.Box(0, BAND_BOTTOM, short, HEIGHT)])
    found = measure(path)
    assert found.pwell_perimeter_um == pytest.approx(2 * 1.999 + PWELL_HEIGHT_UM)
    assert found.substrate_perimeter_um == pytest.approx(2 * 1.999 + HEIGHT_UM)


def asymmetric(tmp_path, name="leaf"):
    """Full-height NWell on the left 0.5 um, so the PWell touches only the right side."""
    nwell = [db.Box(0, 0, 500, HEIGHT), db.Box(0, 0, 2000, RING_TOP), db.Box(0, BAND_BOTTOM, 2000, HEIGHT)]
    return draw(tmp_path / f"{name}.gds", name=name, nwell=nwell)


def test_outer_side_in_both_orders(tmp_path):
    path = asymmetric(tmp_path)
    left = measure(path, outer_side="left")
    right = measure(path, outer_side="right")
    assert left.pwell_perimeter_um == pytest.approx(2 * 1.5 + PWELL_HEIGHT_UM)
    assert right.pwell_perimeter_um == pytest.approx(2 * 1.5 + 2 * PWELL_HEIGHT_UM)
    assert left.substrate_perimeter_um == pytest.approx(4.0 + HEIGHT_UM)
    assert right.substrate_perimeter_um == pytest.approx(4.0 + HEIGHT_UM)
    assert measure(path, outer_side="both").substrate_perimeter_um == pytest.approx(4.0 + 2 * HEIGHT_UM)
    assert measure(path).pwell_perimeter_um == pytest.approx(left.pwell_perimeter_um)


def test_ringend_name_sets_the_outer_side(tmp_path):
    found = measure(asymmetric(tmp_path, "embias_ringend"))
    assert found.substrate_perimeter_um == pytest.approx(4.0 + HEIGHT_UM)


def test_shape_past_an_abutting_side_fails(tmp_path):
    path = draw(tmp_path / "leaf.gds", extra=[("NWell", db.Box(-1, 0, 0, RING_TOP))])
    with pytest.raises(JunctionError, match="past the left side"):
        measure(path)
    found = measure(path, outer_side="left")
    assert found.substrate_perimeter_um == pytest.approx(4.0 + 0.002 + HEIGHT_UM)


# ERRORS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(JunctionError, match="no GDS file"):
        measure(tmp_path / "missing.gds")


def test_garbled_gds_fails(tmp_path):
    whole = draw(tmp_path / "leaf.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(JunctionError, match="cannot read"):
        measure(garbled)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(JunctionError, match="no cell embias_c2keeper_1"):
        measure(draw(tmp_path / "leaf.gds"), "embias_c2keeper_1")


def test_leaf_without_boundary_fails(tmp_path):
    with pytest.raises(JunctionError, match="no prBoundary"):
        measure(draw(tmp_path / "leaf.gds", boundary=False))


def test_leaf_with_a_stepped_boundary_fails(tmp_path):
    path = draw(tmp_path / "leaf.gds", extra=[("prBoundary", db.Box(0, HEIGHT, 100, HEIGHT + 100))])
    with pytest.raises(JunctionError, match="not a single rectangle"):
        measure(path)


def test_leaf_without_nbulay_fails(tmp_path):
    with pytest.raises(JunctionError, match="no nBuLay"):
        measure(draw(tmp_path / "leaf.gds", nbulay=[]))


def test_unknown_outer_side_fails(tmp_path):
    with pytest.raises(JunctionError, match="outer side"):
        measure(draw(tmp_path / "leaf.gds"), outer_side="top")


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "leaf.gds")))
    layout.create_cell("other")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(JunctionError, match="2 top cells"):
        measure(path)
    assert measure(path, "leaf").pwell_perimeter_um == pytest.approx(4.0)


# COMMAND LINE

def test_command_line_prints_each_leaf(tmp_path, capsys):
    draw(tmp_path / "leaf.gds")
    assert junctions.main(["leaf", "--gds", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["leaf", "3.5800", "4.000", "10.0800", "4.000"]


def test_command_line_fails_on_a_missing_leaf(tmp_path, capsys):
    draw(tmp_path / "leaf.gds")
    assert junctions.main(["leaf", "absent", "--gds", str(tmp_path)]) == 2
    assert "absent.gds" in capsys.readouterr().err
