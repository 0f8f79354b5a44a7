import klayout.db as db
import pytest

from embias.layout import c2, c2variants, leaves, template

SUPPLIES = {"VDD", "VSS", "VBN", "VBP"}


@pytest.fixture(scope="module")
def built():
    slice_ = template.build()
    cells = {}
    for name, draw in leaves.LEAVES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cells[name] = draw(layout, slice_)
    return slice_, cells


def test_every_leaf_is_whole_sites_of_one_height(built):
    slice_, cells = built
    for builder in cells.values():
        assert builder.width % slice_.site == 0
        assert builder.cell.bbox().top <= slice_.height + slice_.rail_half
        assert builder.height == slice_.height


def test_c2_pins_are_the_schematic_ports(built):
    _, cells = built
    for name in ("embias_c2sutherland_1", "embias_c2vanberkel_1", "embias_c2keeper_1"):
        assert set(cells[name].pins) == {"A", "B", "Q"} | SUPPLIES


def test_reset_and_plus_pins_are_the_schematic_ports(built):
    _, cells = built
    assert set(cells["embias_c2reset_1"].pins) == {"A", "B", "RN", "Q"} | SUPPLIES
    assert set(cells["embias_c2plus_1"].pins) == {"A", "B", "Q"} | SUPPLIES


def test_reset_slice_fits_the_area_goal(built):
    # 27.216 um2 is 11.25 sites of 0.48 um by 5.04 um.
    slice_, cells = built
    assert cells["embias_c2reset_1"].width * slice_.height <= 27.216e6


def test_reset_and_plus_gates_are_the_schematic_widths(built):
    _, cells = built
    reset = [(g[0], g[3]) for g in cells["embias_c2reset_1"].gates]
    assert reset == [("nQ", 780), ("Q", 150), ("A", 870), ("B", 870), ("RN", 870)]
    assert cells["embias_c2reset_1"].p_widths == [1120, 150, 1600, 1600, 1120]
    plus = [(g[0], g[3]) for g in cells["embias_c2plus_1"].gates]
    assert plus == [("nQ", 740), ("A", 580), ("Q", 360), ("B", 580)]
    assert cells["embias_c2plus_1"].p_widths == [1120, 1120, 400, 400]


def test_fill_is_one_site_of_supplies_and_wells_only(built):
    slice_, cells = built
    fill = cells["embias_fill_1"]
    assert set(fill.pins) == SUPPLIES
    assert fill.width == slice_.site
    for layer in ("Activ", "GatPoly", "Cont", "Via1", "Metal2"):
        assert fill.cell.shapes(fill.index(layer)).is_empty(), layer


def test_ringend_carries_only_supplies(built):
    slice_, cells = built
    ringend = cells["embias_ringend"]
    assert set(ringend.pins) == SUPPLIES
    assert ringend.width == slice_.ringend_width


@pytest.mark.parametrize("size", [c2.SUTHERLAND, c2.VANBERKEL, c2.KEEPER, c2variants.PLUS])
def test_levels_sit_between_the_strips(size):
    slice_ = template.build()
    levels = c2.levels(slice_, size.nmos)
    assert levels.low_pad < slice_.iso_bottom
    assert slice_.iso_bottom + size.nmos < levels.middle[0] < levels.middle[2] < slice_.pmos_bottom
    assert slice_.pmos_bottom + c2.PMOS_OUT < levels.high_pad < levels.high_strap < slice_.height


@pytest.mark.parametrize("size", [c2.SUTHERLAND, c2.VANBERKEL, c2.KEEPER, c2variants.PLUS])
def test_output_inverter_is_within_ten_percent_of_the_kit_inverter(size):
    # sg13g2_inv_1 is 0.74 um NMOS and 1.12 um PMOS in the kit's netlist.
    assert abs(size.output_nmos / 740 - 1) <= 0.10
    assert abs(size.output_pmos / 1120 - 1) <= 0.10


def test_levels_never_drop_under_the_floor():
    slice_ = template.build()
    assert c2.levels(slice_, 150) == c2.levels(slice_, c2.LEVEL_FLOOR_NMOS)
    assert c2.levels(slice_, 620).middle[0] == c2.levels(slice_).middle[0] + 120


def test_keeper_is_drawn_at_its_schematic_length(built):
    _, cells = built
    keeper = cells["embias_c2keeper_1"]
    lengths = sorted({gate[2] - gate[1] for gate in keeper.gates})
    assert lengths == [130, c2.KEEPER.hold_length]


# NARROW GATES

def cont_enclosure(builder):
    """Least Activ enclosure of the diffusion contacts of a slice, in nm."""
    layout = builder.layout
    active = db.Region(builder.cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    contacts = db.Region(builder.cell.begin_shapes_rec(layout.layer(6, 0)))
    diffusion = contacts.interacting(active)
    least = None
    for contact in diffusion.each():
        box = contact.bbox()
        for grow in range(0, 200, 5):
            if not (db.Region(box.enlarged(grow, grow)) - active).is_empty():
                break
        least = grow - 5 if least is None else min(least, grow - 5)
    return least


def test_every_diffusion_contact_keeps_its_enclosure(built):
    slice_, cells = built
    for name in ("embias_c2sutherland_1", "embias_c2vanberkel_1", "embias_c2keeper_1"):
        assert cont_enclosure(cells[name]) >= slice_.rules.nm("activ_enclose_cont"), name


def test_node_beside_a_narrow_gate_is_widened():
    slice_ = template.build()
    wide = c2.Slice(db.Layout(), "wide", 20, slice_)
    narrow = c2.Slice(db.Layout(), "narrow", 20, slice_)
    _, _, wide_end = wide.strip("n", 0, ["VSS", ("A", 300), "x", ("B", 300), "y", ("C", 300), "z"])
    _, _, narrow_end = narrow.strip("n", 0, ["VSS", ("A", 300), "x", ("B", 150), "y", ("C", 300), "z"])
    assert narrow_end - wide_end == 2 * slice_.rules.nm("activ_enclose_cont")


def test_end_node_beside_a_narrow_gate_is_refused():
    builder = c2.Slice(db.Layout(), "end", 20, template.build())
    with pytest.raises(ValueError):
        builder.strip("n", 0, ["VSS", ("A", 300), "x", ("B", 150), "y"])


def test_partner_strip_widens_the_same_node():
    slice_ = template.build()
    builder = c2.Slice(db.Layout(), "pair", 20, slice_)
    tokens_n = ["VSS", ("A", 500), "x", ("B", 150), "y", ("C", 500), "z"]
    tokens_p = ["VDD", ("A", 700), "x", ("B", 700), "y", ("C", 700), "z"]
    _, gates_n, end_n = builder.strip("n", 0, tokens_n, tokens_p)
    _, gates_p, end_p = builder.strip("p", 0, tokens_p, tokens_n)
    assert [g[1:3] for g in gates_n] == [g[1:3] for g in gates_p] and end_n == end_p


def test_node_between_two_narrow_gates_is_refused():
    builder = c2.Slice(db.Layout(), "refused", 20, template.build())
    with pytest.raises(ValueError):
        builder.strip("n", 0, ["VSS", ("A", 150), "x", ("B", 150), "y"])


def test_strips_of_unequal_length_are_refused():
    builder = c2.Slice(db.Layout(), "unequal", 20, template.build())
    with pytest.raises(ValueError):
        builder.strip("n", 0, ["VSS", ("A", 300), "x"], ["VDD", ("A", 300), "x", ("B", 300), "y"])
