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


CRASH_LOG = ("20-Dec-2026 18:00:30 | ERROR   | sg13g2_maximal generated an exception: Command 'klayout -b -r "
             "'/kit/sg13g2_maximal.drc' -rd tables=\"sg13g2_maximal\"' returned non-zero exit status 11.\n"
             "20-Dec-2026 18:01:47 | INFO    | Total DRC Run time: 100.49 seconds\n")


def test_a_crashed_table_is_found_in_the_runner_log():
    assert arraycheck.crashed_tables(CRASH_LOG) == ["sg13g2_maximal (returned non-zero exit status 11)"]


def test_a_table_that_failed_without_an_exit_status_is_found_too():
    log = "20-Dec-2026 18:00:30 | ERROR   | nwell generated an exception: worker died\n"
    assert arraycheck.crashed_tables(log) == ["nwell (no exit status)"]


def test_a_clean_log_has_no_crashed_table():
    assert arraycheck.crashed_tables("20-Dec-2026 14:41:46 | INFO    | Total DRC Run time: 113.51 seconds\n") == []


def test_a_crashed_table_fails_the_run(monkeypatch, tmp_path):
    deck = tmp_path / arraycheck.DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    class Finished:
        returncode = 0
        stdout = CRASH_LOG
        stderr = ""

    run_dir = tmp_path / "run" / "drc"
    run_dir.mkdir(parents=True)
    (run_dir / "x_full.lyrdb").write_text("")
    monkeypatch.setattr(arraycheck.subprocess, "run", lambda *args, **kwargs: Finished())
    with pytest.raises(CheckError, match="sg13g2_maximal"):
        arraycheck.run_deck(tmp_path / "x.gds", run_dir)
