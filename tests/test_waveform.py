import numpy as np
import pytest

from embias.models import spiceraw, waveform
from embias.models.spiceraw import RawError
from embias.models.waveform import WaveformError

TIME = np.linspace(0.0, 10e-9, 1001)


def ramp(start, duration, rising=True, swing=1.2):
    share = np.clip((TIME - start) / duration, 0.0, 1.0)
    return swing * (share if rising else 1.0 - share)


def write_raw(path, names, table, points=None, flags="real"):
    rows, columns = table.shape
    lines = ["Title: case", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {columns}", f"No. Points: {rows if points is None else points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


# CROSSINGS

def test_rising_crossing_of_a_ramp():
    at = waveform.crossing(TIME, ramp(1e-9, 2e-9), 0.6, 0.0, 10e-9, rising=True)
    assert at == pytest.approx(2e-9, abs=1e-15)


def test_falling_crossing_ignores_a_rising_one():
    value = ramp(1e-9, 1e-9) - ramp(5e-9, 1e-9)
    assert waveform.crossing(TIME, value, 0.3, 0.0, 10e-9, rising=False) == pytest.approx(5.75e-9, abs=1e-15)
    assert waveform.crossing(TIME, value, 0.3, 0.0, 10e-9, rising=True) == pytest.approx(1.25e-9, abs=1e-15)


def test_crossing_outside_the_window_fails():
    with pytest.raises(WaveformError, match="no rising crossing"):
        waveform.crossing(TIME, ramp(6e-9, 1e-9), 0.6, 0.0, 5e-9, rising=True)


def test_level_never_reached_fails():
    with pytest.raises(WaveformError):
        waveform.crossing(TIME, ramp(1e-9, 1e-9, swing=0.59), 0.6, 0.0, 10e-9, rising=True)


def test_window_without_points_fails():
    with pytest.raises(WaveformError, match="fewer than two points"):
        waveform.crossing(TIME, ramp(1e-9, 1e-9), 0.6, 3.0001e-9, 3.0002e-9, rising=True)


def test_delay_and_transition_of_two_ramps():
    stimulus = ramp(1e-9, 1e-9)
    response = ramp(2e-9, 2e-9, rising=False)
    delay, transition = waveform.delay_and_transition(TIME, stimulus, response, 1.2, 0.0, 10e-9,
                                                      rising_in=True, rising_out=False)
    assert delay == pytest.approx(1.5e-9, abs=1e-15)
    assert transition == pytest.approx(1.2e-9, abs=1e-15)


def test_swapped_edge_sense_fails():
    stimulus = ramp(1e-9, 1e-9)
    response = ramp(2e-9, 2e-9, rising=False)
    with pytest.raises(WaveformError):
        waveform.delay_and_transition(TIME, stimulus, response, 1.2, 0.0, 10e-9, rising_in=True, rising_out=True)


# INTEGRALS AND SETTLING

def test_integral_of_a_ramp_between_points():
    value = ramp(0.0, 10e-9)
    assert waveform.integral(TIME, value, 2.5e-9, 7.505e-9) == pytest.approx(
        1.2 * (7.505e-9 ** 2 - 2.5e-9 ** 2) / 2 / 10e-9, rel=1e-9)


def test_integral_past_the_run_fails():
    with pytest.raises(WaveformError):
        waveform.integral(TIME, ramp(0.0, 1e-9), 5e-9, 10.1e-9)


def test_settled_just_inside_and_just_past_the_tolerance():
    value = np.full_like(TIME, 1.2 - 0.0119)
    assert waveform.settled(TIME, value, 1.2, 1.2, 5e-9)
    value = np.full_like(TIME, 1.2 - 0.0121)
    assert not waveform.settled(TIME, value, 1.2, 1.2, 5e-9)


# RAW FILES

def test_raw_file_round_trip(tmp_path):
    table = np.column_stack([TIME, ramp(1e-9, 1e-9)])
    vectors = spiceraw.read(write_raw(tmp_path / "a.raw", ["time", "v(q_0)"], table), ["time", "v(q_0)"])
    assert np.array_equal(vectors["v(q_0)"], table[:, 1])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="no raw file"):
        spiceraw.read(tmp_path / "none.raw")


def test_truncated_raw_file_fails(tmp_path):
    table = np.column_stack([TIME, ramp(1e-9, 1e-9)])
    path = write_raw(tmp_path / "a.raw", ["time", "v(q_0)"], table)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawError, match="bytes of data"):
        spiceraw.read(path)


def test_text_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: case\nValues:\n0 0\n")
    with pytest.raises(RawError, match="not an ngspice binary raw file"):
        spiceraw.read(path)


def test_garbled_point_count_fails(tmp_path):
    table = np.column_stack([TIME, ramp(1e-9, 1e-9)])
    path = write_raw(tmp_path / "a.raw", ["time", "v(q_0)"], table, points="many")
    with pytest.raises(RawError, match="garbled"):
        spiceraw.read(path)


def test_raw_file_without_an_expected_vector_fails(tmp_path):
    table = np.column_stack([TIME, ramp(1e-9, 1e-9)])
    path = write_raw(tmp_path / "a.raw", ["time", "v(q_0)"], table)
    with pytest.raises(RawError, match="lacks i\\(vvdd_0\\)"):
        spiceraw.read(path, ["time", "i(vvdd_0)"])


def test_raw_file_with_a_nan_fails(tmp_path):
    table = np.column_stack([TIME, ramp(1e-9, 1e-9)])
    table[5, 1] = np.nan
    with pytest.raises(RawError, match="not finite"):
        spiceraw.read(write_raw(tmp_path / "a.raw", ["time", "v(q_0)"], table))
