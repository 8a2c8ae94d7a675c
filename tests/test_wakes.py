# ---------------------------------------------------------------------------
# test_wakes.py  Edge and pulse counting on known waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from ratwake import wakes


def square(times, rises, falls):
    values = np.zeros_like(times)
    for rise, fall in zip(rises, falls):
        values[(times >= rise) & (times < fall)] = 1.8
    return values


def test_crossing_interpolated():
    times = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.0, 1.8])
    assert wakes.crossings(times, values, 0.9) == pytest.approx([1.5])
    assert wakes.crossings(times, values, 0.9, rising=False) == []


def test_falling_not_taken_for_rising():
    times = np.linspace(0, 10, 1001)
    values = square(times, [2.0], [6.0])
    assert wakes.crossings(times, values, 0.9)[0] == pytest.approx(2.0, abs=0.011)
    assert wakes.crossings(times, values, 0.9, rising=False)[0] == pytest.approx(6.0, abs=0.011)


def test_windows_count_each_pulse_once():
    times = np.linspace(0, 10, 10001)
    values = square(times, [1.0, 5.5, 7.0], [1.5, 6.0, 7.5])
    edges = wakes.crossings(times, values, 0.9)
    assert wakes.count_in_windows(edges, [(0, 5), (5, 10)]) == [1, 2]
    assert wakes.count_in_windows(edges, [(5, 10), (0, 5)]) == [2, 1]


def test_first_pulse_width():
    times = np.linspace(0, 10, 10001)
    values = square(times, [1.0, 4.0], [1.5, 6.0])
    assert wakes.first_pulse_width(times, values, 0.9, after=0.0) == pytest.approx(0.5, abs=0.002)
    assert wakes.first_pulse_width(times, values, 0.9, after=2.0) == pytest.approx(2.0, abs=0.002)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        wakes.load_columns(tmp_path / "absent.txt", ["wu"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 x\n1 1 y\n")
    with pytest.raises(ValueError):
        wakes.load_columns(garbled, ["wu"])
    with pytest.raises(ValueError):
        wakes.first_pulse_width(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 0.9, 0.0)
    with pytest.raises(ValueError):
        wakes.count_in_windows([1.0], [(2.0, 1.0)])
