# ---------------------------------------------------------------------------
# test_level.py  Substitute amplitude search and its runs
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ratwake import frontend, level, spice

CASES = Path(__file__).resolve().parent / "cases"


def square_law(gain):
    return lambda amplitude: gain * amplitude ** 2


def counted(measure):
    calls = []

    def wrapped(amplitude):
        calls.append(amplitude)
        return measure(amplitude)
    return wrapped, calls


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_square_law_found_within_tolerance():
    measure, calls = counted(square_law(17.0))
    found = level.search(measure, 0.0809, 0.0448)
    assert found["amplitude"] == pytest.approx(math.sqrt(0.0809 / 17.0), rel=0.006)
    assert found["output"] == pytest.approx(0.0809, rel=0.01)
    assert len(calls) == len(found["runs"]) <= level.RUNS


def test_linear_law_found_from_above_and_below():
    for start in (0.01, 0.4):
        found = level.search(lambda amplitude: 1.12 * amplitude, 0.0809, start)
        assert found["amplitude"] == pytest.approx(0.0809 / 1.12, rel=0.011)


def test_bending_law_found():
    # square law below 50 mV, linear above, as a ladder goes from small to large
    def measure(amplitude):
        knee = 0.05
        return 4.0 * amplitude ** 2 / knee if amplitude < knee else 4.0 * (2 * amplitude - knee)
    found = level.search(measure, 0.40, 0.02)
    assert measure(found["amplitude"]) == pytest.approx(0.40, rel=0.01)
    assert found["amplitude"] == pytest.approx(0.075, rel=0.01)


def test_tighter_tolerance_is_honoured():
    found = level.search(square_law(3.0), 0.2, 0.1, tolerance=1e-4, runs=12)
    assert found["output"] == pytest.approx(0.2, rel=1e-4)


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def test_first_step_assumes_square_law():
    assert level.next_amplitude([(0.04, 0.02)], 0.08) == pytest.approx(0.08)
    assert level.next_amplitude([(0.04, 0.08)], 0.02) == pytest.approx(0.02)


def test_bracket_uses_nearest_points_in_either_order():
    points = [(0.01, 0.001), (0.03, 0.009), (0.2, 0.4), (0.05, 0.025)]
    expected = 0.03 * (0.016 / 0.009) ** (1 / math.log(0.025 / 0.009, 0.05 / 0.03))
    assert level.next_amplitude(points, 0.016) == pytest.approx(expected, rel=1e-9)
    assert level.next_amplitude(points[::-1], 0.016) == pytest.approx(expected, rel=1e-9)


def test_extrapolation_limited_to_step():
    # a nearly flat output would otherwise ask for a huge amplitude
    points = [(0.01, 0.0100), (0.02, 0.0101)]
    assert level.next_amplitude(points, 1.0) == pytest.approx(0.02 * level.STEP_LIMIT)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_output_that_never_reaches_target_fails():
    def saturating(amplitude):
        return min(17.0 * amplitude ** 2, 0.05)
    with pytest.raises(ValueError, match="never bracketed"):
        level.search(saturating, 0.0809, 0.0448)


def test_falling_output_fails():
    with pytest.raises(ValueError, match="never bracketed"):
        level.search(lambda amplitude: 1e-4 / amplitude, 0.0809, 0.0448)
    with pytest.raises(ValueError, match="never bracketed"):
        level.search(lambda amplitude: 1e-2 / amplitude, 0.0809, 0.0448)


def test_bracket_in_wrong_order_fails():
    with pytest.raises(ValueError, match="does not rise"):
        level.next_amplitude([(0.03, 0.1), (0.05, 0.05)], 0.08)


def test_bad_output_fails():
    for value in (float("nan"), 0.0, -0.02, float("inf")):
        with pytest.raises(ValueError):
            level.search(lambda amplitude, value=value: value, 0.0809, 0.0448)


def test_bad_arguments_fail():
    measure = square_law(17.0)
    for target, start in ((0.0, 0.04), (-0.08, 0.04), (float("nan"), 0.04), (0.08, 0.0)):
        with pytest.raises(ValueError):
            level.search(measure, target, start)
    with pytest.raises(ValueError):
        level.search(measure, 0.08, 0.04, tolerance=0.0)
    with pytest.raises(ValueError):
        level.search(measure, 0.08, 0.04, runs=1)


def test_too_few_runs_fail_even_when_bracketed():
    with pytest.raises(ValueError, match="after 2 runs"):
        level.search(lambda amplitude: amplitude ** 3 + amplitude, 0.5, 0.01, runs=2)


# ---------------------------------------------------------------------------
# Substitute runs
# ---------------------------------------------------------------------------

def write_substitute(folder, pin_amplitude, ladder):
    time = np.arange(0, frontend.LEVEL_SUBSTITUTE_STOP + 1e-12, frontend.SUBSTITUTE_STEP)
    pin = pin_amplitude * np.sin(2 * math.pi * frontend.SUBSTITUTE_HZ * time + 0.3)
    settled = ladder(time)
    rows = "".join(f"{t:.9e} {v:.9e} {d:.9e}\n" for t, v, d in zip(time, pin, settled))
    (folder / "substitute.txt").write_text("time v(pin) ladder\n" + rows)


def fake_run(pin_amplitude, ladder):
    def run(deck, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        assert "xbba      vdd 0 vedp vedn vcm vbn voamp bba" in deck
        assert "wrdata substitute.txt v(pin) ladder" in deck
        write_substitute(folder, pin_amplitude, ladder)
        return {}
    return run


def test_substitute_run_reads_pin_and_settled_ladder(tmp_path, monkeypatch):
    def ladder(time):
        return 0.0809 * (1 - np.exp(-time / 4e-6))
    monkeypatch.setattr(spice, "run", fake_run(0.0713, ladder))
    run = frontend.measure_substitute_level(0.0721, 8760.0, "* h", "* n", tmp_path)
    assert run["pin_amplitude_v"] == pytest.approx(0.0713, rel=1e-3)
    assert run["ladder_v"] == pytest.approx(0.0809, rel=1e-3)
    assert run["source_amplitude_v"] == 0.0721


def test_substitute_run_refuses_moving_ladder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(0.07, lambda time: 1e3 * time))
    with pytest.raises(ValueError, match="still moving"):
        frontend.measure_substitute_level(0.07, 8760.0, "* h", "* n", tmp_path)


def test_substitute_run_refuses_garbled_and_missing_files(tmp_path, monkeypatch):
    def garbled(deck, folder, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        text = (CASES / "level_substitute_garbled.txt").read_text()
        (Path(folder) / "substitute.txt").write_text(text)
        return {}
    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(spice.SimulationError):
        frontend.measure_substitute_level(0.07, 8760.0, "* h", "* n", tmp_path / "garbled")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {})
    with pytest.raises(spice.SimulationError):
        frontend.measure_substitute_level(0.07, 8760.0, "* h", "* n", tmp_path / "missing")


# ---------------------------------------------------------------------------
# Deck options
# ---------------------------------------------------------------------------

def test_amplifier_load_replaces_capacitors():
    deck = frontend.carrier_deck("* h", "* n", -40, 16e-6, load=frontend.AMPLIFIER_LOAD,
                                 reltol=1e-5)
    assert "xbba      vdd 0 vedp vedn vcm vbn voamp bba" in deck
    assert "xload_p" not in deck and ".option reltol=1e-5\n" in deck
    default = frontend.carrier_deck("* h", "* n", -40, 16e-6)
    assert "xbba" not in default and ".option reltol=1e-4\n" in default
    assert f"xload_p   vedp 0 {frontend.LADDER_LOAD}" in default


def test_reltol_written_as_decks_write_it():
    assert frontend.reltol_text(1e-4) == "1e-4"
    assert frontend.reltol_text(2.5e-5) == "2.5e-5"
    for value in (0.0, 1.0, -1e-4):
        with pytest.raises(ValueError):
            frontend.reltol_text(value)
