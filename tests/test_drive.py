import shutil
from pathlib import Path

import pytest

from embias.models import characterise, drive, libertytables

CASE = Path(__file__).parent / "cases" / "drive_tt.lib"
CELLS = ["embias_c2one_1", "embias_c2two_1", "embias_c2three_1"]


def variant(tmp_path, old, new, name="embias_tt.lib", count=1):
    text = CASE.read_text()
    assert text.count(old) >= count
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


def run(tmp_path, *paths):
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    for path in paths:
        shutil.copy(path, folder / (path.name if path.name.startswith("embias_") else "embias_tt.lib"))
    return drive.main(["--lib", str(folder), "--cells", *CELLS])


# SPREAD

def test_case_spreads_are_the_hand_figures():
    library = libertytables.read(CASE)
    spreads = drive.largest_load_spreads(library, CELLS)
    assert len(spreads) == 4
    rise = [item for item in spreads if item.edge == "rise"]
    fall = [item for item in spreads if item.edge == "fall"]
    assert rise[0].share == pytest.approx(1.25 / 1.20 - 1)
    assert fall[0].share == pytest.approx(0.94 / 0.90 - 1)
    assert (rise[0].fastest, rise[0].slowest) == ("embias_c2one_1", "embias_c2three_1")


def test_slower_pin_is_taken(tmp_path):
    # B slower than A on the fastest cell narrows the spread.
    path = variant(tmp_path, '"0.070, 0.8900", "0.080, 0.8900"', '"0.070, 0.9100", "0.080, 0.9100"')
    fall = [item for item in drive.largest_load_spreads(libertytables.read(path), CELLS) if item.edge == "fall"]
    assert fall[0].by_cell["embias_c2one_1"] == pytest.approx(0.91)


@pytest.mark.parametrize("value, verdict", [("0.9455", 1), ("0.9445", 0)])
def test_limit_just_past_and_just_inside(tmp_path, value, verdict):
    path = variant(tmp_path, '"0.070, 0.9400", "0.080, 0.9400"', f'"0.070, {value}", "0.080, {value}"')
    assert run(tmp_path, path) == verdict


@pytest.mark.parametrize("slow", ["embias_c2one_1", "embias_c2three_1"])
def test_worst_found_in_either_order(tmp_path, slow):
    # The 5.6 percent outlier is placed on the first cell or on the last.
    figure = "1.2000" if slow == "embias_c2one_1" else "1.2500"
    path = variant(tmp_path, f'"0.070, {figure}", "0.080, {figure}"', '"0.070, 1.3300", "0.080, 1.3300"')
    library = libertytables.read(path)
    rise = [item for item in drive.largest_load_spreads(library, CELLS) if item.edge == "rise"][0]
    assert rise.slowest == slow
    assert rise.share > drive.SPREAD_LIMIT
    assert run(tmp_path, path) == 1


def test_spread_at_one_input_transition_fails(tmp_path):
    path = variant(tmp_path, '"0.080, 0.9400"', '"0.080, 0.9600"')
    assert run(tmp_path, path) == 1


# MAX CAPACITANCE

def test_max_capacitance_differing_between_libraries_fails(tmp_path):
    first = variant(tmp_path, "max_capacitance : 0.3;", "max_capacitance : 0.3;")
    second = variant(tmp_path, "max_capacitance : 0.3;", "max_capacitance : 0.25;", name="embias_ss.lib")
    assert run(tmp_path, first, second) == 1


def test_max_capacitance_differing_between_cells_fails(tmp_path):
    path = variant(tmp_path, "max_capacitance : 0.3;", "max_capacitance : 0.29;")
    assert run(tmp_path, path) == 1


def test_missing_max_capacitance_is_an_error(tmp_path):
    path = variant(tmp_path, "max_capacitance : 0.3;", "")
    assert run(tmp_path, path) == 2


# INPUTS

def test_case_passes(tmp_path):
    assert run(tmp_path, CASE) == 0


def test_no_library_is_an_error(tmp_path):
    assert run(tmp_path) == 2


def test_garbled_library_is_an_error(tmp_path):
    path = variant(tmp_path, "values (", "values ((")
    assert run(tmp_path, path) == 2


def test_missing_cell_is_an_error(tmp_path):
    path = variant(tmp_path, "cell (embias_c2two_1)", "cell (embias_c2other_1)")
    with pytest.raises(libertytables.LibertyError):
        drive.report(libertytables.read(path), [path], CELLS)


def test_one_cell_is_no_spread():
    with pytest.raises(drive.DriveError):
        drive.spread(libertytables.read(CASE), CELLS[:1], "rise", 0.05, 0.3)


# RESETTABLE AND PLUS CELLS

VARIANTS = CASE.parent / "drive_variants_tt.lib"


@pytest.mark.parametrize("slow_rise, rise", [("1.2200", 1.22), ("1.1800", 1.20)])
def test_reset_input_is_taken_when_it_is_the_slowest(tmp_path, slow_rise, rise):
    path = tmp_path / "variants.lib"
    path.write_text(VARIANTS.read_text().replace('"0.070, 1.2200", "0.080, 1.2200"',
                                                 f'"0.070, {slow_rise}", "0.080, {slow_rise}"'))
    library = libertytables.read(path)
    assert drive.output_transition(library, "embias_c2resetcase_1", "rise", 0.02, 0.3) == pytest.approx(rise)
    assert drive.output_transition(library, "embias_c2resetcase_1", "fall", 0.02, 0.3) == pytest.approx(0.93)


def test_input_with_a_rise_arc_only_counts_for_the_rise():
    library = libertytables.read(VARIANTS)
    assert drive.output_transition(library, "embias_c2pluscase_1", "rise", 0.02, 0.3) == pytest.approx(1.23)
    assert drive.output_transition(library, "embias_c2pluscase_1", "fall", 0.02, 0.3) == pytest.approx(0.91)


def test_cell_without_a_falling_output_is_an_error():
    with pytest.raises(drive.DriveError, match="no input moves Q with a fall_transition table"):
        drive.output_transition(libertytables.read(VARIANTS), "embias_c2risecase_1", "fall", 0.02, 0.3)


def test_every_cell_is_held_to_the_spread_or_left_out_with_a_reason():
    assert set(drive.DRIVE_CELLS) | set(drive.LEFT_OUT) == set(characterise.CELLS)
    assert not set(drive.DRIVE_CELLS) & set(drive.LEFT_OUT)
    assert all(reason.strip() for reason in drive.LEFT_OUT.values())
    assert {"embias_c2reset_1", "embias_c2plus_1"} <= set(drive.DRIVE_CELLS)


# WHEN ARCS

WHEN_ARC = '''      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        rise_transition (delay_template) {
          values ("0.070, VALUE", "0.080, VALUE");
        }
      }
'''


def with_when_arc(tmp_path, value):
    text = CASE.read_text()
    first = text.index("      timing () {")
    path = tmp_path / "when.lib"
    path.write_text(text[:first] + WHEN_ARC.replace("VALUE", value) + text[first:])
    return libertytables.read(path)


@pytest.mark.parametrize("value", ["1.1000", "1.3000"])
def test_default_arc_is_taken_beside_a_when_arc(tmp_path, value):
    library = with_when_arc(tmp_path, value)
    assert [arc.when for arc in library.cell("embias_c2one_1").pin("Q").timings] == ["B", None, None]
    assert drive.output_transition(library, "embias_c2one_1", "rise", 0.02, 0.3) == pytest.approx(1.20)
