# ---------------------------------------------------------------------------
# slicing.py  Comparator and oscillator parameters for the model
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from ratwake import cdr, cores, spice, trim
from ratwake.cdr import MeasurementError
from ratwake.packets import CHIP_PERIOD

TRIM_TEMP  = 27
TRIM_VDD   = 1.8
RATES      = (0, 1)

# response against overdrive
OVERDRIVES        = (1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 300e-3)
QUIET_DISTANCE    = 20e-3       # start level beyond the trip, where DIN holds
SOURCE_RESISTANCE = 100e3       # a stiff step, as benches/threshold.sp drives it
SOURCE_LOAD       = 30e-15
RESPONSE_START    = 1e-6        # from the operating point at VCM to the first level
RESPONSE_EDGE     = 10e-9
RESPONSE_HOLD     = 30e-6       # at a start level before each step
RESPONSE_WAIT     = 40e-6       # after each step, the longest delay counted
RESPONSE_STEP     = 20e-9       # DIN's charge is below chgtol, so its edges get no shorter step
LEVEL_TOLERANCE   = 0.5e-3       # the source settles its largest step to 0.1 mV
SWEEP_SPAN        = 80e-3
SWEEP_COARSE      = 0.5e-3
SWEEP_FINE        = 0.01e-3

# threshold filter
FILTER_STEP_TIME = 200e-6
FILTER_EDGE      = 1e-6
SMALL_STEP       = 5e-3
LARGE_STEP       = 0.3
SMALL_CHIPS      = 60
LARGE_CHIPS      = 8
SMALL_POINTS     = 50           # time steps a chip
LARGE_POINTS     = 200
SLOPE_SKIP       = 0.1          # chips after the edge, past the gates' feedthrough
SLOPE_SPAN       = 0.1          # chips over which a slope is averaged
SETTLED_TAIL     = 0.1          # last fraction of the window, which must be flat
SETTLED_CHANGE   = 0.02         # to within this fraction of the change

# oscillator timing
CLOCK_SETTLE     = 20e-6
DATA_EDGE        = 20e-9
FIRST_FRACTION   = 0.6          # first CLK rise after release, in periods
DELAY_FRACTION   = 0.1          # delay element, in chips
FREE_PERIODS     = 6            # uninterrupted periods after the four DIN edges
NARROW_WIDTHS    = (0.3, 0.7)   # DIN pulses, in delay elements
START_ENABLE     = 200e-9       # EN after the packet's first DIN rise, as in benches/cdr.py
POINTS_PER_CHIP  = 2000
PERIOD_SPREAD    = 0.01         # free periods within this fraction of their median


# ---------------------------------------------------------------------------
# Headers and runs
# ---------------------------------------------------------------------------

def header_temp(header_text):
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header_text, re.M | re.I)
    if not match:
        raise spice.SimulationError("header sets no .temp")
    return float(match.group(1))


def moved_header(header_text, temp, vdd):
    """The corner's header with its temperature and supply moved, as for a trim."""
    header_temp(header_text)
    cdr.header_vdd(header_text)
    lines = []
    for line in header_text.splitlines():
        word = line.strip().lower()
        if word.startswith(".temp"):
            line = f".temp {temp:g}"
        elif word.startswith(".param vdd"):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def held_pins(code, vdd):
    bits = trim.code_bits(code)
    return "\n".join(f"VTRIM{bit} TRIM{bit} 0     {bits[f'TRIM{bit}'] * vdd:g}"
                     for bit in range(5, -1, -1))


def bias(header_text, netlist_text, title):
    """PTAT and its replica load, as the comparator's benches have them."""
    return f"""* {title}
{header_text}
{netlist_text}
.option gmin=1e-15

VDD    VDD   0     {{vdd}}
VSS    VSS   0     0

XPTAT  VDD   VSS   VCM VBN VBP IREP ptat
XMREP  IREP  IREP  VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------

def level_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasurementError(f"{moment:.6g} s lies outside the waveform")
    return float(np.interp(moment, times, values))


def first_after(moments, start, stop=float("inf")):
    """First moment after start and before stop, or None."""
    later = [moment for moment in moments if start < moment < stop]
    return min(later) if later else None


def switching_delays(times, din, steps, vdd):
    """Delay from each step to DIN crossing mid-supply, None where it does not switch.

    steps holds (time, rising, window); DIN must sit in the other state at the step."""
    rising, falling = cdr.edges(times, din, vdd)
    delays = []
    for moment, up, window in steps:
        before = level_at(times, din, moment)
        if (before > vdd / 2) == up:
            raise MeasurementError(f"DIN is already {'high' if up else 'low'} at the step "
                                   f"at {moment:.6g} s")
        crossing = first_after(rising if up else falling, moment, moment + window)
        delays.append(None if crossing is None else crossing - moment)
    return delays


def check_levels(times, values, checks, tolerance):
    """Each (time, level) pair must hold in the waveform."""
    for moment, expected in checks:
        found = level_at(times, values, moment)
        if abs(found - expected) > tolerance:
            raise MeasurementError(f"{found:.6g} V at {moment:.6g} s, expected {expected:.6g} V")


def drop_unswitched(overdrives, rise, fall):
    """Overdrives at which DIN switched on both edges; only the smallest may miss."""
    kept = [index for index in range(len(overdrives))
            if rise[index] is not None and fall[index] is not None]
    dropped = [index for index in range(len(overdrives)) if index not in kept]
    order = sorted(range(len(overdrives)), key=lambda index: overdrives[index])
    if dropped and sorted(dropped, key=lambda index: overdrives[index]) != order[:len(dropped)]:
        raise MeasurementError("DIN misses a step with more overdrive than one it takes")
    if not kept:
        raise MeasurementError("DIN switches at no overdrive")
    return ([overdrives[index] for index in kept], [rise[index] for index in kept],
            [fall[index] for index in kept], [overdrives[index] for index in dropped])


def time_constant(times, values, step_time):
    """Time from the step to 63.2 % of the change, which must have settled."""
    if not times[0] <= step_time < times[-1]:
        raise MeasurementError("the step lies outside the waveform")
    start, end = level_at(times, values, step_time), float(values[-1])
    change = end - start
    if change == 0:
        raise MeasurementError("the waveform does not move after the step")
    tail = times >= times[-1] - SETTLED_TAIL * (times[-1] - step_time)
    if np.ptp(values[tail]) > SETTLED_CHANGE * abs(change):
        raise MeasurementError("the waveform has not settled by the end of the run")
    target = start + (1 - np.exp(-1)) * change
    after = np.nonzero((times > step_time) & ((values - target) * np.sign(change) >= 0))[0]
    if len(after) == 0 or after[0] == 0:
        raise MeasurementError("the waveform never reaches 63 % of its change")
    index = after[0]
    fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]) - step_time)


def fastest_slope(times, values, start, stop, span, direction):
    """Largest slope in the given direction (+1 rising, -1 falling), averaged over span."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError("slope window lies outside the waveform")
    if not 0 < span < stop - start:
        raise MeasurementError("slope span does not fit its window")
    grid = np.linspace(start, stop - span, 400)
    slopes = (np.interp(grid + span, times, values) - np.interp(grid, times, values)) / span
    fastest = float(np.max(direction * slopes))
    if fastest <= 0:
        raise MeasurementError(f"the waveform never {'rises' if direction > 0 else 'falls'}")
    return fastest


# ---------------------------------------------------------------------------
# Response against overdrive
# ---------------------------------------------------------------------------

def response_schedule(overdrives):
    """Source points as (time, offset from the trip) and the steps as (time, rising, window).

    Each overdrive takes a step toward DIN high from the quiet side, then one
    toward DIN low from the loud side. The carrier makes VOAMP fall, and DIN
    is high while VOAMP - VTHR lies below the trip."""
    points = [(0.0, None), (RESPONSE_START, QUIET_DISTANCE)]
    steps = []
    moment = RESPONSE_START + RESPONSE_HOLD
    for overdrive in overdrives:
        for target, after, rising in ((-overdrive, -QUIET_DISTANCE, True),
                                      (overdrive, QUIET_DISTANCE, False)):
            points += [(moment, points[-1][1]), (moment + RESPONSE_EDGE, target)]
            steps.append((moment + RESPONSE_EDGE / 2, rising, RESPONSE_WAIT))
            moment += RESPONSE_EDGE + RESPONSE_WAIT
            points += [(moment, target), (moment + RESPONSE_EDGE, after)]
            moment += RESPONSE_EDGE + RESPONSE_HOLD
    return points, steps, moment


def held_levels(points, trip):
    """VOAMP - VCM just before each edge of the source; a pair of points
    opens with the level held before its edge."""
    return [(moment - RESPONSE_EDGE, trip + offset) for moment, offset in points[2::2]]


def response_deck(header_text, netlist_text, code, vdd, overdrives, resistance):
    """Static trip with VTHR held, then steps of VOAMP around it.

    An ideal source holds VTHR at VCM, so the threshold cannot follow the
    steps. The trip is found by DC sweeps of VOAMP and the transient's levels
    are placed around it through the parameter trip. VOAMP is driven through
    the given resistance and the bba's own output capacitance."""
    points, _, stop = response_schedule(overdrives)
    pwl = " ".join(f"{moment:.9g} " + ("0" if offset is None else f"{{trip + {offset:.6g}}}")
                   for moment, offset in points)
    return f"""{bias(header_text, netlist_text, "comparator response with the threshold held")}
* At gmin 1e-15 every DC point fails its plain Newton attempt.
.option noopiter
.param trip=0

EHOLD   XCMP.VTHR 0     VCM 0 1
ESOURCE SOURCE  SWEEP   VCM 0 1
VSWEEP  SWEEP   SHIFT   0
VSHIFT  SHIFT   0       PWL({pwl})
RSOURCE SOURCE  VOAMP   {resistance:.6g}
CSOURCE VOAMP   VSS     {SOURCE_LOAD:g}

XCMP   VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator
CDIN   DIN   VSS   5f

VRATE  RATE  0     0
{held_pins(code, vdd)}

.control
set num_threads=1
set wr_singlescale
save v(DIN) v(VOAMP) v(VCM)

* static trip
dc VSWEEP {-SWEEP_SPAN:.6g} {SWEEP_SPAN:.6g} {SWEEP_COARSE:.6g}
meas dc shift_coarse when v(DIN)={vdd / 2:g} cross=1
let fine_low = shift_coarse - {2 * SWEEP_COARSE:.6g}
let fine_high = shift_coarse + {2 * SWEEP_COARSE:.6g}
dc VSWEEP $&fine_low $&fine_high {SWEEP_FINE:.6g}
meas dc shift_trip when v(DIN)={vdd / 2:g} cross=1
let trip_held = shift_trip
print trip_held

* steps around it
alterparam trip = $&shift_trip
reset
alter @VSWEEP[dc] = 0
tran {RESPONSE_STEP:.6g} {stop:.9g} 0 {RESPONSE_STEP:.6g}
wrdata response.txt v(DIN) v(VOAMP) v(VCM)
.endc
.end
"""


def response(header_text, netlist_text, folder, code, vdd, resistance=SOURCE_RESISTANCE,
             overdrives=OVERDRIVES):
    """Static trip (V) and the delays of DIN after each step, None where it misses."""
    folder = Path(folder)
    figures = spice.run(response_deck(header_text, netlist_text, code, vdd, overdrives, resistance),
                        folder, "response")
    trip = spice.single(figures, "trip_held")
    times, (din, voamp, vcm) = cdr.read_waveform(folder / "response.txt", 3)
    points, steps, _ = response_schedule(overdrives)
    check_levels(times, voamp - vcm, held_levels(points, trip), LEVEL_TOLERANCE)
    delays = switching_delays(times, din, steps, vdd)
    return (trip, [delay for (_, rising, _), delay in zip(steps, delays) if rising],
            [delay for (_, rising, _), delay in zip(steps, delays) if not rising])


# ---------------------------------------------------------------------------
# Threshold filter
# ---------------------------------------------------------------------------

def filter_deck(header_text, netlist_text, code, vdd, rate):
    """A small step for the time constant, then large steps each way for the slew."""
    chip = CHIP_PERIOD[rate]
    small_stop = FILTER_STEP_TIME + SMALL_CHIPS * chip
    large_stop = FILTER_STEP_TIME + LARGE_CHIPS * chip
    runs = []
    for name, size, stop, points in (("small", SMALL_STEP, small_stop, SMALL_POINTS),
                                     ("rise", LARGE_STEP, large_stop, LARGE_POINTS),
                                     ("fall", -LARGE_STEP, large_stop, LARGE_POINTS)):
        step = chip / points
        runs.append(f"alterparam step_size = {size:g}\nreset\n"
                    f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
                    f"wrdata {name}.txt v(XCMP.VTHR)\ndestroy all")
    control = "\n".join(runs)
    return f"""{bias(header_text, netlist_text, "threshold filter, small and large steps")}
.param step_size=0

* VOAMP stepped from a stiff source
VSTEP  SOURCE VCM  PWL(0 0 {FILTER_STEP_TIME:g} 0 {FILTER_STEP_TIME + FILTER_EDGE:g} {{step_size}})
RSOURCE SOURCE VOAMP {SOURCE_RESISTANCE:g}
CSOURCE VOAMP VSS  {SOURCE_LOAD:g}

XCMP   VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator
CDIN   DIN   VSS   5f

VRATE  RATE  0     {rate * vdd:g}
{held_pins(code, vdd)}

.control
set num_threads=1
set wr_singlescale
save v(XCMP.VTHR)
{control}
.endc
.end
"""


def threshold_filter(header_text, netlist_text, folder, code, vdd, rate):
    """Small-signal time constant and the fastest slew each way, at one rate."""
    folder = Path(folder)
    chip = CHIP_PERIOD[rate]
    spice.run(filter_deck(header_text, netlist_text, code, vdd, rate), folder, "threshold")
    times, (vthr,) = cdr.read_waveform(folder / "small.txt", 1)
    tau = time_constant(times, vthr, FILTER_STEP_TIME)
    slews = {}
    start = FILTER_STEP_TIME + FILTER_EDGE + SLOPE_SKIP * chip
    for name, direction in (("rise", 1), ("fall", -1)):
        times, (vthr,) = cdr.read_waveform(folder / f"{name}.txt", 1)
        slews[name] = fastest_slope(times, vthr, start, times[-1], SLOPE_SPAN * chip, direction)
    return tau, slews["rise"], slews["fall"]


# ---------------------------------------------------------------------------
# Comparator parameters
# ---------------------------------------------------------------------------

def driven_comparator(header_text, netlist_text, ladder="0", pins=None):
    """The comparator with VOAMP driven from VCM, for the trim bench's ramps.

    The trips are taken on VOAMP - VTHR, which the amplifier's gain and band
    do not enter, so VOAMP is driven directly and a broken amplifier still
    leaves the comparator measurable."""
    return f"""{bias(header_text, netlist_text, "comparator trips with VOAMP driven")}
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

VRAMP   SOURCE  VCM    {ladder}
RSOURCE SOURCE  VOAMP  {SOURCE_RESISTANCE:g}
CSOURCE VOAMP   VSS    {SOURCE_LOAD:g}

XCMP   VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator
CDIN   DIN   VSS   5f

VRATE  RATE  0     0
{pins or trim.trim_pins()}
"""


def driven_trips(header_text, netlist_text, folder, centres, name):
    return trim.absolute_trips(header_text, netlist_text, folder, centres, name,
                               front=driven_comparator, gain=-1.0)


def rest_offset(folder, name):
    """VOAMP - VTHR at rest, from the held-code runs of driven_trips."""
    values = []
    for speed in ("fast", "slow"):
        figures = spice.parse_figures(trim.read_log(folder, f"{name}_{speed}"))
        values.append(spice.single(figures, "idle_diff"))
    return sum(values) / len(values)


def comparator_parameters(header, netlist, folder):
    """The trimmed comparator at the corner, in volts and seconds.

    The trip and the residual offset are referred to the rest level of
    VOAMP - VTHR, as the trim bench gives them. DIN is high while VOAMP - VTHR
    lies below comparator_trip_v, which is negative at the idle code. The
    transistor-level difference at the switch is comparator_trip_v plus
    threshold_rest_offset_v. The delays come from a stiff step of VOAMP,
    because the amplifier's band edge, measured with the comparator as its
    load, already holds the pole of its output resistance with the
    comparator's input. The threshold's slew is given each way and as their
    mean."""
    folder = Path(folder)
    vdd = cdr.header_vdd(header)
    trim_text = moved_header(header, TRIM_TEMP, TRIM_VDD)

    # trim procedure at 27 C and 1.8 V
    zero = cores.limited(trim.search, trim_text, netlist, folder / "trim")
    idle = trim.idle_code(zero)

    # held code at the corner, the longest runs first
    with cores.pool(5) as pool:
        stiff = pool.submit(cores.limited, response, header, netlist, folder / "response", idle, vdd)
        filters = {rate: pool.submit(cores.limited, threshold_filter, header, netlist,
                                     folder / f"threshold_rate{rate}", idle, vdd, rate)
                   for rate in RATES}
        offset = pool.submit(cores.limited, driven_trips, trim_text, netlist, folder / "offset",
                             {code: trim.expected_trip_mv(code, zero) for code in (zero - 1, zero)},
                             "absolute")
        held = pool.submit(cores.limited, driven_trips, header, netlist, folder / "held",
                           {idle: trim.expected_trip_mv(idle, zero)}, "held")
        absolute = offset.result()
        trim.check_zero(zero, absolute)
        trip_mv = held.result()[idle]
        trip_held, rise, fall = stiff.result()
        filtered = {rate: future.result() for rate, future in filters.items()}

    overdrives, rise, fall, dropped = drop_unswitched(list(OVERDRIVES), rise, fall)
    figures = {
        "trim_zero_code":                 zero,
        "trim_idle_code":                 idle,
        "comparator_offset_v":            trim.best_offset_mv(absolute) * 1e-3,
        "comparator_trip_v":              trip_mv * 1e-3,
        "threshold_rest_offset_v":        rest_offset(folder / "held", "held"),
        "comparator_trip_held_v":         trip_held,
        "comparator_overdrive_v":         overdrives,
        "comparator_delay_rise_s":        rise,
        "comparator_delay_fall_s":        fall,
        "comparator_overdrive_dropped_v": dropped,
    }
    for rate, (tau, slew_rise, slew_fall) in filtered.items():
        figures[f"threshold_tau_s_rate{rate}"] = tau
        figures[f"threshold_slew_v_per_s_rate{rate}"] = (slew_rise + slew_fall) / 2
        figures[f"threshold_slew_rise_v_per_s_rate{rate}"] = slew_rise
        figures[f"threshold_slew_fall_v_per_s_rate{rate}"] = slew_fall
    return figures


# ---------------------------------------------------------------------------
# Oscillator timing
# ---------------------------------------------------------------------------

def clock_schedule(period, chip):
    """DIN and EN transitions that exercise every case of the gated ring.

    period is an estimate of the corner's period. Each DIN edge is placed in
    the middle of a CLK phase of the first cycle after the last release, so
    the estimate's error does not pile up over periods. Four edges take both
    directions with CLK high and with CLK low, the ring then runs free, two
    DIN pulses narrower than the delay element follow, then EN falls with
    CLK high and DIN moves once more with EN low. Last, DIN rises with EN
    low and EN follows it, as at the start of a packet."""
    delay = DELAY_FRACTION * chip
    restart = delay + FIRST_FRACTION * period
    high, low = 0.25 * period, 0.75 * period
    enable = CLOCK_SETTLE
    release = enable + FIRST_FRACTION * period

    # edges with the ring running
    edges = []
    for index, phase in enumerate((high, low, low, high)):
        moment = release + phase
        edges.append((moment, index % 2 == 0))
        release = moment + restart

    # free run, then narrow pulses
    release += FREE_PERIODS * period
    pulses = []
    for width in NARROW_WIDTHS:
        start = release + low
        pulses.append((start, width * delay))
        release = start + width * delay + FIRST_FRACTION * period

    # ring disabled
    disable = release + high
    idle = [(disable + period, True), (disable + 2 * period, False)]

    # packet start, EN set by the DIN rise as the logic's flop sets it
    start = disable + 3 * period
    return {"enable": enable, "edges": edges, "pulses": pulses, "disable": disable,
            "idle": idle, "start": start, "stop": start + restart + 2 * period}


def enable_transitions(schedule):
    return [(schedule["enable"], True), (schedule["disable"], False),
            (schedule["start"] + START_ENABLE, True)]


def din_transitions(schedule):
    """Every DIN transition in time order as (time, rising)."""
    moves = list(schedule["edges"]) + list(schedule["idle"]) + [(schedule["start"], True)]
    for start, width in schedule["pulses"]:
        moves += [(start, True), (start + width, False)]
    moves.sort()
    level = False
    for moment, rising in moves:
        if rising == level:
            raise ValueError(f"DIN schedule moves to its own level at {moment:.6g} s")
        level = rising
    return moves


def pwl(moves, vdd, edge=DATA_EDGE):
    points = [(0.0, 0.0)]
    for moment, rising in moves:
        points += [(moment, 0.0 if rising else vdd), (moment + edge, vdd if rising else 0.0)]
    return " ".join(f"{moment:.9g} {level:g}" for moment, level in points)


def clock_deck(header_text, netlist_text, code, rate, vdd, schedule):
    chip = CHIP_PERIOD[rate]
    step = chip / POINTS_PER_CHIP
    return cdr.driven_deck(
        "cdr timing around DIN and EN edges", header_text, netlist_text,
        pwl(din_transitions(schedule), vdd), pwl(enable_transitions(schedule), vdd),
        code, rate, vdd) + f"""
* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
save v(din) v(en) v(ddin) v(xdut.g) v(clk)
tran {step:.6g} {schedule["stop"]:.9g} 0 {step:.6g}
wrdata clock.txt v(din) v(en) v(ddin) v(xdut.g) v(clk)
.endc
.end
"""


def search_period(folder, code):
    """Period of one code in the periods.txt that cdr.search writes."""
    path = Path(folder) / "periods.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    for line in path.read_text().splitlines():
        try:
            found, period, _ = line.split()
            if int(found) == code:
                return float(period)
        except ValueError as error:
            raise MeasurementError(f"{path} holds a garbled line: {line!r}") from error
    raise MeasurementError(f"{path} has no period for code {code}")


def match_transitions(rising, falling, moves, tolerance):
    """Measured crossings, one for each scheduled transition, in its order."""
    measured = sorted([(moment, True) for moment in rising] +
                      [(moment, False) for moment in falling])
    if len(measured) != len(moves):
        raise MeasurementError(f"{len(measured)} transitions measured, {len(moves)} scheduled")
    for (found, up), (moment, wanted) in zip(measured, moves):
        if up != wanted or abs(found - moment) > tolerance:
            raise MeasurementError(f"transition at {found:.6g} s does not match the one "
                                   f"scheduled at {moment:.6g} s")
    return [moment for moment, _ in measured]


def level_from_edges(rising, falling, moment):
    """True where the last edge before the moment rises; False before any edge."""
    last_rise = max([t for t in rising if t < moment], default=None)
    last_fall = max([t for t in falling if t < moment], default=None)
    if last_rise is None:
        return False
    return last_fall is None or last_rise > last_fall


def required(moment, what):
    if moment is None:
        raise MeasurementError(f"no {what}")
    return moment


def mean(values):
    if not values:
        raise MeasurementError("no value to average")
    return float(sum(values) / len(values))


def clock_timing(edges, schedule, tolerance):
    """Timing of CLK, DDIN and G around scheduled DIN and EN edges.

    edges maps din, en, ddin, gate and clk to their (rising, falling)
    mid-supply crossings; every DIN and EN edge, measured, bounds a window.
    first_edge is the first CLK rise after a DIN edge with EN high, restart
    the same after G rises again, first_edge_enable after EN rises with G
    high, first_edge_start after a DIN rise that EN follows 200 ns later.
    clock_stop is the fall of a high CLK after a DIN edge, and
    clock_stop_enable after EN falls."""
    moves = din_transitions(schedule)
    din = dict(zip(moves, match_transitions(*edges["din"], moves, tolerance)))
    enable, disable, restart = match_transitions(*edges["en"], enable_transitions(schedule),
                                                 tolerance)
    bounds = sorted(list(din.values()) + [enable, disable, restart])
    clock_rising, clock_falling = edges["clk"]
    gate_rising, gate_falling = edges["gate"]

    def window(moment):
        return first_after(bounds, moment) or float("inf")

    # release by EN and the free-running ring
    first_enable = required(first_after(clock_rising, enable, window(enable)),
                            "CLK rise after EN") - enable
    periods = cdr.free_periods(clock_rising, bounds, [])
    spread = max(abs(period / np.median(periods) - 1) for period in periods)
    if spread > PERIOD_SPREAD:
        raise MeasurementError(f"free CLK periods spread by {spread:.1%}, "
                               "from a glitch or too coarse a step")
    highs = []
    for rise in clock_rising:
        fall = first_after(clock_falling, rise, window(rise))
        if fall is not None:
            highs.append(fall - rise)

    # edges with the ring running
    found = {"delay": {True: [], False: []}, "gate": {True: [], False: []},
             "first": {True: [], False: []}, "restart": [], "stop": []}
    for moment, rising in schedule["edges"]:
        edge = din[(moment, rising)]
        end = window(edge)
        ddin = edges["ddin"][0 if rising else 1]
        follow = required(first_after(ddin, edge, end), f"DDIN edge after DIN at {edge:.6g} s")
        gate_fall = required(first_after(gate_falling, edge - tolerance, end), "G fall")
        gate_rise = required(first_after(gate_rising, gate_fall, end), "G rise")
        first = required(first_after(clock_rising, edge, end),
                         f"CLK rise after DIN at {edge:.6g} s")
        if first < gate_rise:
            raise MeasurementError(f"CLK rises at {first:.6g} s while G holds the ring")
        if level_from_edges(clock_rising, clock_falling, edge):
            found["stop"].append(required(first_after(clock_falling, edge, end), "CLK fall") - edge)
        found["delay"][rising].append(follow - edge)
        found["gate"][rising].append(gate_rise - gate_fall)
        found["first"][rising].append(first - edge)
        found["restart"].append(first - gate_rise)

    # pulses narrower than the delay element
    followed, narrow_restart = 0, []
    for start, width in schedule["pulses"]:
        rise, fall = din[(start, True)], din[(start + width, False)]
        end = window(fall)
        if first_after(edges["ddin"][0] + edges["ddin"][1], rise, end) is not None:
            followed += 1
        gate_rise = required(first_after(gate_rising, fall - tolerance, end),
                             "G rise after a pulse")
        narrow_restart.append(required(first_after(clock_rising, gate_rise, end),
                                       "CLK rise after a pulse") - gate_rise)

    # ring disabled
    start = din[(schedule["start"], True)]
    if first_after(clock_rising, disable, restart) is not None:
        raise MeasurementError("CLK rises with EN low")
    if not level_from_edges(clock_rising, clock_falling, disable):
        raise MeasurementError("CLK is low when EN falls; the period estimate is off")
    stop_enable = required(first_after(clock_falling, disable), "CLK fall after EN") - disable
    for moment, rising in schedule["idle"]:
        edge = din[(moment, rising)]
        required(first_after(edges["ddin"][0 if rising else 1], edge, window(edge)),
                 "DDIN edge with EN low")
    if not found["stop"]:
        raise MeasurementError("CLK is low at every DIN edge; the period estimate is off")

    # packet start, with EN set while G holds the ring
    gate_rise = required(first_after(gate_rising, start), "G rise after the start")
    if gate_rise < restart:
        raise MeasurementError("G rises before EN at the packet start")
    first_start = required(first_after(clock_rising, start), "CLK rise after the start") - start

    period = mean(periods)
    first_all = found["first"][True] + found["first"][False]
    return {
        "oscillator_period_s": period,
        "clock_high_s":        mean(highs),
        "first_edge_enable_s": first_enable,
        "restart_s":           mean(found["restart"]),
        "delay_element_s":      mean(found["delay"][True] + found["delay"][False]),
        "delay_element_rise_s": mean(found["delay"][True]),
        "delay_element_fall_s": mean(found["delay"][False]),
        "gate_pulse_s":         mean(found["gate"][True] + found["gate"][False]),
        "first_edge_s":         mean(first_all),
        "first_edge_rise_s":    mean(found["first"][True]),
        "first_edge_fall_s":    mean(found["first"][False]),
        "first_edge_periods":   mean(first_all) / period,
        "first_edge_start_s":   first_start,
        "clock_stop_s":         mean(found["stop"]),
        "clock_stop_enable_s":  stop_enable,
        "narrow_followed":      followed,
        "narrow_restart_s":     mean(narrow_restart),
    }


def clock(header_text, netlist_text, folder, code, rate, vdd, period):
    """Timing of the trimmed oscillator at one rate around DIN and EN edges."""
    folder = Path(folder)
    schedule = clock_schedule(period, CHIP_PERIOD[rate])
    spice.run(clock_deck(header_text, netlist_text, code, rate, vdd, schedule), folder, "clock")
    times, signals = cdr.read_waveform(folder / "clock.txt", 5)
    edges = {name: cdr.edges(times, values, vdd)
             for name, values in zip(("din", "en", "ddin", "gate", "clk"), signals)}
    return clock_timing(edges, schedule, 1e-6)


# ---------------------------------------------------------------------------
# Oscillator parameters
# ---------------------------------------------------------------------------

def oscillator_rate(header, trim_text, netlist, folder, rate):
    """CTRIM searched at 27 C and 1.8 V, then the timing at the corner."""
    search_folder = folder / f"ctrim_rate{rate}"
    code = cores.limited(cdr.search, trim_text, netlist, search_folder, rate)
    period = search_period(search_folder, code)
    timing = cores.limited(clock, header, netlist, folder / f"clock_rate{rate}",
                     code, rate, cdr.header_vdd(header), period)
    return dict(ctrim_code=code, **timing)


def oscillator_parameters(header, netlist, folder):
    """The oscillator at its CTRIM from 27 C and 1.8 V, at the corner, both rates.

    Times are in seconds; rate-dependent names end in _rate0 or _rate1."""
    folder = Path(folder)
    trim_text = moved_header(header, TRIM_TEMP, TRIM_VDD)
    with cores.pool(len(RATES)) as pool:
        results = {rate: pool.submit(oscillator_rate, header, trim_text, netlist, folder, rate)
                   for rate in RATES}
        return {f"{name}_rate{rate}": value
                for rate, future in results.items() for name, value in future.result().items()}


# ---------------------------------------------------------------------------
# Both
# ---------------------------------------------------------------------------

def parameters(header, netlist, folder):
    """Comparator and oscillator parameters at one corner, in one dict."""
    with cores.pool(2) as pool:
        comparator = pool.submit(comparator_parameters, header, netlist, folder)
        oscillator = pool.submit(oscillator_parameters, header, netlist, folder)
        return dict(comparator.result(), **oscillator.result())
