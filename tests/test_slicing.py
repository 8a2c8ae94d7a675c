# ---------------------------------------------------------------------------
# test_slicing.py  Waveform measures of the comparator and oscillator parameters
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from ratwake import slicing, spice
from ratwake.cdr import MeasurementError

VDD    = 1.8
HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------

def test_header_moved_to_the_trim_point():
    moved = slicing.moved_header(HEADER.replace("27", "-40").replace("1.8", "1.62"), 27, 1.8)
    assert slicing.header_temp(moved) == 27
    assert ".param vdd=1.8\n" in moved
    assert ".option seed=1" in moved


@pytest.mark.parametrize("header", ["* tt\n.param vdd=1.8\n", "* tt\n.temp 27\n"])
def test_header_without_temperature_or_supply_fails(header):
    with pytest.raises(spice.SimulationError):
        slicing.moved_header(header, 27, 1.8)


# ---------------------------------------------------------------------------
# Switching delays
# ---------------------------------------------------------------------------

def din_wave(switches, stop, points=20001):
    """DIN with 10 ns ramps at the given (time, rising) switches, starting low."""
    times = np.linspace(0.0, stop, points)
    values = np.zeros_like(times)
    level = 0.0
    for moment, rising in switches:
        ramp = np.clip((times - moment) / 10e-9, 0.0, 1.0)
        target = VDD if rising else 0.0
        values = np.where(times >= moment, level + (target - level) * ramp, values)
        level = target
    return times, values


def test_delays_of_both_edges():
    # rise 3 us after a step at 10 us, fall 1 us after a step at 50 us; the
    # crossing lies 5 ns into each 10 ns ramp
    times, din = din_wave([(13e-6, True), (51e-6, False)], 100e-6)
    steps = [(10e-6, True, 20e-6), (50e-6, False, 20e-6)]
    delays = slicing.switching_delays(times, din, steps, VDD)
    assert delays == [pytest.approx(3.005e-6, abs=1e-9), pytest.approx(1.005e-6, abs=1e-9)]


def test_no_switch_within_the_window_gives_none():
    times, din = din_wave([(40e-6, True)], 100e-6)
    assert slicing.switching_delays(times, din, [(10e-6, True, 20e-6)], VDD) == [None]


def test_din_already_switched_fails():
    times, din = din_wave([(5e-6, True)], 100e-6)
    with pytest.raises(MeasurementError):
        slicing.switching_delays(times, din, [(10e-6, True, 20e-6)], VDD)


def test_step_outside_the_waveform_fails():
    times, din = din_wave([], 100e-6)
    with pytest.raises(MeasurementError):
        slicing.switching_delays(times, din, [(200e-6, True, 20e-6)], VDD)


def test_levels_checked():
    times = np.linspace(0.0, 1.0, 11)
    values = np.where(times < 0.5, -0.01, 0.02)
    slicing.check_levels(times, values, [(0.2, -0.01), (0.8, 0.02)], 1e-4)
    with pytest.raises(MeasurementError):
        slicing.check_levels(times, values, [(0.8, 0.0205)], 1e-4)


# ---------------------------------------------------------------------------
# Unswitched overdrives
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("overdrives", [[1e-3, 2e-3, 5e-3], [5e-3, 2e-3, 1e-3]])
def test_smallest_overdrive_dropped_in_either_order(overdrives):
    small = overdrives.index(1e-3)
    rise = [None if index == small else 1e-6 * (index + 1) for index in range(3)]
    fall = [2e-6 * (index + 1) for index in range(3)]
    kept, kept_rise, kept_fall, dropped = slicing.drop_unswitched(overdrives, rise, fall)
    assert dropped == [1e-3]
    assert 1e-3 not in kept and len(kept) == 2
    assert kept_rise == [rise[index] for index in range(3) if index != small]
    assert kept_fall == [fall[index] for index in range(3) if index != small]


@pytest.mark.parametrize("overdrives", [[1e-3, 2e-3, 5e-3], [5e-3, 2e-3, 1e-3]])
def test_larger_overdrive_missed_fails(overdrives):
    large = overdrives.index(5e-3)
    fall = [None if index == large else 1e-6 for index in range(3)]
    with pytest.raises(MeasurementError):
        slicing.drop_unswitched(overdrives, [1e-6] * 3, fall)


def test_no_overdrive_switching_fails():
    with pytest.raises(MeasurementError):
        slicing.drop_unswitched([1e-3, 2e-3], [None, None], [1e-6, None])


def test_response_schedule_alternates_edges_around_the_trip():
    points, steps, stop = slicing.response_schedule([1e-3, 0.3])
    assert [rising for _, rising, _ in steps] == [True, False, True, False]
    times = [moment for moment, _ in points]
    assert times == sorted(times) and stop > times[-1]

    # each step lands on the trip less the overdrive for DIN high, plus it for DIN low
    targets = [offset for moment, offset in points[2:] for step, _, _ in steps
               if moment == pytest.approx(step + slicing.RESPONSE_EDGE / 2)]
    assert targets == [pytest.approx(value) for value in (-1e-3, 1e-3, -0.3, 0.3)]


def test_held_levels_before_each_edge():
    points, steps, _ = slicing.response_schedule([5e-3])
    levels = slicing.held_levels(points, -0.01)
    assert [level for _, level in levels] == [pytest.approx(-0.01 + offset)
                                              for offset in (0.02, -5e-3, -0.02, 5e-3)]
    assert levels[0][0] < steps[0][0] < levels[1][0] < levels[2][0] < steps[1][0] < levels[3][0]


# ---------------------------------------------------------------------------
# Threshold filter
# ---------------------------------------------------------------------------

def exponential(tau, change, stop=0.1, start=0.57):
    times = np.linspace(0.0, stop, 20001)
    values = start + change * (1 - np.exp(-np.clip(times - 1e-3, 0.0, None) / tau))
    return times, values


@pytest.mark.parametrize("change", [5e-3, -5e-3])
def test_time_constant_of_a_known_exponential(change):
    times, values = exponential(8e-3, change)
    assert slicing.time_constant(times, values, 1e-3) == pytest.approx(8e-3, rel=1e-3)


def test_time_constant_of_an_unsettled_run_fails():
    times, values = exponential(8e-3, 5e-3, stop=0.02)
    with pytest.raises(MeasurementError):
        slicing.time_constant(times, values, 1e-3)


def test_time_constant_of_a_flat_run_fails():
    times = np.linspace(0.0, 0.1, 101)
    with pytest.raises(MeasurementError):
        slicing.time_constant(times, np.full_like(times, 0.57), 1e-3)


def test_time_constant_step_outside_the_run_fails():
    times, values = exponential(8e-3, 5e-3)
    with pytest.raises(MeasurementError):
        slicing.time_constant(times, values, 0.2)


@pytest.mark.parametrize("direction", [1, -1])
def test_slope_of_a_known_ramp(direction):
    times = np.linspace(0.0, 10e-3, 1001)
    values = 0.57 + direction * 16.0 * times
    assert slicing.fastest_slope(times, values, 1e-3, 9e-3, 50e-6, direction) == pytest.approx(16.0)


@pytest.mark.parametrize("slopes", [(900.0, 300.0), (300.0, 900.0)])
def test_steeper_part_picked_in_either_order(slopes):
    times = np.linspace(0.0, 2e-3, 2001)
    first = slopes[0] * np.minimum(times, 1e-3)
    values = 0.5 - first - slopes[1] * np.clip(times - 1e-3, 0.0, None)
    assert slicing.fastest_slope(times, values, 0.0, 2e-3, 20e-6, -1) == pytest.approx(900.0)


def test_slope_after_a_settled_step_is_the_initial_one():
    times, values = exponential(2e-3, 0.3)
    found = slicing.fastest_slope(times, values, 1e-3, 0.02, 1e-6, 1)
    assert found == pytest.approx(0.3 / 2e-3, rel=1e-2)


def test_slope_in_the_wrong_direction_fails():
    times = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasurementError):
        slicing.fastest_slope(times, 0.5 + times, 0.1, 0.9, 0.1, -1)


@pytest.mark.parametrize("start, stop, span", [(0.5, 1.5, 0.1), (0.1, 0.2, 0.2), (0.1, 0.9, 0.0)])
def test_slope_window_that_does_not_fit_fails(start, stop, span):
    times = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasurementError):
        slicing.fastest_slope(times, times, start, stop, span, 1)


# ---------------------------------------------------------------------------
# Oscillator timing
# ---------------------------------------------------------------------------

CHIP = 1 / 16384.0   # 8.192 kb/s, so the 200 ns of EN after DIN counts


def ring(schedule, period, high, first_enable, restart, delay_rise, delay_fall,
         stop, stop_enable):
    """Edges of an ideal gated ring, the behaviour that clock_timing measures.

    DDIN follows each DIN edge after its delay and drops narrow pulses, G is
    low from each DIN edge until DDIN agrees again, and the ring runs while
    G and EN are both high. CLK rises a fixed time after each release, then
    every period, and a hold with CLK high ends the high phase after a stop
    delay. Release and stop times depend on whether EN or G caused them."""
    moves = slicing.din_transitions(schedule)
    enables = slicing.enable_transitions(schedule)
    narrow = {start: start + width for start, width in schedule["pulses"]}
    edges = {"din": ([m for m, up in moves if up], [m for m, up in moves if not up]),
             "en": ([m for m, up in enables if up], [m for m, up in enables if not up]),
             "ddin": ([], []), "gate": ([], []), "clk": ([], [])}

    # G low from each DIN edge until DDIN agrees again
    for moment, rising in moves:
        if moment in narrow.values():
            continue
        if moment in narrow:
            end = narrow[moment]
        else:
            end = moment + (delay_rise if rising else delay_fall)
            edges["ddin"][0 if rising else 1].append(end)
        edges["gate"][1].append(moment)
        edges["gate"][0].append(end)

    # releases and holds of the ring from the edges of G and EN
    events = sorted([(m, "gate", True) for m in edges["gate"][0]] +
                    [(m, "gate", False) for m in edges["gate"][1]] +
                    [(m, "en", up) for m, up in enables])
    gate, enable = True, False
    releases, holds = [], []
    for moment, cause, up in events:
        before = gate and enable
        if cause == "gate":
            gate = up
        else:
            enable = up
        if gate and enable and not before:
            releases.append((moment, first_enable if cause == "en" else restart))
        if before and not (gate and enable):
            holds.append((moment, stop_enable if cause == "en" else stop))

    for release, first in releases:
        hold, hold_delay = min((h for h in holds if h[0] > release), default=(np.inf, 0))
        rise = release + first
        while rise < min(hold, schedule["stop"]):
            edges["clk"][0].append(rise)
            edges["clk"][1].append(rise + high if rise + high < hold else hold + hold_delay)
            rise += period
    return edges


TIMING = {name: value * CHIP for name, value in
          dict(period=0.93, high=0.44, first_enable=0.558, restart=0.560,
               delay_rise=0.11, delay_fall=0.09, stop=0.04, stop_enable=0.045).items()}


def chips(value):
    return pytest.approx(value * CHIP, rel=1e-6)


@pytest.mark.parametrize("delays", [(0.11, 0.09), (0.09, 0.11)])
def test_ideal_ring_measured_in_either_order(delays):
    timing = dict(TIMING, delay_rise=delays[0] * CHIP, delay_fall=delays[1] * CHIP)
    schedule = slicing.clock_schedule(timing["period"], CHIP)
    found = slicing.clock_timing(ring(schedule, **timing), schedule, 1e-8)
    assert found["oscillator_period_s"] == chips(0.93)
    assert found["clock_high_s"] == chips(0.44)
    assert found["first_edge_enable_s"] == chips(0.558)
    assert found["restart_s"] == chips(0.560)
    assert found["delay_element_rise_s"] == chips(delays[0])
    assert found["delay_element_fall_s"] == chips(delays[1])
    assert found["delay_element_s"] == chips(0.1)
    assert found["gate_pulse_s"] == chips(0.1)
    assert found["first_edge_rise_s"] == chips(delays[0] + 0.560)
    assert found["first_edge_fall_s"] == chips(delays[1] + 0.560)
    assert found["first_edge_periods"] == pytest.approx(0.66 / 0.93)
    assert found["clock_stop_s"] == chips(0.04)
    assert found["clock_stop_enable_s"] == chips(0.045)
    assert found["narrow_followed"] == 0
    assert found["narrow_restart_s"] == chips(0.560)
    assert found["first_edge_start_s"] == chips(delays[0] + 0.560)


@pytest.mark.parametrize("error", [0.9, 1.1])
def test_ring_measured_with_a_period_estimate_off_by_a_tenth(error):
    timing = dict(TIMING, period=TIMING["period"] * error, high=TIMING["high"] * error,
                  first_enable=TIMING["first_enable"] * error, restart=TIMING["restart"] * error)
    schedule = slicing.clock_schedule(TIMING["period"], CHIP)
    found = slicing.clock_timing(ring(schedule, **timing), schedule, 1e-8)
    assert found["oscillator_period_s"] == chips(0.93 * error)
    assert found["first_edge_s"] == chips(0.1 + 0.560 * error)
    assert found["clock_stop_s"] == chips(0.04)


def test_clock_glitch_fails():
    schedule = slicing.clock_schedule(TIMING["period"], CHIP)
    edges = ring(schedule, **TIMING)
    edges["clk"][0].append(edges["clk"][1][1] + 0.01 * CHIP)
    edges["clk"][1].append(edges["clk"][1][1] + 0.02 * CHIP)
    with pytest.raises(MeasurementError):
        slicing.clock_timing(edges, schedule, 1e-8)


def test_clock_running_with_enable_low_fails():
    schedule = slicing.clock_schedule(TIMING["period"], CHIP)
    edges = ring(schedule, **TIMING)
    edges["clk"][0].append(schedule["disable"] + 1.5 * CHIP)
    edges["clk"][1].append(schedule["disable"] + 1.7 * CHIP)
    with pytest.raises(MeasurementError):
        slicing.clock_timing(edges, schedule, 1e-8)


def test_missing_delayed_data_edge_fails():
    schedule = slicing.clock_schedule(TIMING["period"], CHIP)
    edges = ring(schedule, **TIMING)
    edges["ddin"][0].pop(0)
    with pytest.raises(MeasurementError):
        slicing.clock_timing(edges, schedule, 1e-8)


def test_din_edge_missing_from_the_run_fails():
    schedule = slicing.clock_schedule(TIMING["period"], CHIP)
    edges = ring(schedule, **TIMING)
    edges["din"][1].pop()
    with pytest.raises(MeasurementError):
        slicing.clock_timing(edges, schedule, 1e-8)


def test_schedule_alternates_and_bad_one_fails():
    schedule = slicing.clock_schedule(TIMING["period"], CHIP)
    moves = slicing.din_transitions(schedule)
    assert [up for _, up in moves] == [index % 2 == 0 for index in range(len(moves))]
    assert schedule["enable"] < moves[0][0] and schedule["disable"] < schedule["idle"][0][0]
    assert moves[-1] == (schedule["start"], True) and schedule["start"] < schedule["stop"]
    schedule["idle"] = [(schedule["disable"] + 0.5 * CHIP, False)]
    with pytest.raises(ValueError):
        slicing.din_transitions(schedule)


def test_level_from_edges():
    assert slicing.level_from_edges([1.0, 3.0], [2.0], 2.5) is False
    assert slicing.level_from_edges([1.0, 3.0], [2.0], 3.5) is True
    assert slicing.level_from_edges([1.0], [], 0.5) is False


# ---------------------------------------------------------------------------
# Search periods
# ---------------------------------------------------------------------------

def test_search_period_read(tmp_path):
    (tmp_path / "periods.txt").write_text("9 4.81e-04 0.5900\n10 4.653829e-04 0.5919\n")
    assert slicing.search_period(tmp_path, 10) == pytest.approx(4.653829e-4)


@pytest.mark.parametrize("text", ["9 4.81e-04 0.5900\n", "10 4.65e-04\n", "ten 4.65e-04 0.59\n"])
def test_search_period_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "periods.txt").write_text(text)
    with pytest.raises(MeasurementError):
        slicing.search_period(tmp_path, 10)


def test_search_period_without_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        slicing.search_period(tmp_path, 10)
