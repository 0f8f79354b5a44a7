from dataclasses import replace

import pytest

from embias.layout.rules import load
from embias.layout.template import TemplateError, build, check


@pytest.fixture(scope="module")
def real_rules():
    return load()


@pytest.fixture(scope="module")
def real_slice(real_rules):
    return build(real_rules)


# REAL TABLE

def test_real_slice_numbers(real_slice):
    assert real_slice.height == 5040
    assert real_slice.site == 480
    assert real_slice.nwell_band >= 2400
    assert real_slice.ringend_width == 1440


def test_bias_tracks_sit_in_their_wells(real_slice):
    assert real_slice.iso_bottom <= real_slice.vbn_y <= real_slice.iso_top
    assert real_slice.nwell_bottom <= real_slice.vbp_y <= real_slice.height


# ROUTING GRID

@pytest.mark.parametrize("index", range(13))
def test_horizontal_tracks_from_row_bottom(real_slice, index):
    assert real_slice.track_y(index) == index * 420


@pytest.mark.parametrize("index", range(11))
def test_vertical_tracks_from_site_edge(real_slice, index):
    assert real_slice.vertical_track_x(index) == 240 + index * 480


def test_top_track_on_row_edge(real_slice):
    assert real_slice.track_y(12) == real_slice.height


# REFUSED SLICES

def test_band_just_under_minimum(real_rules):
    with pytest.raises(TemplateError, match="2.395 um is under 2.4 um"):
        build(real_rules, nwell_band=2395)


def test_check_refuses_narrow_band(real_slice):
    with pytest.raises(TemplateError, match="is under 2.4 um"):
        check(replace(real_slice, nwell_bottom=real_slice.height - 2395))


def test_height_off_metal1_pitch(real_rules):
    with pytest.raises(TemplateError, match="not a whole number of Metal1 pitches"):
        build(real_rules, height=12 * 420 + 210)


def test_height_too_small_for_isolated_active(real_rules):
    # Ten pitches leave 0.17 um of isolated region, under the 0.30 um of a contacted active.
    with pytest.raises(TemplateError, match="isolated region 0.17 um cannot hold a contacted active"):
        build(real_rules, height=10 * 420)


def test_vbn_track_outside_the_isolated_region_fails(monkeypatch):
    from embias.layout import template
    monkeypatch.setattr(template, "VBN_TRACK", 2)
    with pytest.raises(template.TemplateError, match="VBN track"):
        template.build()


def test_vbp_track_outside_the_nwell_band_fails(monkeypatch):
    from embias.layout import template
    monkeypatch.setattr(template, "VBP_TRACK", 6)
    with pytest.raises(template.TemplateError, match="VBP track"):
        template.build()
