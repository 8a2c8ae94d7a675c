# ---------------------------------------------------------------------------
# burst.py  Strong-burst recovery runs and their figures
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from ratwake import frontend, packets, receiver, spice, wakes

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------

BURST_DBM    = -20
PACKET_DBM   = -40
BURST        = 2e-6       # the ladders and the bba saturate within 1 us
RINGDOWN     = 0.5e-6
GAP          = 20e-3      # from the end of the burst to the packet
GAP_STEP     = 50e-6
RATE         = 0
PACKET_CHIPS = [1, 0, 1, 0]
STATE_POINTS = 4          # carrier steps kept at the end of the burst run

GATES = ["xdut.xdetector.p_g1", "xdut.xdetector.p_g2",
         "xdut.xdetector.n_g1", "xdut.xdetector.n_g2"]
VG    = "xdut.xdetector.vg"

# Nodes of the antenna and match, which the later runs replace by the
# substitute carrier's source resistance.
MATCH_NODES = {"antenna", "match0", "match1", "match2"}


# ---------------------------------------------------------------------------
# State between runs
# ---------------------------------------------------------------------------

def read_state(path):
    """Node voltages at the last point of an ascii raw file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no state file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is not an ascii raw file") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise spice.SimulationError(f"{path} has a garbled variable line: {line!r}")
        names.append((words[1], words[2]))
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) < count + 1 or (len(numbers) % (count + 1)) != 0:
        raise spice.SimulationError(f"{path} holds a partial point")
    try:
        last = [float(word) for word in numbers[-count:]]
    except ValueError as error:
        raise spice.SimulationError(f"{path} holds a value that is not a number") from error
    state = {}
    for (name, kind), value in zip(names, last):
        if kind != "voltage":
            continue
        if not math.isfinite(value):
            raise spice.SimulationError(f"{path}: {name} is not finite")
        state[name[2:-1] if name.startswith("v(") else name] = value
    if not state:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return state


def initial_conditions(state, skip=MATCH_NODES):
    """.ic lines that start the next run where the last one ended."""
    return "\n".join(f".ic v({name})={value:.9g}"
                     for name, value in sorted(state.items()) if name.lower() not in skip)


def gate_offset_mv(state):
    """Worst offset of a coupled ladder gate from VG, in mV."""
    missing = [name for name in GATES + [VG] if name not in state]
    if missing:
        raise spice.SimulationError(f"state lacks {missing}")
    return max(abs(state[gate] - state[VG]) for gate in GATES) * 1e3


def detected(time, din, vdd, start, chip):
    """1 if DIN is low when the packet starts and pulses high for its first chip."""
    time = np.asarray(time, dtype=float)
    din = np.asarray(din, dtype=float)
    before = din[time <= start]
    if before.size == 0:
        raise ValueError("the record starts after the packet")
    if before[-1] > vdd / 2:
        return 0, float("nan")
    try:
        width = wakes.first_pulse_width(time, din, vdd / 2, start)
    except ValueError:
        return 0, float("nan")
    rise = wakes.crossings(time, din, vdd / 2, True)
    first = min(edge for edge in rise if edge >= start)
    if first > start + chip or not 0.5 <= width / chip <= 1.5:
        return 0, width / chip
    return 1, width / chip


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _receiver(header, netlist, pins, vdd):
    return f"""{header}
* The default reltol lets the coupled ladder gates drift under a carrier.
.option reltol=1e-4
{netlist}
{spice.parent_includes()}
Vdd  vdd_source 0 {vdd}
Rdd  vdd_source vdd 1
{receiver.held_pins(pins, vdd)}

{receiver.dut()}
"""


def burst_deck(header, netlist, pins, vdd):
    """The operating point, then a 433 MHz burst from the antenna through the match.

    The second sine starts a whole number of carrier periods after the first
    and cancels it, so the burst ends at a zero crossing."""
    amplitude = frontend.antenna_amplitude(BURST_DBM)
    inductor_loss = 2 * math.pi * frontend.CARRIER_HZ * frontend.MATCH_INDUCTOR_H / frontend.INDUCTOR_Q
    periods = round(BURST * frontend.CARRIER_HZ)
    stop = BURST + RINGDOWN
    step = frontend.CARRIER_STEP
    return f"""* ratwake strong burst
{_receiver(header, netlist, pins, vdd)}
vburst    antenna 0    dc 0 sin(0 {amplitude:.6g} {frontend.CARRIER_HZ:g} 0)
vstop     match0 antenna dc 0 sin(0 {-amplitude:.6g} {frontend.CARRIER_HZ:g} {periods / frontend.CARRIER_HZ:.9g})
rantenna  match0 match1 {frontend.ANTENNA_OHM:g}
rinductor match1 match2 {inductor_loss:.6g}
linductor match2 rf {frontend.MATCH_INDUCTOR_H:.6g}
cpad      rf 0 {frontend.PAD_CAP_F:.6g}

.control
set num_threads=1
set filetype=ascii
tran {step:g} {stop:.9g} {stop - STATE_POINTS * step:.9g} {step:g}
write state.raw
.endc
.end
"""


def gap_deck(header, netlist, pins, vdd, state, resistance):
    """The quiet gap from the end of the burst, with large steps."""
    return f"""* ratwake gap after the burst
{_receiver(header, netlist, pins, vdd)}
Rsource rf 0 {resistance:.6g}
{initial_conditions(state)}

.control
set num_threads=1
set filetype=ascii
tran {GAP_STEP:g} {GAP:.9g} {GAP - GAP_STEP:.9g} {GAP_STEP:g} uic
write state.raw
.endc
.end
"""


def packet_deck(header, netlist, pins, vdd, state, source):
    """A short packet at the substitute carrier, as the whole-receiver benches drive it."""
    chip = packets.CHIP_PERIOD[RATE]
    envelope = packets.envelope([PACKET_CHIPS], [chip / 2], chip, receiver.ENVELOPE_EDGE)
    stop = chip / 2 + (len(PACKET_CHIPS) + 1) * chip
    step = 1.0 / (receiver.CARRIER_HZ * receiver.POINTS_PER_CYCLE)
    return f"""* ratwake packet after the burst
{_receiver(header, netlist, pins, vdd)}
Venvelope envelope 0 PWL({packets.pwl_text(envelope)})
Bcarrier  carrier 0 V = v(envelope) * {source['source_amplitude_v']:.6g} * sin(6.283185307 * {receiver.CARRIER_HZ:g} * time)
Rsource   carrier rf {source['source_resistance_ohm']:.6g}
{initial_conditions(state)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save din
tran {step:.6g} {stop:.9g} 0 {step:.6g} uic
wrdata packet.txt din
.endc
.end
"""


def packet_start():
    return packets.CHIP_PERIOD[RATE] / 2
