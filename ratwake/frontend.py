# ---------------------------------------------------------------------------
# frontend.py  433 MHz front end, match and carrier substitution
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from ratwake import spice

# ---------------------------------------------------------------------------
# Match and pin
# ---------------------------------------------------------------------------

CARRIER_HZ    = 433e6
SUBSTITUTE_HZ = 500e3
ANTENNA_OHM   = 50.0
INDUCTOR_Q    = 40
PAD_CAP_F     = 150e-15

# The L-match is sized once by sizing/match.py for Rin and the pin capacitance
# at tt, 1.8 V, 27 C on the extracted core (14.94 kOhm, 320 fF), and is held
# at every corner. With the 150 fF pad the pin already carries more than the
# capacitance that gives the most delivered power with a Q of 40 inductor, so
# no board shunt capacitor is fitted and the pad and pin act as the match's
# shunt capacitor.
MATCH_INDUCTOR_H = 285.6e-9
MATCH_SHUNT_F    = 0.0

# ---------------------------------------------------------------------------
# Transient settings
# ---------------------------------------------------------------------------

CARRIER_STEP      = 0.08e-9
CARRIER_WINDOW    = 1e-6
AMPLITUDE_STOP    = 3e-6
LADDER_STOP       = 16e-6
# The ladders' RC line has a tail of several time constants, so the 500 kHz
# run lasts long enough for its last two windows to agree.
SUBSTITUTE_STOP   = 80e-6
SUBSTITUTE_STEP   = 20e-9
SUBSTITUTE_WINDOW = 10e-6
SETTLED_CHANGE    = 0.05
LADDER_LOAD       = "sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47"
RELTOL            = 1e-4

# Ladder level with the amplifier as the load. At ss and -40 dBm a reltol
# of 1e-5 holds the step near 0.05 ns under the 0.1 ns ceiling, and a 0.05 ns
# ceiling moves the pin and the ladders by under 0.04 %. A reltol of 1e-4
# takes 40 % of the CPU but reads both 1 % low. The 433 MHz ladders still
# rise by about 1 %/us at 16 us, which settled_mean accepts. The 500 kHz
# ladders' tail is slower, about 30 us near 90 mV, so an 80 us run reads 5 %
# low and is refused, while 160 us reads within 0.3 % of 240 us.
LEVEL_STEP            = 0.1e-9
LEVEL_STOP            = 16e-6
LEVEL_RELTOL          = 1e-5
LEVEL_SUBSTITUTE_STOP = 160e-6

# The amplifier itself as the ladders' load, in place of a capacitor pair,
# where a bench sets the substitute carrier by the ladder level that the
# receiver's own amplifier sees.
AMPLIFIER_LOAD    = "bba"


# ---------------------------------------------------------------------------
# Signal arithmetic
# ---------------------------------------------------------------------------

def _checked(time, *columns):
    """Time and value arrays of equal length, finite and in rising time."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if time.ndim != 1 or time.size < 8:
        raise ValueError("a waveform needs at least 8 samples")
    for array in arrays:
        if array.shape != time.shape:
            raise ValueError("waveform columns differ in length")
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds a value that is not finite")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform time does not rise")
    return time, arrays


def phasor(time, values, frequency):
    """Complex amplitude at one frequency, least squares on any sampling."""
    time, (values,) = _checked(time, values)
    if (time[-1] - time[0]) * frequency < 1:
        raise ValueError("waveform spans less than one period")
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def amplitude(time, values, frequency):
    return abs(phasor(time, values, frequency))


def whole_periods(time, frequency):
    """Mask of the last whole number of periods in the record."""
    time = np.asarray(time, dtype=float)
    periods = math.floor((time[-1] - time[0]) * frequency)
    if periods < 1:
        raise ValueError("waveform spans less than one period")
    return time >= time[-1] - periods / frequency


def mean_value(time, values):
    """Time average by the trapezoid rule, for uneven steps."""
    time, (values,) = _checked(time, values)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def mean_power(time, voltage, current, frequency):
    """Average of v i over whole periods at the end of the record."""
    time, (voltage, current) = _checked(time, voltage, current)
    keep = whole_periods(time, frequency)
    return mean_value(time[keep], voltage[keep] * current[keep])


def input_resistance(pin_amplitude, power):
    if power <= 0 or pin_amplitude <= 0:
        raise ValueError(f"no power delivered ({power:g} W at {pin_amplitude:g} V)")
    return pin_amplitude ** 2 / (2 * power)


def pin_capacitance(voltage_phasor, current_phasor, frequency):
    admittance = current_phasor / voltage_phasor
    return admittance.imag / (2 * math.pi * frequency)


def loss_db(reference, substitute):
    """Loss of a rectified output in dB, both outputs of the same sign."""
    if reference <= 0 or substitute <= 0:
        raise ValueError(f"conversion not positive ({reference:g}, {substitute:g})")
    return 20 * math.log10(reference / substitute)


def rise_time_constant(time, values, start, final):
    """Time from start until values first reach 1 - 1/e of final."""
    time, (values,) = _checked(time, values)
    if final <= 0:
        raise ValueError("final value not positive")
    reached = np.nonzero((time >= start) & (values >= (1 - math.exp(-1)) * final))[0]
    if reached.size == 0:
        raise ValueError("output never reaches 63 % of its final value")
    k = reached[0]
    if k == 0 or time[k - 1] < start:
        return float(time[k] - start)
    level = (1 - math.exp(-1)) * final
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]) - start)


def settled_mean(time, values, window):
    """Mean over the last window, refused if it still moves."""
    time, (values,) = _checked(time, values)
    last = time >= time[-1] - window
    earlier = (time >= time[-1] - 3 * window) & (time < time[-1] - 2 * window)
    if np.count_nonzero(last) < 8 or np.count_nonzero(earlier) < 8:
        raise ValueError("record too short to judge settling")
    final = mean_value(time[last], values[last])
    before = mean_value(time[earlier], values[earlier])
    if abs(final - before) > SETTLED_CHANGE * abs(final):
        raise ValueError(f"output still moving ({before:g} then {final:g})")
    return final


def antenna_amplitude(power_dbm):
    """Open-circuit amplitude of the antenna for its available power."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return math.sqrt(8 * ANTENNA_OHM * power)


def source_resistance(frequency=CARRIER_HZ):
    """Parallel resistance of the match and pad as seen from the pin."""
    omega = 2 * math.pi * frequency
    series = ANTENNA_OHM + omega * MATCH_INDUCTOR_H / INDUCTOR_Q + 1j * omega * MATCH_INDUCTOR_H
    admittance = 1 / series + 1j * omega * (PAD_CAP_F + MATCH_SHUNT_F)
    return 1 / admittance.real


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def read_columns(path, names):
    """Columns that wrdata wrote with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != list(names):
        raise spice.SimulationError(f"{path} holds {header}, expected {names}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is garbled: {error}") from error
    if data.shape[1] != len(names) + 1 or data.shape[0] < 8:
        raise spice.SimulationError(f"{path} holds too few samples")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def ladder_load(load):
    """The ladders' load, the amplifier or a capacitor on each output."""
    if load == AMPLIFIER_LOAD:
        return """* amplifier
xbba      vdd 0 vedp vedn vcm vbn voamp bba
"""
    return f"""* bba input capacitors
xload_p   vedp 0 {load}
xload_n   vedn 0 {load}
"""


def reltol_text(reltol):
    """The option's value as the decks write it, 1e-4 rather than 0.0001."""
    if not 0 < reltol < 1:
        raise ValueError(f"reltol {reltol!r} outside (0, 1)")
    mantissa, exponent = f"{reltol:.6e}".split("e")
    mantissa = mantissa.rstrip("0").rstrip(".")
    return f"{mantissa}e{int(exponent)}"


def _macro(header_text, netlist_text, load=LADDER_LOAD, reltol=RELTOL):
    # At the default reltol of 1e-3 the coupled gates and VG drift by 4 to
    # 40 mV/us under a 433 MHz carrier, a Newton-tolerance artefact that
    # 1e-4 removes (1e-5 and 1e-6 agree with it within 0.1 %).
    return f"""{header_text}
{netlist_text}
{spice.parent_includes()}.option reltol={reltol_text(reltol)}

* supply and bias
vsupply   vsupply 0 dc {{vdd}}
rsupply   vsupply vdd 10
xptat     vdd 0 vcm vbn vbp irep ptat
xdetector pin vcm irep vbn vedp vedn 0 detector

{ladder_load(load)}"""


def carrier_source(power_dbm, delay=0.0):
    """Antenna source value, a sine from zero phase at the delay."""
    amplitude = antenna_amplitude(power_dbm)
    if delay:
        return f"dc 0 sin(0 {amplitude:.6g} {CARRIER_HZ:g} {delay:.9g})"
    return f"dc 0 sin(0 {amplitude:.6g} {CARRIER_HZ:g})"


def match_network(source):
    """Antenna, L-match and pad from the antenna source to the pin."""
    inductor_loss = 2 * math.pi * CARRIER_HZ * MATCH_INDUCTOR_H / INDUCTOR_Q
    return f"""* antenna and L-match
vantenna  antenna 0 {source}
rantenna  antenna match1 {ANTENNA_OHM:g}
rinductor match1 match2 {inductor_loss:.6g}
linductor match2 pad {MATCH_INDUCTOR_H:.6g}
cpad      pad 0 {PAD_CAP_F:.6g}
vprobe    pad pin dc 0
"""


def carrier_deck(header_text, netlist_text, power_dbm, stop, save_from=0.0,
                 step=CARRIER_STEP, load=LADDER_LOAD, reltol=RELTOL):
    """433 MHz from the antenna through the L-match and pad to the pin."""
    return f"""* 433 MHz front end at {power_dbm:g} dBm
{_macro(header_text, netlist_text, load, reltol)}
{match_network(carrier_source(power_dbm))}
.control
set wr_singlescale
set wr_vecnames
save v(pin) i(vprobe) v(vedp) v(vedn)
tran {step:g} {stop:g} {save_from:g} {step:g}
let ladder = v(vedp) - v(vedn)
wrdata carrier.txt v(pin) i(vprobe) ladder
.endc
.end
"""


def substitute_deck(header_text, netlist_text, source_amplitude, resistance,
                    load=LADDER_LOAD, pin=False, stop=SUBSTITUTE_STOP):
    """The 500 kHz substitute carrier through the equivalent source resistance."""
    saved = "v(pin) v(vedp) v(vedn)" if pin else "v(vedp) v(vedn)"
    written = "v(pin) ladder" if pin else "ladder"
    return f"""* 500 kHz substitute carrier
{_macro(header_text, netlist_text, load)}
vcarrier  carrier 0 dc 0 sin(0 {source_amplitude:.6g} {SUBSTITUTE_HZ:g})
rcarrier  carrier pin {resistance:.6g}

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {SUBSTITUTE_STEP:g} {stop:g} 0 {SUBSTITUTE_STEP:g}
let ladder = v(vedp) - v(vedn)
wrdata substitute.txt {written}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def measure_carrier(power_dbm, header_text, netlist_text, folder, stop, save_from=0.0,
                    step=CARRIER_STEP, load=LADDER_LOAD, reltol=RELTOL):
    """Pin amplitude, Rin, pin capacitance and ladder output at 433 MHz."""
    folder = Path(folder)
    name = f"carrier_{abs(power_dbm):g}dbm"
    deck = carrier_deck(header_text, netlist_text, power_dbm, stop, save_from, step, load,
                        reltol)
    spice.run(deck, folder / name, name)
    time, columns = read_columns(folder / name / "carrier.txt", ["v(pin)", "i(vprobe)", "ladder"])

    # last microsecond, whole periods
    window = time >= time[-1] - CARRIER_WINDOW
    window[window] = whole_periods(time[window], CARRIER_HZ)
    voltage = columns["v(pin)"][window]
    current = columns["i(vprobe)"][window]
    pin_voltage = phasor(time[window], voltage, CARRIER_HZ)
    pin_current = phasor(time[window], current, CARRIER_HZ)
    power = mean_power(time[window], voltage, current, CARRIER_HZ)
    return {
        "power_dbm":       power_dbm,
        "pin_amplitude_v": abs(pin_voltage),
        "rin_ohm":         input_resistance(abs(pin_voltage), power),
        "pin_cap_f":       pin_capacitance(pin_voltage, pin_current, CARRIER_HZ),
        "time":            time,
        "ladder":          columns["ladder"],
    }


def measure_substitute(source_amplitude, resistance, header_text, netlist_text, folder):
    folder = Path(folder)
    deck = substitute_deck(header_text, netlist_text, source_amplitude, resistance)
    spice.run(deck, folder / "substitute", "substitute")
    time, columns = read_columns(folder / "substitute" / "substitute.txt", ["ladder"])
    return settled_mean(time, columns["ladder"], SUBSTITUTE_WINDOW)


def measure_substitute_level(source_amplitude, resistance, header_text, netlist_text, folder,
                             load=AMPLIFIER_LOAD):
    """Settled ladder difference and pin amplitude of one 500 kHz run."""
    folder = Path(folder)
    deck = substitute_deck(header_text, netlist_text, source_amplitude, resistance, load,
                           pin=True, stop=LEVEL_SUBSTITUTE_STOP)
    spice.run(deck, folder, "substitute")
    time, columns = read_columns(folder / "substitute.txt", ["v(pin)", "ladder"])
    window = time >= time[-1] - SUBSTITUTE_WINDOW
    window[window] = whole_periods(time[window], SUBSTITUTE_HZ)
    return {
        "source_amplitude_v": source_amplitude,
        "pin_amplitude_v":    amplitude(time[window], columns["v(pin)"][window], SUBSTITUTE_HZ),
        "ladder_v":           settled_mean(time, columns["ladder"], SUBSTITUTE_WINDOW),
    }


def ladder_level(power_dbm, header_text, netlist_text, folder, load=AMPLIFIER_LOAD):
    """Pin amplitude and settled ladder difference at 433 MHz.

    Only the last three windows are kept, which settled_mean compares.
    """
    save_from = LEVEL_STOP - 3 * CARRIER_WINDOW
    measured = measure_carrier(power_dbm, header_text, netlist_text, folder, LEVEL_STOP,
                               save_from, LEVEL_STEP, load, LEVEL_RELTOL)
    return {
        "power_dbm":       power_dbm,
        "pin_amplitude_v": measured["pin_amplitude_v"],
        "ladder_v":        settled_mean(measured["time"], measured["ladder"], CARRIER_WINDOW),
    }


def carrier(power_dbm, header_text, netlist_text, folder):
    """Substitute carrier for the whole-receiver transients.

    The whole-receiver transient drives a 500 kHz carrier through the match's
    equivalent source resistance (source_resistance_ohm, the parallel
    resistance of the antenna, inductor and pad seen from the pin at 433 MHz)
    with an amplitude (source_amplitude_v) equal to the 433 MHz carrier
    amplitude that this front end delivers to the RF pin for the stated
    antenna power at the same corner (pin_amplitude_v). The 433 MHz run
    lasts until the pin amplitude has settled, not the ladders.
    """
    measured = measure_carrier(power_dbm, header_text, netlist_text, folder,
                               AMPLITUDE_STOP, AMPLITUDE_STOP - CARRIER_WINDOW)
    return {
        "power_dbm":             power_dbm,
        "frequency_hz":          SUBSTITUTE_HZ,
        "pin_amplitude_v":       measured["pin_amplitude_v"],
        "source_amplitude_v":    measured["pin_amplitude_v"],
        "source_resistance_ohm": source_resistance(),
    }
