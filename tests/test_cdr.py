# ---------------------------------------------------------------------------
# test_cdr.py  Trim bits, edges and sampling phases of the CDR bench
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ratwake import cdr, spice

CASES = Path(__file__).resolve().parent / "cases"
CHIP  = 1.0


def manchester_edges(levels, start=0.0):
    """DDIN rising and falling edges of a chip sequence that starts high."""
    rising, falling = [], []
    previous = 0
    for index, level in enumerate(list(levels) + [0]):
        if level != previous:
            (rising if level else falling).append(start + index * CHIP)
        previous = level
    return rising, falling


# start bit, then two 0 bits, so the chips are 1 0 0 1 0 1
LEVELS = [1, 0, 0, 1, 0, 1]


# ---------------------------------------------------------------------------
# Trim code
# ---------------------------------------------------------------------------

def test_ctrim_bits_weights():
    assert cdr.ctrim_bits(5) == {"CTRIM3": 0, "CTRIM2": 1, "CTRIM1": 0, "CTRIM0": 1}
    assert cdr.ctrim_bits(8) == {"CTRIM3": 1, "CTRIM2": 0, "CTRIM1": 0, "CTRIM0": 0}


@pytest.mark.parametrize("code", [-1, 16])
def test_ctrim_code_out_of_range(code):
    with pytest.raises(ValueError):
        cdr.ctrim_bits(code)


def test_header_without_supply_fails():
    assert cdr.header_vdd("* tt\n.temp 27\n.param vdd=1.62\n") == 1.62
    with pytest.raises(spice.SimulationError):
        cdr.header_vdd("* tt\n.temp 27\n")


def test_sample_phases_known():
    early, late = cdr.sample_phases(0.9, 0.6, 1.0)
    assert early == pytest.approx(0.54)
    assert late == pytest.approx(0.44)


@pytest.mark.parametrize("codes", [(3, 4), (4, 3)])
def test_best_code_centres_samples(codes):
    # first edge at 0.6 of a period: 0.91 chip centres both samples, 1.0 does not
    periods = {codes[0]: 1.0, codes[1]: 0.91}
    firsts = {codes[0]: 0.6, codes[1]: 0.6}
    assert cdr.best_code(periods, firsts, 1.0) == codes[1]


def test_best_code_with_half_period_first_edge_takes_the_chip():
    periods = {0: 1.06, 1: 1.01, 2: 0.96}
    firsts = {0: 0.5, 1: 0.5, 2: 0.5}
    assert cdr.best_code(periods, firsts, 1.0) == 1


def test_best_code_needs_matching_codes():
    with pytest.raises(cdr.MeasurementError):
        cdr.best_code({0: 1.0}, {1: 0.5}, 1.0)


# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

def test_clock_at_half_chip():
    rising, falling = manchester_edges(LEVELS)
    clock = [index + 0.5 for index in range(len(LEVELS))]
    chips = cdr.chip_phases(clock, rising, falling, CHIP)
    assert chips == [[pytest.approx(0.5)]] * len(LEVELS)
    assert cdr.summary(chips) == (pytest.approx(0.5), pytest.approx(0.5), 0)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_unequal_phases_in_both_orders(order):
    rising, falling = manchester_edges(LEVELS)
    clock = [index + order[index % 2] for index in range(len(LEVELS))]
    earliest, latest, missed = cdr.summary(cdr.chip_phases(clock, rising, falling, CHIP))
    assert earliest == pytest.approx(0.3)
    assert latest == pytest.approx(0.7)
    assert missed == 0


def test_missed_chip_counted():
    rising, falling = manchester_edges(LEVELS)
    clock = [index + 0.5 for index in range(len(LEVELS)) if index != 2]
    chips = cdr.chip_phases(clock, rising, falling, CHIP)
    assert chips[2] == []
    assert cdr.summary(chips)[2] == 1


def test_chip_sampled_twice_counted():
    rising, falling = manchester_edges(LEVELS)
    clock = sorted([index + 0.5 for index in range(len(LEVELS))] + [3.6])
    chips = cdr.chip_phases(clock, rising, falling, CHIP)
    assert chips[3] == [pytest.approx(0.5), pytest.approx(0.6)]
    assert cdr.summary(chips) == (pytest.approx(0.5), pytest.approx(0.6), 1)


def test_sample_outside_middle_half_counted():
    rising, falling = manchester_edges(LEVELS)
    clock = [index + (0.8 if index == 4 else 0.5) for index in range(len(LEVELS))]
    assert cdr.summary(cdr.chip_phases(clock, rising, falling, CHIP)) == (
        pytest.approx(0.5), pytest.approx(0.8), 1)


def test_early_edge_stays_in_its_own_chip():
    rising, falling = manchester_edges(LEVELS)
    clock = [0.5, 1.5, 2.5, 3.02, 4.5, 5.5]
    chips = cdr.chip_phases(clock, rising, falling, CHIP)
    assert chips[2] == [pytest.approx(0.5)]
    assert chips[3] == [pytest.approx(0.02)]
    assert cdr.summary(chips)[0] == pytest.approx(0.02)


def test_jitter_shared_by_equal_chips():
    # two low chips stretched to 2.1 chips: each is 1.05 long
    rising, falling = [0.0, 3.1], [1.0, 4.1]
    chips = cdr.chip_phases([0.5, 1.525, 2.575, 3.6], rising, falling, CHIP)
    assert [c[0] for c in chips] == [pytest.approx(0.5), pytest.approx(0.5),
                                     pytest.approx(0.5), pytest.approx(0.5)]


def test_data_starting_with_a_fall_fails():
    rising, falling = manchester_edges(LEVELS)
    with pytest.raises(cdr.MeasurementError):
        cdr.chip_phases([0.5], falling, rising, CHIP)


def test_runt_data_pulse_fails():
    with pytest.raises(cdr.MeasurementError):
        cdr.chip_phases([0.5], [0.0], [0.3], CHIP)


def test_no_sample_at_all_fails():
    with pytest.raises(cdr.MeasurementError):
        cdr.summary([[], []])


def test_free_periods_skip_data_edges():
    periods = cdr.free_periods([0.5, 1.5, 2.5, 3.6], [0.0, 3.0], [1.0])
    assert periods == [pytest.approx(1.0)]


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def test_square_waveform_edges():
    times, (clock, data) = cdr.read_waveform(CASES / "cdr_square.txt", 2)
    clock_rising, clock_falling = cdr.edges(times, clock, 1.8)
    data_rising, data_falling = cdr.edges(times, data, 1.8)
    assert clock_rising == [pytest.approx(1.25e-6)]
    assert clock_falling == [pytest.approx(1.75e-6)]
    assert data_rising == [pytest.approx(0.95e-6)]
    assert data_falling == []


def test_ramp_crossing_interpolated():
    times = np.linspace(0.0, 2.0, 21)
    values = np.clip((times - 1.0) * 1.8, 0.0, 1.8)
    rising, falling = cdr.edges(times, values, 1.8)
    assert rising == [pytest.approx(1.5)]
    assert falling == []


def test_glitch_below_hysteresis_ignored():
    times = np.arange(6.0)
    values = np.array([0.0, 1.0, 0.2, 1.8, 1.8, 0.0])
    rising, falling = cdr.edges(times, values, 1.8)
    assert rising == [pytest.approx(2.0 + 0.7 / 1.6)]
    assert falling == [pytest.approx(4.5)]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(cdr.MeasurementError):
        cdr.read_waveform(tmp_path / "cdr.txt", 2)


def test_garbled_waveform_fails():
    with pytest.raises(cdr.MeasurementError):
        cdr.read_waveform(CASES / "cdr_garbled.txt", 2)


def test_wrong_column_count_fails():
    with pytest.raises(cdr.MeasurementError):
        cdr.read_waveform(CASES / "cdr_square.txt", 1)
