from pathlib import Path

import pytest

from embias.layout import arraycheck
from embias.layout.arraycheck import CheckError, read_report

CASES = Path(__file__).parent / "cases"


def test_clean_report_has_no_markers():
    assert read_report(CASES / "drc_clean.lyrdb") == {}


def test_one_marker_is_counted():
    assert read_report(CASES / "drc_one_marker.lyrdb") == {"R.7": 1}


def test_missing_report_fails():
    with pytest.raises(CheckError, match="not found"):
        read_report(CASES / "no_such_report.lyrdb")


def test_garbled_report_fails():
    with pytest.raises(CheckError, match="cannot be read"):
        read_report(CASES / "drc_garbled.lyrdb")


def test_report_of_another_cell_fails():
    with pytest.raises(CheckError, match="nokit_top"):
        read_report(CASES / "drc_other_top.lyrdb")


def test_cut_short_report_fails():
    with pytest.raises(CheckError, match="fewer than"):
        read_report(CASES / "drc_short.lyrdb")


def test_deck_outside_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="not under PDK_ROOT"):
        arraycheck.run_deck(tmp_path / "x.gds", tmp_path / "drc")
