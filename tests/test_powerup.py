# ---------------------------------------------------------------------------
# test_powerup.py  Readiness arithmetic of the power-up bench
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ratwake import powerup, spice

CASES   = Path(__file__).resolve().parent / "cases"
VDD     = 1.8
TARGETS = {"p_g1": 1.155, "p_g2": 1.155, "n_g1": 1.155, "n_g2": 1.155,
           "xn": 0.568, "xp": 0.567, "vthr": 0.573}


def quiet_record(time):
    """Every node on its target and DIN low over the whole record."""
    columns = {name: np.full_like(time, value) for name, value in TARGETS.items()}
    columns["din"] = np.zeros_like(time)
    return columns


# ---------------------------------------------------------------------------
# Settling of one node
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_settles_at_tau_ln_100(sign):
    time = np.arange(0, 0.1, 1e-6)
    values = 0.573 + sign * 0.1 * np.exp(-time / 5e-3)
    expected = 5e-3 * math.log(100)
    assert powerup.settle_time(time, values, 0.573) == pytest.approx(expected, abs=2e-6)


def test_late_excursion_sets_the_time():
    time = np.arange(0, 0.1, 1e-4)
    values = np.full_like(time, 0.567)
    values[(time >= 0.030) & (time < 0.031)] += 0.005
    assert powerup.settle_time(time, values, 0.567) == pytest.approx(0.031, abs=1e-9)


def test_node_inside_from_the_start():
    time = np.linspace(0, 0.1, 11)
    assert powerup.settle_time(time, np.full_like(time, 0.5695), 0.569) == 0.0


def test_node_outside_at_the_end_is_not_settled():
    time = np.linspace(0, 0.1, 11)
    values = np.full_like(time, 0.569)
    values[-1] += 0.002
    with pytest.raises(powerup.NotSettled):
        powerup.settle_time(time, values, 0.569)


def test_din_low_after_its_last_high_sample():
    time = np.arange(0, 0.05, 1e-3)
    din = np.where((time < 0.012) | ((time >= 0.020) & (time < 0.021)), VDD, 0.0)
    assert powerup.low_time(time, din, VDD) == pytest.approx(0.021, abs=1e-9)


# ---------------------------------------------------------------------------
# Readiness over all nodes
# ---------------------------------------------------------------------------

def test_record_from_file_known_answer():
    time, columns = powerup.load(CASES / "powerup_record.txt")
    ready, times = powerup.readiness(time, columns, TARGETS, VDD)
    assert times == pytest.approx({"gates": 0.010, "bba": 0.040, "vthr": 0.060, "din": 0.020})
    assert ready == pytest.approx(0.060)


@pytest.mark.parametrize("late, early", [("xp", "n_g2"), ("n_g2", "xp")])
def test_worst_node_decides_in_either_order(late, early):
    time = np.arange(0, 0.2, 1e-3)
    columns = quiet_record(time)
    columns[late] = columns[late] + np.where(time < 0.070, 0.01, 0.0)
    columns[early] = columns[early] - np.where(time < 0.030, 0.01, 0.0)
    ready, _ = powerup.readiness(time, columns, TARGETS, VDD)
    assert ready == pytest.approx(0.070, abs=1e-9)


def test_din_later_than_every_node_decides():
    time = np.arange(0, 0.2, 1e-3)
    columns = quiet_record(time)
    columns["din"] = np.where(time < 0.090, VDD, 0.0)
    ready, times = powerup.readiness(time, columns, TARGETS, VDD)
    assert ready == pytest.approx(0.090, abs=1e-9)
    assert times["din"] == ready


def test_readiness_inside_the_hold_fails():
    time = np.arange(0, 0.15, 1e-3)
    columns = quiet_record(time)
    columns["vthr"] = columns["vthr"] + np.where(time < 0.140, 0.002, 0.0)
    with pytest.raises(powerup.NotSettled):
        powerup.readiness(time, columns, TARGETS, VDD)


def test_missing_column_fails():
    time = np.arange(0, 0.2, 1e-3)
    columns = quiet_record(time)
    del columns["xn"]
    with pytest.raises(ValueError):
        powerup.readiness(time, columns, TARGETS, VDD)


def test_missing_target_fails():
    time = np.arange(0, 0.2, 1e-3)
    targets = dict(TARGETS)
    del targets["p_g2"]
    with pytest.raises(ValueError):
        powerup.readiness(time, quiet_record(time), targets, VDD)


def test_garbled_record_fails():
    with pytest.raises(spice.SimulationError):
        powerup.load(CASES / "powerup_garbled.txt")


def test_absent_record_fails():
    with pytest.raises(spice.SimulationError):
        powerup.load(CASES / "powerup_absent.txt")


# ---------------------------------------------------------------------------
# Operating point and deck
# ---------------------------------------------------------------------------

def test_operating_point_read_by_name():
    figures = {f"op_{name}": [value] for name, value in TARGETS.items()}
    figures["op_vbn"] = [0.48]
    assert powerup.operating_point(figures) == TARGETS


def test_zero_state_operating_point_fails():
    figures = {f"op_{name}": [0.0] for name in TARGETS}
    figures["op_vbn"] = [1e-60]
    with pytest.raises(spice.SimulationError):
        powerup.operating_point(figures)


def test_operating_point_missing_a_node_fails():
    figures = {f"op_{name}": [value] for name, value in TARGETS.items() if name != "xp"}
    figures["op_vbn"] = [0.48]
    with pytest.raises(spice.SimulationError):
        powerup.operating_point(figures)


def test_deck_ramps_from_zero_without_an_operating_point():
    text = powerup.deck("* header", "* netlist", {"TRIM5": 1, "EN": 0}, VDD)
    assert "tran" in text and "uic" in text.split("tran", 1)[1].splitlines()[0]
    assert "Vdd  vdd_source 0 dc 1.8 PWL(0 0 1e-05 1.8)" in text
    assert "Vtrim5 trim5_drive 0 dc 1.8 PWL(0 0 1e-05 1.8)" in text
    assert "Ven en_drive 0 dc 0 PWL(0 0 1e-05 0)" in text
