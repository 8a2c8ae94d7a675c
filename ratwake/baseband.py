# ---------------------------------------------------------------------------
# baseband.py  Front-end, BBA and noise parameters of the model
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

from ratwake import cores, frontend, spice

# ---------------------------------------------------------------------------
# Front-end sweep
# ---------------------------------------------------------------------------

# Up to -50 dBm the ladder difference follows square law within 1.5 %, so
# the power-law interpolation between -70 and -50 dBm reads within 0.6 % of
# the points between them.
SWEEP_POWERS_DBM = (-70, -50, -45, -40, -35)
TAU_POWER_DBM    = -45

# A 6 us run whose ladder tail from 3.5 us on is fitted by one exponential
# gives the settled difference within 0.3 % of a 7 us run at tt and ss, at
# -45 and -70 dBm, for about 40 s of CPU a point. With the 2 pF load that
# the front end's bench uses, 7 us read within 0.3 % at tt and 1 % at ss of
# a fit to the tail of a 16 us run, and a 0.16 ns step read 1.3 % low.
SWEEP_STEP       = 0.08e-9
SWEEP_STOP       = 6e-6
TAIL_START       = 3.5e-6
TAIL_PERIODS     = 20
TAIL_SPAN_LIMIT  = 0.5
TAIL_RESIDUAL    = 0.02

# Each ladder drives one input capacitor of the BBA into its virtual ground,
# so the sweep loads it with that capacitor and the ladder time constant is
# the one that the BBA sees.
AMPLIFIER_INPUT  = "sky130_fd_pr__cap_mim_m3_1 w=15.661 l=15.661"

# ---------------------------------------------------------------------------
# BBA benches
# ---------------------------------------------------------------------------

# The ladders' output resistance and the front end's input loads drive the
# BBA; the ratio VOAMP / (VEDP - VEDN) does not depend on them.
LADDER_OHM       = 320e3
AC_START_HZ      = 0.1
AC_STOP_HZ       = 10e6
AC_POINTS        = 40

# Gain and band edges come from small tones in a transient. The pseudo-
# resistors of the BBA's feedback sit at Vds = 0, where the kit's charge
# model has a kink: .ac linearises on whichever side a nanovolt of Vds
# falls, and its mid-band gain jumps between 16.8 and 19.4 at tt with gmin
# or an unrelated load, while a transient tone of 0.1 or 1 mV gives 18.2
# in each case. Ten tones a decade share one run of 24 periods of the
# lowest, and the last 16 are fitted; 8 periods left a scatter of 2 %
# between neighbouring tones. The comparator's trim is held at full scale
# so that the tones never cross its threshold, as at idle with its margin.
# A reltol of 1e-5 moves the edges by under 2 % but loses the operating
# point at ss, so the default of the front end is kept.
TONE_DECADES     = (1, 2, 3, 4, 5)
TONES_PER_DECADE = 10
TONE_INPUT_V     = 1e-4
TONE_PERIODS     = 24
TONE_FIT_PERIODS = 16
TONE_FADE_PERIODS = 2
TONE_POINTS      = 50
TONE_RELTOL      = 1e-4
TONE_TRIM        = "0 vdd vdd vdd vdd vdd"

# VOAMP clips where the input pair's tail runs out of headroom, and the tail
# follows the input common mode, so the clip level moves with the step and
# the model reads the floor from this table at its ladder difference.
# Three ladder differences span -45 to beyond -35 dBm, the largest setting
# the swing and slew. Each is held for 1 ms, the longest carrier run in a
# Manchester packet at 1 kb/s (two chips), and released for 4 ms, which
# holds the overshoot's peak and the start of its decay.
STEP_INPUTS_V    = (0.05, 0.1, 0.2)
STEP_START       = 200e-6
STEP_HOLD        = 1e-3
STEP_RECOVERY    = 4e-3
STEP_EDGE        = 10e-9
STEP_TRAN_STEP   = 0.1e-6
STEP_TRAN_MAX    = 2e-6
STEP_DENSE       = 20e-9
STEP_DENSE_SPAN  = 10e-6
SLOPE_SPAN       = 0.2e-6
WAVE_STEP        = 20e-6

# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

NOISE_START_HZ   = 1.0
NOISE_STOP_HZ    = 10e6
NOISE_POINTS     = 10
NOISE_BAND_HZ    = (100.0, 50e3)
NOISE_LISTED     = 8
NOISE_TOTAL_LINE = re.compile(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*([-+0-9.eE]+)\s*$")
GENERATOR_SUFFIX = re.compile(r"[._](id|rd|rs|rg|rbps|rbpd|rbpb|rbdb|rbsb|igs|igd|igb|"
                              r"1overf|thermal|corl|shot)$")

# ---------------------------------------------------------------------------
# VOAMP step at 433 MHz
# ---------------------------------------------------------------------------

# 6 us of carrier is about two ladder time constants, so VOAMP is compared
# while it still rises and the model's poles are checked with its level.
# The BBA and comparator bring the MOSFETs from the front end's 72 to 276,
# and the 0.08 ns step holds for 87,500 points.
CARRIER_ON       = 0.3e-6
CARRIER_STOP     = 6.3e-6
CARRIER_STEP     = 0.08e-9
SETTLED_WINDOW   = 1e-6
WAVE_POINTS      = 1000

# ---------------------------------------------------------------------------
# Top-level wire loads
# ---------------------------------------------------------------------------

# The analog top's estimates for the routes between the blocks used here.
WIRE_LOADS = """cw_vcm    vcm   0 8f
cw_vbn    vbn   0 8f
cw_vbp    vbp   0 4f
cw_irep   irep  0 3f
cw_vedp   vedp  0 3f
cw_vedn   vedn  0 3f
cw_voamp  voamp 0 5f
cw_din    din   0 5f"""


# ---------------------------------------------------------------------------
# Waveform arithmetic
# ---------------------------------------------------------------------------

def _series(time, values, least=8):
    """Rising finite time and finite values of equal length."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values differ in shape")
    if time.size < least:
        raise ValueError(f"a waveform needs at least {least} samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("waveform time does not rise")
    return time, values


def window_means(time, values, width, start=None, stop=None):
    """Means over consecutive windows of one width, trapezoid rule."""
    time, values = _series(time, values)
    if not width > 0:
        raise ValueError("window width not positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("windows reach outside the record")
    count = int(math.floor((stop - start) / width * (1 + 1e-9)))
    if count < 2:
        raise ValueError("record holds fewer than two windows")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    edges = start + width * np.arange(count + 1)
    means = np.diff(np.interp(edges, time, area)) / width
    return edges[:-1] + width / 2, means


def exponential_tail(time, values):
    """Final value and time constant of values = final + a exp(-t / tau)."""
    time, values = _series(time, values)
    span = time[-1] - time[0]
    shifted = time - time[0]

    def solve(tau):
        basis = np.column_stack([np.ones_like(shifted), np.exp(-shifted / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ coefficients - values) ** 2)), coefficients

    # golden section on log tau, the linear terms solved inside
    low, high = math.log(span / 100), math.log(span * 100)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(120):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if solve(math.exp(inner_low))[0] < solve(math.exp(inner_high))[0]:
            high = inner_high
        else:
            low = inner_low
    tau = math.exp((low + high) / 2)
    residual, (final, amplitude) = solve(tau)

    if tau < span / 90 or tau > span * 90:
        raise ValueError(f"no exponential tail in the record (tau {tau:g} s over {span:g} s)")
    remaining = abs(amplitude * math.exp(-span / tau))
    if final == 0 or remaining > TAIL_SPAN_LIMIT * abs(final):
        raise ValueError(f"tail fit extrapolates too far ({remaining:g} of {final:g})")
    if math.sqrt(residual / time.size) > TAIL_RESIDUAL * abs(amplitude):
        raise ValueError("record does not follow one exponential")
    return float(final), float(tau)


def band_edges(frequency, response, bounded=False):
    """Signed mid-band gain and both -3 dB edges of a band-pass response.

    An edge outside the sweep fails, or with bounded gives the end of the
    sweep that it lies beyond, a bound on the edge rather than its value."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 5:
        raise ValueError("response needs at least 5 points of matching shape")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ValueError("response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise from above zero")

    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 0:
        raise ValueError("response is zero")
    gain = magnitude[peak] * (1 if response[peak].real >= 0 else -1)
    level = magnitude[peak] / math.sqrt(2)

    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if (below.size == 0 or above.size == 0) and not bounded:
        raise ValueError("a band edge lies outside the swept range")

    def crossing(k, j):
        # interpolate in log frequency and dB between samples k and j
        a, b = 20 * math.log10(magnitude[k]), 20 * math.log10(magnitude[j])
        target = 20 * math.log10(level)
        share = (target - a) / (b - a)
        return 10 ** (math.log10(frequency[k]) + share * (math.log10(frequency[j]) - math.log10(frequency[k])))

    lowest = frequency[0] if below.size == 0 else crossing(below[-1], below[-1] + 1)
    highest = frequency[-1] if above.size == 0 else crossing(peak + above[0] - 1, peak + above[0])
    return float(gain), float(lowest), float(highest)


def tone_phasors(time, values, frequencies):
    """Complex amplitudes of several tones, a slow quadratic drift removed."""
    time, values = _series(time, values)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies <= 0):
        raise ValueError("tone frequencies must be positive")
    span = time[-1] - time[0]
    if span * frequencies.min() < 2:
        raise ValueError("record spans less than two periods of the lowest tone")
    if time.size < 4 * (2 * frequencies.size + 3):
        raise ValueError("record holds too few samples for its tones")
    centred = (time - time[0]) / span - 0.5
    columns = [np.ones_like(time), centred, centred ** 2]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients[3::2] - 1j * coefficients[4::2]


def level_reached(time, values, start, stop, direction):
    """Lowest (direction -1) or highest (+1) value inside a window."""
    time, values = _series(time, values)
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("window holds fewer than two samples")
    return float(values[inside].min() if direction < 0 else values[inside].max())


def value_at(time, values, moment):
    time, values = _series(time, values, least=2)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the record")
    return float(np.interp(moment, time, values))


def fastest_slope(time, values, start, stop, direction, span=SLOPE_SPAN):
    """Largest rate of change in one direction, averaged over span."""
    time, values = _series(time, values)
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    if not (time[0] <= start < stop <= time[-1]) or stop - start < 2 * span:
        raise ValueError("slope window lies outside the record or is too short")
    grid = np.arange(start, stop + span / 8, span / 4)
    grid = grid[grid <= stop]
    sampled = np.interp(grid, time, values)
    rate = (sampled[4:] - sampled[:-4]) / (grid[4:] - grid[:-4])
    fastest = float(direction * rate.max()) if direction > 0 else float(-rate.min())
    if fastest <= 0:
        raise ValueError("output never moves in the expected direction")
    return fastest


def integrated_rms(frequency, density):
    """Rms of a density in V^2/Hz, each segment taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("density needs at least 2 points of matching shape")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise ValueError("density holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise from above zero")
    if np.any(density < 0):
        raise ValueError("density is negative")

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def dominant_sources(totals, count=NOISE_LISTED):
    """Devices ranked by integrated output noise, generators folded away."""
    if not totals:
        raise ValueError("no device noise listed")
    devices = {name: value for name, value in totals.items()
               if not (GENERATOR_SUFFIX.search(name)
                       and GENERATOR_SUFFIX.sub("", name) in totals)}
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return ranked[:count]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _receiver_front(header, netlist, reltol=None):
    """PTAT, detector, BBA and its comparator load, logic pins low."""
    option = f".option reltol={reltol:g}\n" if reltol else ""
    return f"""{header}
{netlist}
{spice.parent_includes()}{option}
* supply and bias
vsupply     vsupply 0 dc {{vdd}}
rsupply     vsupply vdd 10
xptat       vdd 0 vcm vbn vbp irep ptat

* signal path
xdetector   pin vcm irep vbn vedp vedn 0 detector
xbba        vdd 0 vedp vedn vcm vbn voamp bba
xcomparator vdd 0 voamp vbn 0 0 0 0 0 0 0 din comparator

* wire loads
{WIRE_LOADS}
"""


def _step_pwl(sign, amplitude):
    """One differential half of the input step, held then released.

    Flat corners follow each edge at STEP_DENSE, since a source corner is a
    breakpoint and holds the time step short while the output slews.
    """
    level = sign * amplitude / 2
    release = STEP_START + STEP_HOLD
    dense = STEP_DENSE * np.arange(1, int(round(STEP_DENSE_SPAN / STEP_DENSE)) + 1)
    points = [(0, 0), (STEP_START, 0), (STEP_START + STEP_EDGE, level)]
    points += [(STEP_START + STEP_EDGE + offset, level) for offset in dense]
    points += [(release, level), (release + STEP_EDGE, 0)]
    points += [(release + STEP_EDGE + offset, 0) for offset in dense]
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def tone_frequencies(decade):
    """Tones of one decade, the top decade closed by its upper end."""
    count = TONES_PER_DECADE + (1 if decade == max(TONE_DECADES) else 0)
    return [10 ** (decade + k / TONES_PER_DECADE) for k in range(count)]


def _tone_source(side, frequencies):
    """Tones from VCM to one drive node, faded in over the first periods.

    Schroeder phases keep the crest low, and the raised-cosine fade keeps
    the switch-on from kicking the high-pass state, whose slow return
    would leak into the fitted tones.
    """
    sign = 1 if side == "p" else -1
    count = len(frequencies)
    fade = TONE_FADE_PERIODS / min(frequencies)
    terms = " + ".join(
        f"sin({2 * math.pi * frequency:.8g} * time + {-math.pi * k * (k + 1) / count:.6g})"
        for k, frequency in enumerate(frequencies))
    envelope = f"(time < {fade:.6g} ? 0.5 - 0.5 * cos({math.pi / fade:.8g} * time) : 1)"
    return (f"bdrive_{side}    drive_{side} vcm v = {sign * TONE_INPUT_V / 2:g} * {envelope}"
            f" * ({terms})")


def _bba_bench(header, netlist, drive, trim="0 0 0 0 0 0"):
    """BBA between the ladders' source and the comparator, PTAT bias."""
    return f"""{header}
{netlist}
{spice.parent_includes()}
* supply and bias, the detector loading IREP and VBN
vsupply     vsupply 0 dc {{vdd}}
rsupply     vsupply vdd 10
xptat       vdd 0 vcm vbn vbp irep ptat
xdetector   pin vcm irep vbn ladder_p ladder_n 0 detector
rpin        pin 0 1k

* ladder outputs, differential drive through their source resistance
{drive}
rdrive_p    drive_p vedp {LADDER_OHM:g}
rdrive_n    drive_n vedn {LADDER_OHM:g}
xload_p     vedp 0 {frontend.LADDER_LOAD}
xload_n     vedn 0 {frontend.LADDER_LOAD}

* DUT and its load
xbba        vdd 0 vedp vedn vcm vbn voamp bba
xcomparator vdd 0 voamp vbn 0 {trim} din comparator

* wire loads
{WIRE_LOADS}
"""


def bba_deck(header, netlist, direction, amplitude, ac=True, held_only=False):
    """Held input step, with the .ac response for comparison.

    direction -1 is a positive ladder difference, the carrier's sign,
    which pulls VOAMP down. With held_only the run stops at the release.
    """
    stop = STEP_START + STEP_HOLD + (0 if held_only else STEP_RECOVERY)
    sign = -direction
    drive = f"""vdrive_p    drive_p vcm dc 0 ac 0.5  pwl({_step_pwl(sign, amplitude)})
vdrive_n    drive_n vcm dc 0 ac -0.5 pwl({_step_pwl(-sign, amplitude)})"""
    analysis = f"""ac dec {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}
let response      = v(voamp) / (v(vedp) - v(vedn))
let response_real = real(response)
let response_imag = imag(response)
wrdata bba_ac.txt response_real response_imag
""" if ac else ""
    return f"""* BBA swing and slew
{_bba_bench(header, netlist, drive)}
.control
set wr_singlescale
set wr_vecnames
op
let voamp_idle = v(voamp)
print voamp_idle
{analysis}save v(voamp) v(vedp) v(vedn)
tran {STEP_TRAN_STEP:g} {stop:g} 0 {STEP_TRAN_MAX:g}
let ladder = v(vedp) - v(vedn)
wrdata bba_step.txt v(voamp) ladder
.endc
.end
"""


def tone_deck(header, netlist, frequencies):
    """Small tones at the ladder outputs for the BBA's response."""
    step = 1 / (max(frequencies) * TONE_POINTS)
    stop = TONE_PERIODS / min(frequencies)
    drive = _tone_source("p", frequencies) + "\n" + _tone_source("n", frequencies)
    return f"""* BBA response from {min(frequencies):g} Hz
{_bba_bench(header, netlist, drive, TONE_TRIM)}
.option reltol={TONE_RELTOL:g}

.control
set wr_singlescale
set wr_vecnames
save v(voamp) v(vedp) v(vedn)
tran {step:.4g} {stop:.4g} {stop - TONE_FIT_PERIODS / min(frequencies):.6g} {step:.4g}
let ladder = v(vedp) - v(vedn)
wrdata bba_tones.txt v(voamp) ladder
.endc
.end
"""


def noise_deck(header, netlist):
    """Whole front end at idle, the RF pin terminated by the match."""
    return f"""* Output noise at VOAMP, no carrier
{_receiver_front(header, netlist)}
{frontend.match_network("dc 0 ac 1")}
.control
set wr_singlescale
set wr_vecnames
option sparse
noise v(voamp) vantenna dec {NOISE_POINTS} {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g} 1
setplot noise2
print all > noise_totals.txt
noise v(voamp) vantenna dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot noise3
let density = onoise_spectrum * onoise_spectrum
wrdata noise.txt density
.endc
.end
"""


def step_deck(header, netlist, power_dbm):
    """433 MHz carrier switched on from idle, BBA and comparator attached."""
    return f"""* VOAMP step at {power_dbm:g} dBm
{_receiver_front(header, netlist, reltol=1e-4)}
{frontend.match_network(frontend.carrier_source(power_dbm, CARRIER_ON))}
.control
set wr_singlescale
set wr_vecnames
save v(voamp) v(vedp) v(vedn)
tran {CARRIER_STEP:g} {CARRIER_STOP:g} 0 {CARRIER_STEP:g}
let ladder = v(vedp) - v(vedn)
wrdata step.txt v(voamp) ladder
.endc
.end
"""


# ---------------------------------------------------------------------------
# Front-end sweep
# ---------------------------------------------------------------------------

def frontend_point(header, netlist, folder, power_dbm):
    """Rin and settled ladder difference at one antenna power."""
    measured = frontend.measure_carrier(power_dbm, header, netlist, folder, SWEEP_STOP,
                                        step=SWEEP_STEP, load=AMPLIFIER_INPUT)
    time, ladder = measured["time"], measured["ladder"]
    centers, means = window_means(time, ladder, TAIL_PERIODS / frontend.CARRIER_HZ)
    tail = centers >= TAIL_START
    settled, tail_tau = exponential_tail(centers[tail], means[tail])
    return {
        "power_dbm":   power_dbm,
        "rin_ohm":     measured["rin_ohm"],
        "ladder_v":    settled,
        "tail_tau_s":  tail_tau,
        "centers":     centers,
        "means":       means,
    }


def _pool(workers):
    """Pool as wide as the cores given, or narrower where a width is given."""
    if workers is None:
        return cores.pool()
    if workers < 1:
        raise ValueError("at least one worker is needed")
    return cores.pool(workers)


def _sweep_jobs(pool, header, netlist, folder, powers_dbm):
    powers = [float(power) for power in powers_dbm]
    if not powers or len(set(powers)) != len(powers):
        raise ValueError("powers must be a list without repeats")
    if TAU_POWER_DBM not in powers:
        raise ValueError(f"the sweep must hold {TAU_POWER_DBM} dBm for the ladder time constant")
    folder = Path(folder) / "sweep"
    return [pool.submit(cores.limited, frontend_point, header, netlist, folder, power)
            for power in powers]


def _sweep_result(points):
    points = sorted(points, key=lambda point: point["power_dbm"])
    reference = next(point for point in points if point["power_dbm"] == TAU_POWER_DBM)
    rise = frontend.rise_time_constant(reference["centers"], reference["means"], 0.0,
                                       reference["ladder_v"])
    return {
        "frontend_power_dbm": [point["power_dbm"] for point in points],
        "frontend_ladder_v":  [point["ladder_v"] for point in points],
        "frontend_rin_ohm":   [point["rin_ohm"] for point in points],
        "ladder_tau_s":       rise,
        "ladder_tail_tau_s":  reference["tail_tau_s"],
    }


def frontend_sweep(header, netlist, folder, powers_dbm=SWEEP_POWERS_DBM, workers=None):
    """Settled ladder difference and Rin at 433 MHz over antenna power."""
    with _pool(workers) as pool:
        jobs = _sweep_jobs(pool, header, netlist, folder, powers_dbm)
        return _sweep_result([job.result() for job in jobs])


# ---------------------------------------------------------------------------
# BBA
# ---------------------------------------------------------------------------

def bba_step(header, netlist, folder, direction, amplitude, ac=False, held_only=False):
    """Idle level, response and step waveform for one step."""
    name = f"bba_{'fall' if direction < 0 else 'rise'}_{amplitude * 1e3:g}mv"
    run_folder = Path(folder) / name
    figures = spice.run(bba_deck(header, netlist, direction, amplitude, ac, held_only),
                        run_folder, name)
    result = {"direction": direction, "amplitude": amplitude, "held_only": held_only,
              "idle": spice.single(figures, "voamp_idle")}
    if ac:
        frequency, columns = frontend.read_columns(run_folder / "bba_ac.txt",
                                                   ["response_real", "response_imag"])
        result["response"] = (frequency, columns["response_real"] + 1j * columns["response_imag"])
    result["time"], columns = frontend.read_columns(run_folder / "bba_step.txt",
                                                    ["v(voamp)", "ladder"])
    result["voamp"] = columns["v(voamp)"]
    return result


def bba_tones(header, netlist, folder, decade):
    """BBA response at the tones of one decade."""
    frequencies = tone_frequencies(decade)
    name = f"bba_tones_{decade}"
    run_folder = Path(folder) / name
    spice.run(tone_deck(header, netlist, frequencies), run_folder, name)
    time, columns = frontend.read_columns(run_folder / "bba_tones.txt", ["v(voamp)", "ladder"])
    output = tone_phasors(time, columns["v(voamp)"], frequencies)
    drive = tone_phasors(time, columns["ladder"], frequencies)
    if np.any(np.abs(drive) < 0.05 * TONE_INPUT_V):
        raise spice.SimulationError(f"{name} lost its drive tones")
    return frequencies, output / drive


def step_figures(time, voamp, idle, direction):
    """Level reached, fastest slope and recovery of one held step."""
    release = STEP_START + STEP_HOLD
    stop = release + STEP_RECOVERY
    return {
        "reached":       level_reached(time, voamp, STEP_START, release, direction),
        "slew":          fastest_slope(time, voamp, STEP_START, release, direction),
        "hold_end":      value_at(time, voamp, release - SLOPE_SPAN),
        "release_peak":  level_reached(time, voamp, release, stop, -direction),
        "residual":      value_at(time, voamp, stop) - idle,
    }


def _bba_jobs(pool, header, netlist, folder, for_model=False):
    jobs = []
    for amplitude in sorted(STEP_INPUTS_V, reverse=True):
        for direction in (-1, 1):
            if for_model and direction > 0 and amplitude != max(STEP_INPUTS_V):
                continue
            ac = direction < 0 and amplitude == max(STEP_INPUTS_V)
            jobs.append(pool.submit(cores.limited, bba_step, header, netlist, folder,
                                    direction, amplitude, ac, for_model))
    decades = TONE_DECADES[:-1] if for_model else TONE_DECADES
    tones = [pool.submit(cores.limited, bba_tones, header, netlist, folder, decade)
             for decade in decades]
    return jobs, tones


def top_tones_needed(tones):
    """True where the low-pass edge does not fall within the tones run so far.

    Above the edge the response only falls, so a crossing found below the
    top decade is the one that the full set of tones gives."""
    frequency = np.concatenate([np.asarray(tone[0]) for tone in tones])
    response = np.concatenate([np.asarray(tone[1]) for tone in tones])
    order = np.argsort(frequency)
    _, _, lowpass = band_edges(frequency[order], response[order], bounded=True)
    return bool(lowpass >= frequency[order][-1])


def _response_figures(prefix, frequency, response):
    # A broken amplifier can put an edge beyond the tones; the model then
    # runs with the sweep's end, and the log says so.
    gain, highpass, lowpass = band_edges(frequency, response, bounded=True)
    for name, edge in (("high-pass", highpass), ("low-pass", lowpass)):
        if edge in (frequency[0], frequency[-1]):
            print(f"baseband: the {name} edge lies beyond the sweep, {edge:g} Hz used",
                  file=sys.stderr)
    return {
        f"{prefix}gain":        gain,
        f"{prefix}highpass_hz": highpass,
        f"{prefix}lowpass_hz":  lowpass,
        f"{prefix}freq_hz":     list(frequency),
        f"{prefix}magnitude":   list(np.abs(response)),
        f"{prefix}phase_deg":   list(np.degrees(np.angle(response))),
    }


def _bba_result(steps, tones, for_model=False):
    """The amplifier's figures; for_model takes the held levels alone, from
    every fall and the largest rise, and tones that may stop a decade short."""
    idle = [step["idle"] for step in steps]
    if max(idle) - min(idle) > 1e-6:
        raise spice.SimulationError("the BBA runs found different idle levels")
    result = {"voamp_idle_v": idle[0], "bba_step_input_v": sorted(STEP_INPUTS_V)}

    # transient tones, then .ac for comparison
    least = len(TONE_DECADES) - 1 if for_model else len(TONE_DECADES)
    if not least <= len(tones) <= len(TONE_DECADES):
        raise spice.SimulationError("BBA tone runs missing")
    if len(tones) < len(TONE_DECADES) and top_tones_needed(tones):
        raise spice.SimulationError("the low-pass edge lies above the tones run")
    frequency = np.concatenate([np.asarray(tone[0]) for tone in tones])
    response = np.concatenate([np.asarray(tone[1]) for tone in tones])
    order = np.argsort(frequency)
    result.update(_response_figures("bba_", frequency[order], response[order]))
    ac = next((step["response"] for step in steps if "response" in step), None)
    if ac is None:
        raise spice.SimulationError("BBA .ac response missing")
    result.update(_response_figures("bba_ac_", *ac))

    # the levels that the model reads
    if for_model:
        for direction, label, wanted in ((-1, "fall", sorted(STEP_INPUTS_V)),
                                         (1, "rise", [max(STEP_INPUTS_V)])):
            chosen = sorted((step for step in steps if step["direction"] == direction),
                            key=lambda step: step["amplitude"])
            if [step["amplitude"] for step in chosen] != wanted:
                raise spice.SimulationError(f"BBA {label} steps missing")
            result[f"bba_{label}_level_v"] = [
                level_reached(step["time"], step["voamp"], STEP_START, STEP_START + STEP_HOLD,
                              direction) for step in chosen]
        result["voamp_min_v"] = result["bba_fall_level_v"][-1]
        result["voamp_max_v"] = result["bba_rise_level_v"][-1]
        return result

    # each sign, step by step from the smallest
    if any(step.get("held_only") for step in steps):
        raise spice.SimulationError("BBA steps stop at their release")
    grid = np.arange(0.0, STEP_START + STEP_HOLD + STEP_RECOVERY + WAVE_STEP / 2, WAVE_STEP)
    result["bba_wave_time_s"] = list(grid)
    for direction, label in ((-1, "fall"), (1, "rise")):
        chosen = sorted((step for step in steps if step["direction"] == direction),
                        key=lambda step: step["amplitude"])
        if [step["amplitude"] for step in chosen] != sorted(STEP_INPUTS_V):
            raise spice.SimulationError(f"BBA {label} steps missing")
        figures = [step_figures(step["time"], step["voamp"], step["idle"], direction)
                   for step in chosen]
        result[f"bba_{label}_wave_v"] = [list(np.interp(grid, step["time"], step["voamp"]))
                                         for step in chosen]
        result[f"bba_{label}_level_v"] = [figure["reached"] for figure in figures]
        result[f"bba_{label}_hold_end_v"] = [figure["hold_end"] for figure in figures]
        result[f"bba_{label}_release_peak_v"] = [figure["release_peak"] for figure in figures]
        result[f"bba_{label}_residual_v"] = [figure["residual"] for figure in figures]
        result[f"bba_slew_{label}_v_per_s"] = figures[-1]["slew"]

    result["voamp_min_v"] = result["bba_fall_level_v"][-1]
    result["voamp_max_v"] = result["bba_rise_level_v"][-1]
    result["bba_slew_v_per_s"] = min(result["bba_slew_fall_v_per_s"],
                                     result["bba_slew_rise_v_per_s"])
    return result


def bba_parameters(header, netlist, folder, workers=None):
    """Gain, band edges, idle level, swing, slew and recovery of the BBA."""
    with _pool(workers) as pool:
        steps, tones = _bba_jobs(pool, header, netlist, folder)
        return _bba_result([job.result() for job in steps], [job.result() for job in tones])


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def read_noise_totals(log_text):
    """Integrated output noise of each device, from the printed noise2 plot."""
    totals = {}
    for line in log_text.splitlines():
        match = NOISE_TOTAL_LINE.match(line)
        if match:
            totals[match.group(1) or ""] = float(match.group(2))
    return totals


def noise_density(header, netlist, folder):
    """Output noise density at VOAMP at idle and its integral."""
    run_folder = Path(folder) / "noise"
    spice.run(noise_deck(header, netlist), run_folder, "noise")
    log = (run_folder / "noise.log").read_text()
    if not re.search(r"using sparse", log, re.I) or re.search(r"using klu", log, re.I):
        raise spice.SimulationError("the noise run did not use the sparse solver")
    frequency, columns = frontend.read_columns(run_folder / "noise.txt", ["density"])
    density = columns["density"]
    listing = run_folder / "noise_totals.txt"
    if not listing.exists():
        raise spice.SimulationError(f"{listing} missing")

    # poly resistors must make noise
    totals = read_noise_totals(listing.read_text())
    poly = [value for name, value in totals.items()
            if "rbody" in name and not GENERATOR_SUFFIX.search(name)]
    if not poly or max(poly) <= 0:
        raise spice.SimulationError("no poly resistor makes noise at VOAMP")
    band = totals.get("")
    if band is None:
        raise spice.SimulationError("band total missing from the noise run")
    return {
        "noise_freq_hz":         list(frequency),
        "noise_voamp_v2_per_hz": list(density),
        "noise_rms_v":           integrated_rms(frequency, density),
        "noise_band_hz":         list(NOISE_BAND_HZ),
        "noise_band_rms_v":      band,
        "noise_dominant":        dominant_sources({name: value for name, value in totals.items()
                                                   if name}),
    }


# ---------------------------------------------------------------------------
# VOAMP step at 433 MHz
# ---------------------------------------------------------------------------

def voamp_step(header, netlist, folder, power_dbm):
    """Transistor VOAMP waveform for a carrier switched on from idle."""
    name = f"step_{abs(power_dbm):g}dbm"
    run_folder = Path(folder) / name
    spice.run(step_deck(header, netlist, power_dbm), run_folder, name)
    time, columns = frontend.read_columns(run_folder / "step.txt", ["v(voamp)", "ladder"])
    voamp, ladder = columns["v(voamp)"], columns["ladder"]

    # idle, then the last window in whole carrier periods
    idle = time < CARRIER_ON
    before = frontend.mean_value(time[idle], voamp[idle])
    last = time >= CARRIER_STOP - SETTLED_WINDOW
    last[last] = frontend.whole_periods(time[last], frontend.CARRIER_HZ)
    after = frontend.mean_value(time[last], voamp[last])
    earlier = (time >= CARRIER_STOP - 2 * SETTLED_WINDOW) & (time < CARRIER_STOP - SETTLED_WINDOW)
    drift = after - frontend.mean_value(time[earlier], voamp[earlier])

    width = CARRIER_STOP / WAVE_POINTS
    centers, wave = window_means(time, voamp, width, 0.0, CARRIER_STOP)
    _, ladder_wave = window_means(time, ladder, width, 0.0, CARRIER_STOP)
    return {
        "power_dbm":        power_dbm,
        "carrier_on_s":     CARRIER_ON,
        "carrier_stop_s":   CARRIER_STOP,
        "window_s":         SETTLED_WINDOW,
        "voamp_before_v":   before,
        "voamp_after_v":    after,
        "voamp_step_v":     after - before,
        "voamp_drift_v":    drift,
        "voamp_time_s":     list(centers),
        "voamp_wave_v":     list(wave),
        "ladder_wave_v":    list(ladder_wave),
    }


# ---------------------------------------------------------------------------
# All parameters
# ---------------------------------------------------------------------------

def parameters(header, netlist, folder, workers=None, for_model=False):
    """Front-end sweep, BBA and noise at one corner, run side by side.

    for_model runs only what the model reads. The amplifier's steps then
    stop at their release, which leaves the held part of each run as it was
    to the last digit, the smaller rises are left out, and the top decade of
    tones runs only where the low-pass edge lies above the decade below."""
    with _pool(workers) as pool:
        sweep = _sweep_jobs(pool, header, netlist, folder, SWEEP_POWERS_DBM)
        steps, tones = _bba_jobs(pool, header, netlist, folder, for_model)
        noise = pool.submit(cores.limited, noise_density, header, netlist, folder)
        result = _sweep_result([job.result() for job in sweep])
        tones = [job.result() for job in tones]
        if for_model and top_tones_needed(tones):
            tones.append(pool.submit(cores.limited, bba_tones, header, netlist, folder,
                                     max(TONE_DECADES)).result())
        result.update(_bba_result([job.result() for job in steps], tones, for_model))
        result.update(noise.result())
    return result
