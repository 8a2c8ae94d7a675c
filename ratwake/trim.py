# ---------------------------------------------------------------------------
# trim.py  Comparator trim search and offset measurement
# ---------------------------------------------------------------------------
from pathlib import Path

from ratwake import spice

LOWEST        = -31
HIGHEST       = 31
MARGIN_CODES  = 3
STEP_MV       = 2.0
SETTLE        = 400e-6      # VBT recovers from a code change with tau near 60 us
CODE_TIME     = 20e-6       # code applied after the operating point
CODE_EDGE     = 1e-6
RAMP_RATE     = 50.0        # V/s at VOAMP that a 1 us time step resolves
SLOW_RATES    = (25.0, 12.5)  # V/s for trip points taken as absolute
WINDOW_MV     = 6.0         # ramp half-span around the expected trip
WINDOW_SLOPE  = 0.1         # and more for each mV away from idle
DWELL         = 100e-6      # after the jump, so DIN settles before the sweep
OVERRUN_MV    = 6.0         # further sweep, as the threshold follows VOAMP
OVERRUN_SLOPE = 0.6
JUMP          = 10e-6
BBA_GAIN      = 19.3        # VOAMP over the ladder difference
STEP_SPAN_MV   = 100.0      # first sweep's half-span, past code 31 at 2.5 mV a step
STEP_COARSE_MV = 2.0        # and its spacing
STEP_WINDOW_MV = 1.0        # half-span around each code's predicted trip
STEP_POINT_MV  = 0.5        # and its spacing, within 1 uV of 0.25 mV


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

def receiver(header_text, netlist_text, ladder="0", pins=None):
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
{pins or trim_pins()}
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

def scan_pins():
    """Pins stepping from the lowest code to the highest, one code a dwell.

    The codes are scanned as a tester would, in one transient, so the
    operating point is solved once, at the lowest code; it costs as much as
    the whole scan."""
    lines = []
    for bit in range(5, -1, -1):
        points = [f"0 {{{code_bits(LOWEST)[f'TRIM{bit}']} * vdd}}"]
        for index, code in enumerate(range(LOWEST + 1, HIGHEST + 1)):
            change = CODE_TIME + index * SETTLE
            before = code_bits(code - 1)[f"TRIM{bit}"]
            after = code_bits(code)[f"TRIM{bit}"]
            if before != after:
                points += [f"{change:.6g} {{{before} * vdd}}",
                           f"{change + CODE_EDGE:.6g} {{{after} * vdd}}"]
        lines.append(f"VTRIM{bit} TRIM{bit} 0     PWL(" + " ".join(points) + ")")
    return "\n".join(lines)


def search_deck(header_text, netlist_text):
    codes = list(range(LOWEST, HIGHEST + 1))
    end = CODE_TIME + (len(codes) - 1) * SETTLE
    lines = [receiver(header_text, netlist_text, pins=scan_pins()), ".save v(DIN) v(VDD)",
             ".control", "set num_threads=1",
             f"tran 10u {end:.6g} 0 40u"]
    for index, code in enumerate(codes):
        lines += [f"meas tran din_level find v(DIN) at={CODE_TIME + index * SETTLE - CODE_EDGE:.6g}",
                  "let din_ratio = din_level / v(VDD)[0]",
                  f"let trim_code = {code}",
                  "print trim_code",
                  "print din_ratio"]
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


class Untrimmable(ValueError):
    """DIN keeps one state over every code; code is the end that the part keeps."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


class NotMonotonic(ValueError):
    """DIN changes more than once over the codes; code is the first from
    which it stays low, the zero code that the trim procedure gives."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


def zero_from_levels(levels):
    """Lowest code from which DIN stays low; DIN must fall exactly once."""
    order = sorted(levels)
    sequence = [levels[code] for code in order]
    if sequence[0] == 0:
        raise Untrimmable("DIN is low at the lowest code: offset beyond the trim range", order[0])
    if sequence[-1] == 1:
        raise Untrimmable("DIN is high at the highest code: offset beyond the trim range", order[-1])
    falls = [index for index in range(1, len(sequence)) if sequence[index - 1] != sequence[index]]
    if len(falls) != 1:
        last_high = max(index for index, level in enumerate(sequence) if level)
        raise NotMonotonic(f"DIN is not monotonic over the codes ({len(falls)} changes)",
                           order[last_high + 1])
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


def ramp_levels(centre_mv, gain=BBA_GAIN):
    """Source levels around the expected trip; with the BBA's gain VOAMP
    falls as VEDP rises, and a gain of -1 drives VOAMP itself."""
    window, overrun = spans(centre_mv)
    low = centre_mv - window
    high = centre_mv + window + overrun
    end = centre_mv - window - overrun
    return [-level * 1e-3 / gain for level in (low, high, end)]


RAMP_SOURCE = ("PWL(0 0 {ramp_t1} 0 {ramp_t2} {ramp_low} {ramp_t3} {ramp_low} "
               "{ramp_t4} {ramp_high} {ramp_t5} {ramp_end})")


def offset_deck(header_text, netlist_text, centres, rate, front=receiver, gain=BBA_GAIN):
    """One transient per code; centres maps code to the expected trip in mV.

    front builds the circuit around the comparator with the ramp as its
    source, and gain is VOAMP over that source."""
    step = 1e-6 * RAMP_RATE / rate
    lines = [front(header_text, netlist_text, ladder=RAMP_SOURCE),
             ".param ramp_low=0 ramp_high=0 ramp_end=0",
             ".param ramp_t1=1 ramp_t2=2 ramp_t3=3 ramp_t4=4 ramp_t5=5",
             ".save v(DIN) v(VOAMP) v(XCMP.VTHR) v(VDD)", ".control", "set num_threads=1"]
    for code, centre in centres.items():
        times = ramp_times(centre, rate)
        levels = dict(zip(("low", "high", "end"), ramp_levels(centre, gain)))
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


def offsets(header_text, netlist_text, folder, centres, name, rate, front=receiver,
            gain=BBA_GAIN):
    spice.run(offset_deck(header_text, netlist_text, centres, rate, front, gain), folder, name)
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


def absolute_trips(header_text, netlist_text, folder, centres, name, front=receiver,
                   gain=BBA_GAIN):
    """Trip points of a few codes at two slow rates, extrapolated to DC."""
    fast_rate, slow_rate = SLOW_RATES
    fast = offsets(header_text, netlist_text, folder, centres, f"{name}_fast", fast_rate,
                   front, gain)
    slow = offsets(header_text, netlist_text, folder, centres, f"{name}_slow", slow_rate,
                   front, gain)
    return extrapolate(fast, slow, fast_rate, slow_rate)


def check_zero(zero, trips, tolerance_mv=0.5):
    """The search's zero code must agree with the measured trip points."""
    if not (trips[zero - 1] > -tolerance_mv and trips[zero] < tolerance_mv):
        raise ValueError(f"search gives zero code {zero} but trips are "
                         f"{trips[zero - 1]:.2f} and {trips[zero]:.2f} mV")


# ---------------------------------------------------------------------------
# Step sweep
# ---------------------------------------------------------------------------

def pin_levels(code, vdd):
    bits = code_bits(code)
    return "\n".join(f"alter @VTRIM{bit}[dc] = {bits[f'TRIM{bit}'] * vdd:g}"
                     for bit in range(5, -1, -1))


def dc_bench(header_text, netlist_text, title):
    """Comparator with VTHR held and VOAMP on a DC source, pins at code 0."""
    pins = "\n".join(f"VTRIM{bit} TRIM{bit} 0     0" for bit in range(5, -1, -1))
    return f"""* {title}
{header_text}
{netlist_text}
.option gmin=1e-15

* At gmin 1e-15 every DC point fails its plain Newton attempt and converges
* by gmin stepping, so the attempt is skipped.
.option noopiter

VDD    VDD   0     {{vdd}}
VSS    VSS   0     0

XPTAT  VDD   VSS   VCM VBN VBP IREP ptat
XMREP  IREP  IREP  VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VTHR is held at VCM so that a DC sweep of VOAMP crosses the trip; in the
* receiver VTHR follows VOAMP and no DC sweep reaches it
EHOLD  XCMP.VTHR 0    VCM 0 1
ESWEEP VOAMP  SHIFT   VCM 0 1
VSHIFT SHIFT  0       0

XCMP   VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator
CDIN   DIN   VSS   5f

VRATE  RATE  0     0
{pins}
"""


def steps_deck(header_text, netlist_text, vdd, codes=range(LOWEST, HIGHEST + 1)):
    """Trip point of every code from one short DC sweep each.

    The trip is where the first stage's output O1 crosses the level at which
    DIN switches. O1 moves smoothly, so its crossing interpolates finer than
    the sweep spacing, while DIN jumps between two points. The level is read
    once, at the first code, since the trim acts on the first stage alone.
    Each code's window is centred on the trip that the two codes before it
    predict."""
    codes = list(codes)
    span, coarse = STEP_SPAN_MV * 1e-3, STEP_COARSE_MV * 1e-3
    window, point = STEP_WINDOW_MV * 1e-3, STEP_POINT_MV * 1e-3
    lines = [dc_bench(header_text, netlist_text, "comparator trim steps"),
             ".save v(DIN) v(XCMP.O1)", ".control", "set num_threads=1", "",
             "* O1 level at which DIN switches",
             pin_levels(codes[0], vdd),
             f"dc VSHIFT {-span:.6g} {span:.6g} {coarse:.6g}",
             f"meas dc shift_coarse when v(DIN)={vdd / 2:g} cross=1",
             f"let fine_low = shift_coarse - {coarse:.6g}",
             f"let fine_high = shift_coarse + {coarse:.6g}",
             f"dc VSHIFT $&fine_low $&fine_high {coarse / 25:.6g}",
             f"meas dc shift_switch when v(DIN)={vdd / 2:g} cross=1",
             "meas dc o1_switch find v(XCMP.O1) at=$&shift_switch",
             "set o1_level = \"$&o1_switch\"",
             "set trip_last = \"$&shift_switch\"",
             "set step_last = 0",
             "destroy all", ""]
    for index, code in enumerate(codes):
        lines += [pin_levels(code, vdd),
                  "let centre = $trip_last - $step_last",
                  f"let window_low = centre - {window:.6g}",
                  f"let window_high = centre + {window:.6g}",
                  f"dc VSHIFT $&window_low $&window_high {point:.6g}",
                  "meas dc shift_trip when v(XCMP.O1)=$o1_level cross=1",
                  f"let trip_code = {code}",
                  "let trip_mv = 1e3 * shift_trip",
                  "print trip_code",
                  "print trip_mv"]
        if index == 0:
            lines.append(f"set step_last = {STEP_MV * 1e-3:g}")
        else:
            lines += ["let step_now = $trip_last - shift_trip",
                      "set step_last = \"$&step_now\""]
        lines += ["set trip_last = \"$&shift_trip\"", "destroy all", ""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def steps(header_text, netlist_text, folder, vdd, name="steps"):
    """Trip point of every code, from one ngspice run."""
    spice.run(steps_deck(header_text, netlist_text, vdd), folder, name)
    return trips_by_code(read_log(folder, name), range(LOWEST, HIGHEST + 1))


def locate_deck(header_text, netlist_text, vdd, codes):
    """Trip of a few codes from a coarse and a fine DC sweep each."""
    span, coarse = STEP_SPAN_MV * 1e-3, STEP_COARSE_MV * 1e-3
    lines = [dc_bench(header_text, netlist_text, "comparator trip location"),
             ".save v(DIN)", ".control", "set num_threads=1", ""]
    for code in codes:
        lines += [pin_levels(code, vdd),
                  f"dc VSHIFT {-span:.6g} {span:.6g} {coarse:.6g}",
                  f"meas dc shift_coarse when v(DIN)={vdd / 2:g} cross=1",
                  f"let fine_low = shift_coarse - {coarse:.6g}",
                  f"let fine_high = shift_coarse + {coarse:.6g}",
                  f"dc VSHIFT $&fine_low $&fine_high {coarse / 25:.6g}",
                  f"meas dc shift_trip when v(DIN)={vdd / 2:g} cross=1",
                  f"let trip_code = {code}",
                  "let trip_mv = 1e3 * shift_trip",
                  "print trip_code",
                  "print trip_mv",
                  "destroy all", ""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def locate(header_text, netlist_text, folder, vdd, codes, name="locate"):
    spice.run(locate_deck(header_text, netlist_text, vdd, codes), folder, name)
    return trips_by_code(read_log(folder, name), codes)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def code_steps_mv(trips):
    """Step from each code to the next, positive where the trip falls."""
    order = sorted(trips)
    if len(order) < 2 or order != list(range(order[0], order[-1] + 1)):
        raise ValueError("steps need consecutive codes")
    return [trips[low] - trips[low + 1] for low in order[:-1]]


def step_error_pct(trips):
    """Largest deviation of one code's step from 2 mV, in percent."""
    return max(abs(step - STEP_MV) for step in code_steps_mv(trips)) / STEP_MV * 100


def best_offset_mv(trips):
    """Smallest |offset| over the codes."""
    if not trips:
        raise ValueError("no trip points")
    return min(abs(value) for value in trips.values())
