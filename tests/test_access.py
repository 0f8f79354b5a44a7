import klayout.db as db
import pytest

from embias.layout import access, template
from embias.layout.access import AccessError
from embias.layout.c2 import Slice


def case(sites=4, pin_y=2000, track=1):
    s = template.build()
    b = Slice(db.Layout(), "case_cell", sites, s)
    b.frame()
    b.landing("A", s.vertical_track_x(track), pin_y)
    return b


def block(b, track, y=2105):
    """Another net's Metal1 pad over a track, level with the landing."""
    x = b.slice.vertical_track_x(track)
    b.rect("Metal1", x - 80, y - 300, x + 80, y + 300)


def test_one_landing_is_one_track():
    assert access.clear_tracks(case()) == {"A": [720]}


def test_bar_goes_to_the_right_hand_track_first():
    b = case()
    bar = access.second_track(b, "A")
    assert access.clear_tracks(b)["A"] == [720, 1200]
    assert (bar.left, bar.right, bar.top - bar.bottom) == (575, 1345, 210)


def test_bar_goes_left_when_the_right_is_taken():
    b = case()
    block(b, 2)
    access.second_track(b, "A")
    assert access.clear_tracks(b)["A"] == [240, 720]


def test_bar_goes_right_when_the_left_is_taken():
    b = case()
    block(b, 0)
    access.second_track(b, "A")
    assert access.clear_tracks(b)["A"] == [720, 1200]


def test_no_bar_when_both_sides_are_taken():
    b = case()
    block(b, 0)
    block(b, 2)
    with pytest.raises(AccessError, match="no Metal1 bar reaches a second Metal2 track"):
        access.second_track(b, "A")


def test_landing_inside_the_strap_keepout_has_nothing_to_grow_from():
    b = case(pin_y=400)
    with pytest.raises(AccessError, match="no clear Via1 point"):
        access.second_track(b, "A")


def test_bar_keeps_half_a_space_from_the_slice_edge():
    b = case(sites=2, track=0)
    access.second_track(b, "A")
    assert access.clear_tracks(b)["A"] == [240, 720]
    b = case(sites=1, track=0)
    with pytest.raises(AccessError, match="no Metal1 bar"):
        access.second_track(b, "A")


def test_second_tracks_leaves_supplies_alone():
    b = access.second_tracks(case())
    assert set(access.clear_tracks(b)) == {"A"} and len(b.pins["VDD"]) == 1
