# ---------------------------------------------------------------------------
# test_trim.py  Trim codes, zero-code decision and offset figures
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ratwake import spice, trim

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, sign, magnitude", [
    (0, 0, 0),
    (5, 0, 5),
    (-5, 1, 5),
    (-1, 1, 1),
    (16, 0, 16),
    (31, 0, 31),
    (-31, 1, 31),
])
def test_code_bits(code, sign, magnitude):
    bits = trim.code_bits(code)
    assert bits["TRIM5"] == sign
    assert sum(bits[f"TRIM{bit}"] << bit for bit in range(5)) == magnitude
    assert set(bits) == {f"TRIM{bit}" for bit in range(6)}


def test_zero_is_the_positive_zero():
    assert trim.code_bits(0) == trim.code_bits(-0)
    assert trim.code_bits(0)["TRIM5"] == 0
    negative_zero = [code for code in range(-31, 32)
                     if trim.code_bits(code)["TRIM5"] == 1 and abs(code) == 0]
    assert negative_zero == []


@pytest.mark.parametrize("code", [32, -32, 100])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        trim.code_bits(code)


@pytest.mark.parametrize("code", [1.0, "3", None, True])
def test_code_not_an_integer(code):
    with pytest.raises(TypeError):
        trim.code_bits(code)


@pytest.mark.parametrize("zero, idle", [(-5, -2), (-2, 1), (-3, 0), (-1, 2), (0, 3), (2, 5), (28, 31)])
def test_idle_code(zero, idle):
    assert trim.idle_code(zero) == idle


def test_idle_code_crosses_the_sign_bit():
    assert trim.code_bits(-2)["TRIM5"] == 1
    assert trim.code_bits(trim.idle_code(-2)) == {"TRIM5": 0, "TRIM4": 0, "TRIM3": 0,
                                                  "TRIM2": 0, "TRIM1": 0, "TRIM0": 1}
    assert trim.code_bits(trim.idle_code(-5))["TRIM5"] == 1


def test_idle_code_without_room():
    with pytest.raises(ValueError):
        trim.idle_code(29)


# ---------------------------------------------------------------------------
# Zero-code decision on canned search logs
# ---------------------------------------------------------------------------

def test_zero_code_positive():
    assert trim.zero_code(case("trim_search_zero_plus3.log")) == 3


def test_zero_code_negative():
    zero = trim.zero_code(case("trim_search_zero_minus4.log"))
    assert zero == -4
    assert trim.idle_code(zero) == -1


def test_zero_code_levels_in_both_orders():
    rising = {code: 0 if code >= 7 else 1 for code in range(-31, 32)}
    assert trim.zero_from_levels(rising) == 7
    falling = {code: 1 if code >= 7 else 0 for code in range(-31, 32)}
    with pytest.raises(ValueError):
        trim.zero_from_levels(falling)


@pytest.mark.parametrize("name, error", [
    ("trim_search_all_high.log", ValueError),
    ("trim_search_not_monotonic.log", ValueError),
    ("trim_search_truncated.log", spice.SimulationError),
    ("trim_search_error.log", spice.SimulationError),
])
def test_zero_code_refuses_bad_logs(name, error):
    with pytest.raises(error):
        trim.zero_code(case(name))


def test_non_monotonic_part_keeps_the_procedure_zero_code():
    # DIN high up to code 2, low from 3 to 9, high again at 10
    with pytest.raises(trim.NotMonotonic) as part:
        trim.zero_code(case("trim_search_not_monotonic.log"))
    assert part.value.code == 11


def test_non_monotonic_zero_code_after_the_last_high_code():
    levels = {code: 0 for code in range(-3, 4)}
    levels.update({-3: 1, -2: 1, 0: 1})
    with pytest.raises(trim.NotMonotonic) as part:
        trim.zero_from_levels(levels)
    assert part.value.code == 1
    levels.update({0: 0, 1: 1, 2: 0})
    with pytest.raises(trim.NotMonotonic) as part:
        trim.zero_from_levels(levels)
    assert part.value.code == 2


def test_zero_code_refuses_an_empty_log():
    with pytest.raises(spice.SimulationError):
        trim.zero_code("")


def test_search_log_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        trim.read_log(tmp_path, "search")


def test_search_deck_scans_every_code():
    deck = trim.search_deck("* header", "* cells")
    assert deck.count("print din_ratio") == 63
    assert "XCMP   VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator" in deck
    reads = [float(line.split("at=")[1]) for line in deck.splitlines()
             if line.startswith("meas tran din_level")]
    assert reads == sorted(reads) and len(set(reads)) == 63


def test_scan_pins_follow_the_codes():
    pins = {line.split()[0]: line for line in trim.scan_pins().splitlines()}
    sign = pins["VTRIM5"].split("PWL(")[1].rstrip(")").split()
    change = trim.CODE_TIME + 30 * trim.SETTLE
    assert sign == ["0", "{1", "*", "vdd}", f"{change:.6g}", "{1", "*", "vdd}",
                    f"{change + trim.CODE_EDGE:.6g}", "{0", "*", "vdd}"]
    assert pins["VTRIM0"].count("{") == 1 + 2 * 62


# ---------------------------------------------------------------------------
# Offset figures
# ---------------------------------------------------------------------------

def test_trips_read_from_a_sweep():
    trips = trim.trips_by_code(case("trim_sweep_five_codes.log"), range(-2, 3))
    assert trips == {-2: 9.0, -1: 7.0, 0: 5.0, 1: 2.5, 2: 0.5}


def test_trips_refuse_missing_codes():
    with pytest.raises(spice.SimulationError):
        trim.trips_by_code(case("trim_sweep_five_codes.log"), range(-3, 3))


def test_step_error_known_answer():
    trips = trim.trips_by_code(case("trim_sweep_five_codes.log"), range(-2, 3))
    assert trim.step_error_pct(trips) == pytest.approx(25.0)


def test_step_error_catches_double_and_swapped_steps():
    double = {code: -4.0 * code for code in range(-3, 4)}
    swapped = {code: 2.0 * code for code in range(-3, 4)}
    exact = {code: -2.0 * code for code in range(-3, 4)}
    assert trim.step_error_pct(double) == pytest.approx(100.0)
    assert trim.step_error_pct(swapped) == pytest.approx(200.0)
    assert trim.step_error_pct(exact) == pytest.approx(0.0)


def test_step_error_needs_consecutive_codes():
    with pytest.raises(ValueError):
        trim.step_error_pct({0: 1.0, 2: -3.0})


def test_best_offset_in_both_orders():
    assert trim.best_offset_mv({2: 0.9, 3: -1.1}) == pytest.approx(0.9)
    assert trim.best_offset_mv({2: 1.1, 3: -0.9}) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        trim.best_offset_mv({})


def test_extrapolation_to_zero_rate():
    fast = {0: 5.0 - 0.2 * 25 ** 0.5}
    slow = {0: 5.0 - 0.2 * 12.5 ** 0.5}
    assert trim.extrapolate(fast, slow, 25, 12.5)[0] == pytest.approx(5.0)
    with pytest.raises(ValueError):
        trim.extrapolate(fast, slow, 12.5, 25)
    with pytest.raises(ValueError):
        trim.extrapolate(fast, {1: 0.0}, 25, 12.5)


def test_check_zero_agrees_and_refuses():
    trim.check_zero(3, {2: 1.0, 3: -1.1})
    with pytest.raises(ValueError):
        trim.check_zero(3, {2: -1.5, 3: -3.5})
    with pytest.raises(ValueError):
        trim.check_zero(3, {2: 3.0, 3: 1.0})


def test_expected_trip_follows_the_measured_step():
    assert trim.expected_trip_mv(3, 3) == pytest.approx(-1.0)
    assert trim.expected_trip_mv(0, 3) == pytest.approx(5.0)
    assert trim.expected_trip_mv(0, 3, 2.5, -1.2) == pytest.approx(6.3)
    assert trim.expected_trip_mv(5, 3, 1.6, -0.4) == pytest.approx(-3.6)


def test_measured_step_refuses_a_swapped_sign():
    assert trim.measured_step_mv({2: 1.0, 6: -7.0}, 2, 6) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        trim.measured_step_mv({2: -1.0, 6: 7.0}, 2, 6)
    with pytest.raises(ValueError):
        trim.measured_step_mv({2: 1.0, 6: -7.0}, 6, 2)


# ---------------------------------------------------------------------------
# Step sweep
# ---------------------------------------------------------------------------

ALL_CODES = range(trim.LOWEST, trim.HIGHEST + 1)


def sweep_trips(name):
    return trim.trips_by_code(case(name), ALL_CODES)


def test_steps_known_answer():
    trips = sweep_trips("trim_steps_uniform.log")
    assert trips[0] == pytest.approx(3.0)
    assert trim.code_steps_mv(trips) == pytest.approx([2.1] * 62)
    assert trim.step_error_pct(trips) == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["trim_steps_low_worst.log", "trim_steps_high_worst.log"])
def test_steps_worst_in_both_orders(name):
    trips = sweep_trips(name)
    assert trim.step_error_pct(trips) == pytest.approx(15.0)


def test_steps_catch_a_halved_range():
    trips = {code: value / 2 for code, value in sweep_trips("trim_steps_uniform.log").items()}
    assert trim.step_error_pct(trips) == pytest.approx(47.5)


@pytest.mark.parametrize("name", ["trim_steps_missing_code.log", "trim_steps_missed_window.log"])
def test_steps_refuse_bad_logs(name):
    with pytest.raises(spice.SimulationError):
        sweep_trips(name)


def test_steps_deck_sweeps_every_code():
    deck = trim.steps_deck("* header", "* cells", 1.8)
    assert deck.count("meas dc shift_trip when v(XCMP.O1)=$o1_level") == 63
    assert "EHOLD  XCMP.VTHR 0    VCM 0 1" in deck
    assert deck.index("let trip_code = -31") < deck.index("let trip_code = 31")


def test_pin_levels_follow_the_code():
    assert trim.pin_levels(-5, 1.8).splitlines() == [
        "alter @VTRIM5[dc] = 1.8", "alter @VTRIM4[dc] = 0", "alter @VTRIM3[dc] = 0",
        "alter @VTRIM2[dc] = 1.8", "alter @VTRIM1[dc] = 0", "alter @VTRIM0[dc] = 1.8"]


@pytest.mark.parametrize("level, end", [(0, trim.LOWEST), (1, trim.HIGHEST)])
def test_untrimmable_part_keeps_the_end_code(level, end):
    with pytest.raises(trim.Untrimmable) as raised:
        trim.zero_from_levels({code: level for code in ALL_CODES})
    assert raised.value.code == end


def test_locate_deck_sweeps_the_asked_codes():
    deck = trim.locate_deck("* header", "* cells", 1.8, [0, -31])
    assert deck.count("meas dc shift_trip when v(DIN)=0.9 cross=1") == 2
    assert deck.index("let trip_code = 0") < deck.index("let trip_code = -31")
