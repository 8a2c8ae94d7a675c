# ---------------------------------------------------------------------------
# powerup.py  Receiver readiness after power-up from zero
# ---------------------------------------------------------------------------
import math

import numpy as np

from ratwake import frontend, receiver, spice

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------

RAMP        = 10e-6
STOP        = 150e-3
HOLD        = 20e-3       # quiet time the run must show after readiness
STEP        = 10e-6
MAX_STEP    = 100e-6
TOLERANCE   = 1e-3        # V from the operating point
PIN_DRIVE   = 1e3

# Each watched node, by the name its column carries, and its place in the
# receiver. DIN is watched apart, against half the supply.
WATCHED = {
    "p_g1": "xdut.xdetector.p_g1",
    "p_g2": "xdut.xdetector.p_g2",
    "n_g1": "xdut.xdetector.n_g1",
    "n_g2": "xdut.xdetector.n_g2",
    "xn":   "xdut.xbba.xn",
    "xp":   "xdut.xbba.xp",
    "vthr": "xdut.xcomparator.vthr",
}
GROUPS = {
    "gates": ["p_g1", "p_g2", "n_g1", "n_g2"],
    "bba":   ["xn", "xp"],
    "vthr":  ["vthr"],
}
COLUMNS = list(WATCHED) + ["din"]

# The PTAT's zero state leaves VBN near ground; a real operating point
# holds it near 0.5 V.
VBN_ALIVE = 0.2


class NotSettled(ValueError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pin_sources(pins, vdd):
    """Logic pins that follow the supply ramp, each through a driver's resistance."""
    lines = []
    for name, level in pins.items():
        node = name.lower()
        top = vdd if level else 0.0
        lines.append(f"V{node} {node}_drive 0 dc {top:g} PWL(0 0 {RAMP:g} {top:g})")
        lines.append(f"R{node} {node}_drive {node} {PIN_DRIVE:g}")
    return "\n".join(lines)


def deck(header, netlist, pins, vdd):
    """Operating point, then a transient from every node at 0 V.

    The sources' DC values serve the operating point, and the transient
    skips it (uic) to start from the ramp."""
    inductor_loss = 2 * math.pi * frontend.CARRIER_HZ * frontend.MATCH_INDUCTOR_H / frontend.INDUCTOR_Q
    measures = "\n".join(f"let op_{name} = v({node})\nprint op_{name}"
                         for name, node in WATCHED.items())
    columns = "\n".join(f"let {name} = v({node})" for name, node in WATCHED.items())
    saves = " ".join(WATCHED.values())
    return f"""* ratwake power-up from zero
{header}
{netlist}
{spice.parent_includes()}
* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------

Vdd  vdd_source 0 dc {vdd:g} PWL(0 0 {RAMP:g} {vdd:g})
Rdd  vdd_source vdd 1
{pin_sources(pins, vdd)}

* ---------------------------------------------------------------------------
* Antenna and L-match, no carrier
* ---------------------------------------------------------------------------

vantenna  antenna 0 dc 0
rantenna  antenna match1 {frontend.ANTENNA_OHM:g}
rinductor match1 match2 {inductor_loss:.6g}
linductor match2 rf {frontend.MATCH_INDUCTOR_H:.6g}
cpad      rf 0 {frontend.PAD_CAP_F:.6g}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

{receiver.dut()}

* ---------------------------------------------------------------------------
* Operating point, then power-up
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{measures}
let op_vbn = v(xdut.vbn)
print op_vbn
destroy all
save {saves} din
tran {STEP:g} {STOP:g} 0 {MAX_STEP:g} uic
{columns}
let din = v(din)
wrdata powerup.txt {' '.join(COLUMNS)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Readiness
# ---------------------------------------------------------------------------

def operating_point(figures):
    """Target of every watched node, from a run that found the live state."""
    vbn = spice.single(figures, "op_vbn")
    if vbn < VBN_ALIVE:
        raise spice.SimulationError(f"operating point in the PTAT's zero state (VBN {vbn:.3g} V)")
    return {name: spice.single(figures, f"op_{name}") for name in WATCHED}


def settle_time(time, values, target, tolerance=TOLERANCE):
    """Time from which values stay within tolerance of target."""
    outside = np.nonzero(np.abs(np.asarray(values) - target) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= len(time):
        raise NotSettled(f"still {values[-1] - target:+.4g} V from {target:.4g} V at the end")
    return float(time[last + 1])


def low_time(time, din, vdd):
    """Time from which DIN stays below half the supply."""
    high = np.nonzero(np.asarray(din) > vdd / 2)[0]
    if high.size == 0:
        return float(time[0])
    last = high[-1]
    if last + 1 >= len(time):
        raise NotSettled("DIN is high at the end")
    return float(time[last + 1])


def readiness(time, columns, targets, vdd, hold=HOLD):
    """Settling time of each group and of DIN, and the latest of them.

    Readiness must leave a quiet hold before the end of the record, or the
    run cannot show that the nodes stay put."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("power-up record has no rising time axis")
    for name in COLUMNS:
        if name not in columns:
            raise ValueError(f"power-up record lacks {name}")
        if len(columns[name]) != time.size or not np.all(np.isfinite(columns[name])):
            raise ValueError(f"power-up record of {name} is short or not finite")
    missing = [name for name in WATCHED if name not in targets]
    if missing:
        raise ValueError(f"no operating point for {missing}")

    times = {}
    for group, names in GROUPS.items():
        times[group] = max(settle_time(time, columns[name], targets[name]) for name in names)
    times["din"] = low_time(time, columns["din"], vdd)
    ready = max(times.values())
    if ready > time[-1] - hold:
        raise NotSettled(f"ready at {ready * 1e3:.4g} ms leaves less than "
                         f"{hold * 1e3:.4g} ms of quiet before the end")
    return ready, times


def load(path):
    time, columns = frontend.read_columns(path, COLUMNS)
    return time, columns
