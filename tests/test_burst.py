# ---------------------------------------------------------------------------
# test_burst.py  State transfer and figures of the burst bench
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ratwake import burst, spice

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 1.8
CHIP  = 500e-6


def test_state_is_the_last_point():
    state = burst.read_state(CASES / "burst_state.txt")
    assert state["xdut.xdetector.p_g1"] == 1.156
    assert state["antenna"] == 1e-3
    assert "vdd#branch" not in state


def test_partial_state_fails():
    with pytest.raises(spice.SimulationError):
        burst.read_state(CASES / "burst_state_partial.txt")


def test_absent_state_fails():
    with pytest.raises(spice.SimulationError):
        burst.read_state(CASES / "burst_state_absent.txt")


def test_initial_conditions_leave_out_the_match():
    lines = burst.initial_conditions({"antenna": 0.1, "xdut.vcm": 0.567}).splitlines()
    assert lines == [".ic v(xdut.vcm)=0.567"]


def test_gate_offset_is_the_worst_of_either_sign():
    state = burst.read_state(CASES / "burst_state.txt")
    assert burst.gate_offset_mv(state) == pytest.approx(5.0)
    state["xdut.xdetector.n_g2"] = 1.151 - 0.007
    assert burst.gate_offset_mv(state) == pytest.approx(7.0)


def test_gate_offset_needs_every_gate():
    state = burst.read_state(CASES / "burst_state.txt")
    del state["xdut.xdetector.n_g1"]
    with pytest.raises(spice.SimulationError):
        burst.gate_offset_mv(state)


def din_record(rise, fall, start=0.25e-3, stop=2.75e-3):
    time = np.arange(0, stop, 1e-6)
    din = np.where((time >= rise) & (time < fall), VDD, 0.0)
    return time, din


def test_first_chip_pulse_is_detected():
    time, din = din_record(0.27e-3, 0.76e-3)
    found, width = burst.detected(time, din, VDD, 0.25e-3, CHIP)
    assert found == 1
    assert width == pytest.approx(0.98, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(0.27e-3, 0.35e-3), (0.27e-3, 1.5e-3), (1.0e-3, 1.5e-3)])
def test_short_long_or_late_pulse_is_missed(rise, fall):
    time, din = din_record(rise, fall)
    assert burst.detected(time, din, VDD, 0.25e-3, CHIP)[0] == 0


def test_din_already_high_is_missed():
    time, din = din_record(0.1e-3, 0.76e-3)
    assert burst.detected(time, din, VDD, 0.25e-3, CHIP)[0] == 0
