# ---------------------------------------------------------------------------
# test_frontend.py  Front-end measurement arithmetic
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ratwake import frontend, spice

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(pin)", "i(vprobe)", "ladder"]


def uneven_time(frequency, periods, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.01, 0.06, size=int(periods * 40)) / frequency
    return np.cumsum(steps)


# ---------------------------------------------------------------------------
# Amplitude and phase
# ---------------------------------------------------------------------------

def test_amplitude_of_uneven_sine_with_offset():
    time = uneven_time(433e6, 20)
    values = 0.57 + 0.0238 * np.sin(2 * math.pi * 433e6 * time + 0.4)
    assert frontend.amplitude(time, values, 433e6) == pytest.approx(0.0238, rel=1e-3)


def test_phasor_sign_follows_phase():
    time = uneven_time(1e6, 5)
    leading = frontend.phasor(time, np.cos(2 * math.pi * 1e6 * time + 0.5), 1e6)
    lagging = frontend.phasor(time, np.cos(2 * math.pi * 1e6 * time - 0.5), 1e6)
    assert math.atan2(leading.imag, leading.real) == pytest.approx(0.5, abs=1e-3)
    assert math.atan2(lagging.imag, lagging.real) == pytest.approx(-0.5, abs=1e-3)


def test_amplitude_refuses_less_than_a_period():
    time = np.linspace(0, 0.5e-9, 50)
    with pytest.raises(ValueError):
        frontend.amplitude(time, np.sin(2 * math.pi * 433e6 * time), 433e6)


def test_amplitude_refuses_mismatched_or_nan_input():
    time = uneven_time(433e6, 5)
    with pytest.raises(ValueError):
        frontend.amplitude(time, np.zeros(time.size - 1), 433e6)
    values = np.sin(2 * math.pi * 433e6 * time)
    values[7] = np.nan
    with pytest.raises(ValueError):
        frontend.amplitude(time, values, 433e6)


# ---------------------------------------------------------------------------
# Power, Rin and pin capacitance
# ---------------------------------------------------------------------------

def test_known_power_into_known_resistance():
    frequency, resistance, peak = 433e6, 12e3, 0.03
    time = uneven_time(frequency, 30)
    voltage = peak * np.sin(2 * math.pi * frequency * time)
    current = voltage / resistance
    power = frontend.mean_power(time, voltage, current, frequency)
    assert power == pytest.approx(peak ** 2 / (2 * resistance), rel=2e-3)
    assert frontend.input_resistance(peak, power) == pytest.approx(resistance, rel=2e-3)


def test_pin_capacitance_sign_and_size():
    frequency, capacitance, resistance = 433e6, 300e-15, 13e3
    omega = 2 * math.pi * frequency
    time = uneven_time(frequency, 30)
    voltage = 0.02 * np.sin(omega * time)
    current = voltage / resistance + capacitance * 0.02 * omega * np.cos(omega * time)
    v = frontend.phasor(time, voltage, frequency)
    i = frontend.phasor(time, current, frequency)
    assert frontend.pin_capacitance(v, i, frequency) == pytest.approx(capacitance, rel=5e-3)
    assert 1 / (i / v).real == pytest.approx(resistance, rel=5e-3)


def test_rin_refuses_no_power():
    with pytest.raises(ValueError):
        frontend.input_resistance(0.02, 0.0)
    with pytest.raises(ValueError):
        frontend.input_resistance(0.02, -1e-9)


# ---------------------------------------------------------------------------
# Loss, settling and pole
# ---------------------------------------------------------------------------

def test_loss_is_20_log_ratio_and_ordered():
    assert frontend.loss_db(0.02, 0.005) == pytest.approx(12.0412, abs=1e-3)
    assert frontend.loss_db(0.005, 0.02) == pytest.approx(-12.0412, abs=1e-3)


def test_loss_refuses_wrong_sign():
    with pytest.raises(ValueError):
        frontend.loss_db(0.02, -0.002)


def test_time_constant_of_known_exponential():
    time = np.sort(np.random.default_rng(5).uniform(0, 20e-6, 4000))
    values = 0.021 * (1 - np.exp(-(time - 1e-6).clip(0) / 3e-6))
    assert frontend.rise_time_constant(time, values, 1e-6, 0.021) == pytest.approx(3e-6, rel=1e-2)


def test_time_constant_refuses_output_that_never_rises():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(ValueError):
        frontend.rise_time_constant(time, np.zeros(100), 0.0, 0.02)


def test_settled_mean_accepts_flat_and_refuses_ramp():
    time = np.linspace(0, 16e-6, 2000)
    assert frontend.settled_mean(time, np.full(2000, 0.021), 1e-6) == pytest.approx(0.021)
    with pytest.raises(ValueError):
        frontend.settled_mean(time, time * 1e3, 1e-6)


# ---------------------------------------------------------------------------
# Match
# ---------------------------------------------------------------------------

def test_antenna_amplitude_for_available_power():
    amplitude = frontend.antenna_amplitude(-45)
    assert amplitude ** 2 / (8 * 50) == pytest.approx(10 ** (-4.5) * 1e-3, rel=1e-9)


def test_source_resistance_of_lossy_inductor_and_pad():
    omega = 2 * math.pi * 433e6
    series = 50 + omega * frontend.MATCH_INDUCTOR_H / 40
    reactance = omega * frontend.MATCH_INDUCTOR_H
    expected = (series ** 2 + reactance ** 2) / series
    assert frontend.source_resistance() == pytest.approx(expected, rel=1e-9)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        frontend.read_columns(tmp_path / "carrier.txt", NAMES)


def test_short_file_raises():
    with pytest.raises(spice.SimulationError):
        frontend.read_columns(CASES / "frontend_short_carrier.txt", NAMES)


def test_garbled_file_raises():
    with pytest.raises(spice.SimulationError):
        frontend.read_columns(CASES / "frontend_garbled_carrier.txt", NAMES)


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / "carrier.txt"
    path.write_text("time v(pin) ladder\n" + "".join(f"{k} 0 0\n" for k in range(10)))
    with pytest.raises(spice.SimulationError):
        frontend.read_columns(path, NAMES)


def test_good_file_reads_every_column():
    time, columns = frontend.read_columns(CASES / "frontend_carrier.txt", NAMES)
    assert time.size == 12
    assert columns["ladder"][-1] == pytest.approx(1.1e-3)
    assert columns["i(vprobe)"].max() < columns["v(pin)"].max()
