# ---------------------------------------------------------------------------
# trim.py  Comparator trim search and offset measurement
# ---------------------------------------------------------------------------
from pathlib import Path

from ratwake import spice

LOWEST        = -31
HIGHEST       = 31
MARGIN_CODES  = 3
STEP_MV       = 2.0
SETTLE        = 200e-6
CODE_TIME     = 20e-6       # code applied after the operating point
CODE_EDGE     = 1e-6
RAMP_RATE     = 50.0        # V/s at VOAMP for the code sweep
SLOW_RATES    = (25.0, 12.5)  # V/s for trip points taken as absolute
WINDOW_MV     = 6.0         # ramp half-span around the expected trip
WINDOW_SLOPE  = 0.1         # and more for each mV away from idle
DWELL         = 100e-6      # after the jump, so DIN settles before the sweep
OVERRUN_MV    = 6.0         # further sweep, as the threshold follows VOAMP
OVERRUN_SLOPE = 0.3
JUMP          = 10e-6
BBA_GAIN      = 19.3        # VOAMP over the ladder difference


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"trim code {code!r} is not an integer")
    if not LOWEST <= code <= HIGHEST:
        raise ValueError(f"trim code {code} outside {LOWEST}..{HIGHEST}")
    return code


def code_bits(code):
    """Pin levels of a signed code: TRIM5 the sign, TRIM4..0 the magnitude."""
    magnitude = abs(check_code(code))
    bits = {"TRIM5": 1 if code < 0 else 0}
    for bit in range(4, -1, -1):
        bits[f"TRIM{bit}"] = (magnitude >> bit) & 1
    return bits


def idle_code(zero_code):
    """The zero code moved 3 steps toward DIN low, across the sign bit if needed."""
    code = check_code(zero_code) + MARGIN_CODES
    if code > HIGHEST:
        raise ValueError(f"zero code {zero_code} leaves no room for the idle margin")
    return code


# ---------------------------------------------------------------------------
# Receiver around the comparator
# ---------------------------------------------------------------------------

def receiver(header_text, netlist_text, ladder="0"):
    """ptat, bba and comparator as the receiver has them, ladders at rest."""
    return f"""* comparator trim
{header_text}
{netlist_text}
.option gmin=1e-15

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

VDD    VDD   0     {{vdd}}
VSS    VSS   0     0

XPTAT  VDD   VSS   VCM VBN VBP IREP ptat

* detector stand-in: replica diode, ladder outputs at VCM through 320 kohm
XMREP  IREP  IREP  VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VLADP  SRCP  VCM   {ladder}
VLADN  SRCN  VCM   0
RLADP  SRCP  VEDP  320k
RLADN  SRCN  VEDN  320k
CPMPP  VEDP  VSS   4p
CPMPN  VEDN  VSS   4p

XBBA   VDD VSS VEDP VEDN VCM VBN VOAMP bba
XCMP   VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator
CDIN   DIN   VSS   5f

VRATE  RATE  0     0
{trim_pins()}
"""


def trim_pins():
    """Pins start at the lowest code and move to the code under test.

    The operating point is solved at the lowest code, far from the trip, and
    the code is applied in the transient. At the zero code the comparator
    sits on its trip point and the operating point does not converge."""
    start = code_bits(LOWEST)
    lines = []
    for bit in range(5, -1, -1):
        level = start[f"TRIM{bit}"]
        lines.append(f"VTRIM{bit} TRIM{bit} 0     PWL(0 {{{level} * vdd}} {CODE_TIME:.6g} "
                     f"{{{level} * vdd}} {CODE_TIME + CODE_EDGE:.6g} {{b{bit} * vdd}})")
    return "\n".join(lines)


def set_code(code):
    bits = code_bits(code)
    lines = [f"alterparam b{bit}={bits[f'TRIM{bit}']}" for bit in range(5, -1, -1)]
    return "\n".join(lines) + "\nreset\n"


# ---------------------------------------------------------------------------
# Zero-code search
# ---------------------------------------------------------------------------

def search_deck(header_text, netlist_text):
    lines = [receiver(header_text, netlist_text), ".save v(DIN) v(VDD)", ".control",
             "set num_threads=1"]
    for code in range(LOWEST, HIGHEST + 1):
        lines += [set_code(code).strip(),
                  f"tran 10u {SETTLE}",
                  "let din_ratio = v(DIN)[length(v(DIN)) - 1] / v(VDD)[length(v(VDD)) - 1]",
                  f"let trim_code = {code}",
                  "print trim_code",
                  "print din_ratio",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def din_by_code(log_text):
    """DIN level (1 high, 0 low) for every code, read from a search log."""
    figures = spice.parse_figures(log_text)
    codes = figures.get("trim_code", [])
    ratios = figures.get("din_ratio", [])
    expected = list(range(LOWEST, HIGHEST + 1))
    if [int(code) for code in codes] != expected or len(ratios) != len(expected):
        raise spice.SimulationError("search log does not hold one DIN level for every code")
    if any(code != int(code) for code in codes):
        raise spice.SimulationError("search log holds a fractional code")
    levels = {}
    for code, ratio in zip(expected, ratios):
        if not -0.1 <= ratio <= 1.1:
            raise spice.SimulationError(f"DIN at code {code} is {ratio:.3g} of VDD")
        levels[code] = 1 if ratio > 0.5 else 0
    return levels


def zero_from_levels(levels):
    """Lowest code from which DIN stays low; DIN must fall exactly once."""
    order = sorted(levels)
    sequence = [levels[code] for code in order]
    if sequence[0] == 0:
        raise ValueError("DIN is low at the lowest code: offset beyond the trim range")
    if sequence[-1] == 1:
        raise ValueError("DIN is high at the highest code: offset beyond the trim range")
    falls = [index for index in range(1, len(sequence)) if sequence[index - 1] != sequence[index]]
    if len(falls) != 1:
        raise ValueError(f"DIN is not monotonic over the codes ({len(falls)} changes)")
    return order[falls[0]]


def zero_code(log_text):
    return zero_from_levels(din_by_code(log_text))


def read_log(folder, name):
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise spice.SimulationError(f"no log {path}")
    return path.read_text()


def search(header_text, netlist_text, folder):
    """Zero code of the part, all codes in one ngspice run."""
    spice.run(search_deck(header_text, netlist_text), folder, "search")
    return zero_code(read_log(folder, "search"))


# ---------------------------------------------------------------------------
# Offset at each code
# ---------------------------------------------------------------------------

def expected_trip_mv(code, zero, step_mv=STEP_MV, zero_trip_mv=None):
    """Trip point referred to VOAMP, from the zero code's trip and the step."""
    if zero_trip_mv is None:
        zero_trip_mv = -step_mv / 2
    return zero_trip_mv + step_mv * (zero - code)


def measured_step_mv(trips, low, high):
    """Mean step between two measured codes."""
    if high <= low:
        raise ValueError("measured step needs two distinct codes in order")
    step = (trips[low] - trips[high]) / (high - low)
    if step <= 0:
        raise ValueError(f"trip points rise with the code ({step:.3f} mV a step)")
    return step


def spans(centre_mv):
    """Half-span and overrun of the sweep; both widen with the trip's distance
    from idle, because the threshold then slews toward VOAMP during the sweep."""
    distance = abs(centre_mv)
    return WINDOW_MV + WINDOW_SLOPE * distance, OVERRUN_MV + OVERRUN_SLOPE * distance


def ramp_times(centre_mv, rate):
    """Jump, dwell, rising sweep and falling sweep of the ladder source."""
    window, overrun = spans(centre_mv)
    rise = (2 * window + overrun) * 1e-3 / rate
    fall = (2 * window + 2 * overrun) * 1e-3 / rate
    start = SETTLE + JUMP + DWELL
    return [0, SETTLE, SETTLE + JUMP, start, start + rise, start + rise + fall]


def ramp_levels(centre_mv):
    """Source levels around the expected trip; VOAMP falls as VEDP rises."""
    window, overrun = spans(centre_mv)
    low = centre_mv - window
    high = centre_mv + window + overrun
    end = centre_mv - window - overrun
    return [-level * 1e-3 / BBA_GAIN for level in (low, high, end)]


RAMP_SOURCE = ("PWL(0 0 {ramp_t1} 0 {ramp_t2} {ramp_low} {ramp_t3} {ramp_low} "
               "{ramp_t4} {ramp_high} {ramp_t5} {ramp_end})")


def offset_deck(header_text, netlist_text, centres, rate=RAMP_RATE):
    """One transient per code; centres maps code to the expected trip in mV."""
    step = 1e-6 * RAMP_RATE / rate
    lines = [receiver(header_text, netlist_text, ladder=RAMP_SOURCE),
             ".param ramp_low=0 ramp_high=0 ramp_end=0",
             ".param ramp_t1=1 ramp_t2=2 ramp_t3=3 ramp_t4=4 ramp_t5=5",
             ".save v(DIN) v(VOAMP) v(XCMP.VTHR) v(VDD)", ".control", "set num_threads=1"]
    for code, centre in centres.items():
        times = ramp_times(centre, rate)
        levels = dict(zip(("low", "high", "end"), ramp_levels(centre)))
        lines += [f"alterparam ramp_{name}={value:.6g}" for name, value in levels.items()]
        lines += [f"alterparam ramp_t{index}={times[index]:.6g}" for index in range(1, 6)]
        lines += [set_code(code).strip(),
                  f"tran {step:.6g} {times[-1]:.6g}",
                  "let diff = v(VOAMP) - v(XCMP.VTHR)",
                  "let half = v(VDD)[0] / 2",
                  f"meas tran idle_diff find diff at={SETTLE * 0.9:.6g}",
                  f"meas tran fall_diff find diff when v(DIN)=$&half fall=1 td={times[3]:.6g}",
                  f"meas tran rise_diff find diff when v(DIN)=$&half rise=1 td={times[4]:.6g}",
                  f"let trip_code = {code}",
                  "let trip_mv = 1e3 * ((fall_diff + rise_diff) / 2 - idle_diff)",
                  "print trip_code",
                  "print trip_mv",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trips_by_code(log_text, codes):
    """Trip point (mV, referred to VOAMP from idle) of each code in a log."""
    figures = spice.parse_figures(log_text)
    found = [int(code) for code in figures.get("trip_code", [])]
    trips = figures.get("trip_mv", [])
    if found != list(codes) or len(trips) != len(found):
        raise spice.SimulationError("offset log does not hold one trip point for every code")
    return dict(zip(found, trips))


def offsets(header_text, netlist_text, folder, centres, name="offset", rate=RAMP_RATE):
    spice.run(offset_deck(header_text, netlist_text, centres, rate), folder, name)
    return trips_by_code(read_log(folder, name), centres)


def extrapolate(fast, slow, fast_rate, slow_rate):
    """Trip at zero ramp rate from two rates.

    The comparator's first stage slews from a rail to its switching point, so
    the residual lag of the averaged crossings grows as the square root of
    the ramp rate."""
    if set(fast) != set(slow):
        raise ValueError("extrapolation needs the same codes at both rates")
    if not fast_rate > slow_rate > 0:
        raise ValueError("extrapolation needs a fast rate above a slow one")
    root_fast, root_slow = fast_rate ** 0.5, slow_rate ** 0.5
    return {code: (slow[code] * root_fast - fast[code] * root_slow) / (root_fast - root_slow)
            for code in fast}


def absolute_trips(header_text, netlist_text, folder, centres, name):
    """Trip points of a few codes at two slow rates, extrapolated to DC."""
    fast_rate, slow_rate = SLOW_RATES
    fast = offsets(header_text, netlist_text, folder, centres, f"{name}_fast", fast_rate)
    slow = offsets(header_text, netlist_text, folder, centres, f"{name}_slow", slow_rate)
    return extrapolate(fast, slow, fast_rate, slow_rate)


def check_zero(zero, trips, tolerance_mv=0.5):
    """The search's zero code must agree with the measured trip points."""
    if not (trips[zero - 1] > -tolerance_mv and trips[zero] < tolerance_mv):
        raise ValueError(f"search gives zero code {zero} but trips are "
                         f"{trips[zero - 1]:.2f} and {trips[zero]:.2f} mV")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def step_error_pct(trips):
    """Largest deviation of one code's step from 2 mV, in percent."""
    order = sorted(trips)
    if len(order) < 2 or order != list(range(order[0], order[-1] + 1)):
        raise ValueError("step error needs consecutive codes")
    steps = [trips[low] - trips[low + 1] for low in order[:-1]]
    return max(abs(step - STEP_MV) for step in steps) / STEP_MV * 100


def best_offset_mv(trips):
    """Smallest |offset| over the codes."""
    if not trips:
        raise ValueError("no trip points")
    return min(abs(value) for value in trips.values())
