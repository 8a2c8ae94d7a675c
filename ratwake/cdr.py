# ---------------------------------------------------------------------------
# cdr.py  Oscillator trim search and sampling phases
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from ratwake import spice
from ratwake.packets import CHIP_PERIOD

TRIM_BITS      = 4
CODES          = range(2**TRIM_BITS)
WINDOW         = (0.25, 0.75)
LOW, HIGH      = 0.3, 0.7      # hysteresis thresholds, fractions of VDD
PERIODS        = 4             # free-running periods in each search run
SLOWEST        = 1.3           # longest untrimmed period, in chips
RELEASE        = 5e-6
PIN_RESISTANCE = 10e3
LOGIC_INPUT_LOAD = "5f"


class MeasurementError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Trim code
# ---------------------------------------------------------------------------

def ctrim_bits(code):
    """Pin levels of a CTRIM code; a set bit raises the ring current."""
    if code not in CODES:
        raise ValueError(f"CTRIM code {code} outside 0 to {CODES[-1]}")
    return {f"CTRIM{bit}": (code >> bit) & 1 for bit in reversed(range(TRIM_BITS))}


def header_vdd(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.M | re.I)
    if not match:
        raise spice.SimulationError("header sets no .param vdd")
    return float(match.group(1))


def pin_sources(pins, vdd):
    """A source and its series resistor for each held pin."""
    return "\n".join(f"V{name.lower()} {name.lower()}_drive 0 {vdd * level:g}\n"
                     f"R{name.lower()} {name.lower()}_drive {name.lower()} {PIN_RESISTANCE:g}"
                     for name, level in pins.items())


def driven_deck(title, header_text, netlist_text, din, enable, code, rate, vdd):
    """The cdr with DIN and EN driven by PWL points, CTRIM and RATE held and
    the decoder's inputs as its load; the caller's measures follow."""
    return f"""* {title}
{header_text}
{netlist_text}

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------

.option method=gear

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

Vdd      vdd       0 {vdd:g}
Vdin     din_drive 0 PWL({din})
Rdin     din_drive din {PIN_RESISTANCE:g}
Ven      en_drive  0 PWL({enable})
Ren      en_drive  en  {PIN_RESISTANCE:g}
{pin_sources(dict(ctrim_bits(code), RATE=rate), vdd)}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

xdut vdd 0 din en rate ctrim3 ctrim2 ctrim1 ctrim0 clk ddin cdr

* logic inputs of the decoder
xclkn clk_load clk  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkp clk_load clk  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xddn  ddin_load ddin 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xddp  ddin_load ddin vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_din  din  0 {LOGIC_INPUT_LOAD}
cw_clk  clk  0 {LOGIC_INPUT_LOAD}
cw_ddin ddin 0 {LOGIC_INPUT_LOAD}
"""


def search_deck(header_text, netlist_text, rate, vdd):
    chip = CHIP_PERIOD[rate]
    stop = RELEASE + (PERIODS + 1) * SLOWEST * chip
    step = chip / 400
    runs = []
    for code in CODES:
        alters = "\n".join(f"alter v{name.lower()} dc = {vdd * level:g}"
                           for name, level in ctrim_bits(code).items())
        runs.append(f"{alters}\ntran {step:g} {stop:g} 0 {step:g}\n"
                    f"wrdata clk_{code}.txt v(clk)\ndestroy all")
    sources = pin_sources({name: 0 for name in ctrim_bits(0)}, vdd)
    control = "\n".join(runs)
    return f"""* cdr free-running period at every CTRIM code
{header_text}
{netlist_text}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

Vdd   vdd        0 {vdd:g}
Vrate rate_drive 0 {vdd * rate:g}
Rrate rate_drive rate {PIN_RESISTANCE:g}
Vdin  din_drive  0 0
Rdin  din_drive  din {PIN_RESISTANCE:g}
Ven   en_drive   0 PWL(0 0 {RELEASE:g} 0 {RELEASE + 20e-9:g} {vdd:g})
Ren   en_drive   en {PIN_RESISTANCE:g}
{sources}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

xdut vdd 0 din en rate ctrim3 ctrim2 ctrim1 ctrim0 clk ddin cdr
Cclk  clk  0 5f
Cddin ddin 0 5f

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
save v(clk)
{control}
.endc
.end
"""


def search(header_text, netlist_text, folder, rate):
    """CTRIM code that best centres the samples of the free-running ring.

    The period and the first rising CLK edge after release are measured at
    every code in one ngspice run. Call it with the part's process and
    passives at 27 C and 1.8 V, at the rate that will be used. At tt one code
    serves both rates within a step, but the rates' resistor strings differ
    at the corners, so each rate is searched.
    """
    folder = Path(folder)
    vdd = header_vdd(header_text)
    spice.run(search_deck(header_text, netlist_text, rate, vdd), folder, "ctrim")
    periods, firsts = {}, {}
    for code in CODES:
        times, columns = read_waveform(folder / f"clk_{code}.txt", 1)
        rising, _ = edges(times, columns[0], vdd)
        if len(rising) < 3:
            raise MeasurementError(f"CTRIM {code}: {len(rising)} rising CLK edges, need 3")
        periods[code] = float(np.mean(np.diff(rising[1:])))
        firsts[code] = (rising[0] - RELEASE) / periods[code]
    (folder / "periods.txt").write_text(
        "".join(f"{code} {periods[code]:.6e} {firsts[code]:.4f}\n" for code in CODES))
    return best_code(periods, firsts, CHIP_PERIOD[rate])


def sample_phases(period, first, chip):
    """Phases of the first sample and of the second of two equal chips."""
    ratio = period / chip
    return first * ratio, (1 + first) * ratio - 1


def best_code(periods, firsts, chip):
    """Code whose two sample phases lie closest to the middle of the chip.

    The first sample comes a fraction first of a period after release, so a
    period equal to the chip centres both phases only when first is 0.5.
    """
    def distance(code):
        return max(abs(phase - 0.5) for phase in sample_phases(periods[code], firsts[code], chip))
    if set(periods) != set(firsts) or not periods:
        raise MeasurementError("periods and first edges cover different codes")
    return min(sorted(periods), key=distance)


# ---------------------------------------------------------------------------
# Waveforms and edges
# ---------------------------------------------------------------------------

def read_waveform(path, signals):
    """Time and signal columns of a wrdata file with wr_singlescale set."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != signals + 1:
        raise MeasurementError(f"{path} has shape {data.shape}, expected {signals + 1} columns")
    times = data[:, 0]
    if not np.all(np.diff(times) >= 0):
        raise MeasurementError(f"{path} has time running backwards")
    return times, [data[:, 1 + index] for index in range(signals)]


def edges(times, values, vdd):
    """Rising and falling mid-supply crossings, with hysteresis against glitches."""
    low, high, middle = LOW * vdd, HIGH * vdd, vdd / 2
    rising, falling = [], []
    state = values[0] > middle
    for index in range(1, len(values)):
        if not state and values[index] >= high:
            rising.append(crossing(times, values, index, middle))
            state = True
        elif state and values[index] <= low:
            falling.append(crossing(times, values, index, middle))
            state = False
    return rising, falling


def crossing(times, values, stop, level):
    """Time of the last crossing of the level up to sample stop."""
    for index in range(stop, 0, -1):
        before, after = values[index - 1], values[index]
        if (before - level) * (after - level) <= 0 and before != after:
            fraction = (level - before) / (after - before)
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    raise MeasurementError("edge without a mid-supply crossing")


# ---------------------------------------------------------------------------
# Sampling phases
# ---------------------------------------------------------------------------

def data_edges(rising, falling):
    """DDIN edges in time order as (time, level after), checked to alternate."""
    merged = sorted([(t, 1) for t in rising] + [(t, 0) for t in falling])
    if not merged:
        raise MeasurementError("DDIN has no edges")
    if merged[0][1] != 1:
        raise MeasurementError("DDIN's first edge falls; the start bit rises first")
    for (_, before), (_, after) in zip(merged, merged[1:]):
        if before == after:
            raise MeasurementError("DDIN edges do not alternate")
    return merged


def chip_phases(clock_rising, data_rising, data_falling, chip):
    """Phases of the CLK rising edges in each chip between the first and last DDIN edge.

    Two edges n chips apart (n from the nominal chip) bound n chips of equal
    length, so jitter is shared evenly between them.
    """
    merged = data_edges(data_rising, data_falling)
    clock = np.sort(np.asarray(clock_rising, dtype=float))
    chips = []
    for (start, _), (stop, _) in zip(merged, merged[1:]):
        count = round((stop - start) / chip)
        if count < 1:
            raise MeasurementError(f"DDIN pulse of {(stop - start) / chip:.2f} chips at {start:.6g} s")
        length = (stop - start) / count
        for index in range(count):
            begin = start + index * length
            inside = clock[(clock >= begin) & (clock < begin + length)]
            chips.append([float((t - begin) / length) for t in inside])
    return chips


def summary(chips):
    """Earliest and latest phase over every sample, and the missed chips."""
    samples = [phase for chip in chips for phase in chip]
    if not samples:
        raise MeasurementError("no CLK rising edge inside any chip")
    missed = sum(1 for chip in chips
                 if len(chip) != 1 or not WINDOW[0] <= chip[0] <= WINDOW[1])
    return min(samples), max(samples), missed


def free_periods(clock_rising, data_rising, data_falling):
    """CLK periods that no DDIN edge interrupts."""
    clock = np.sort(np.asarray(clock_rising, dtype=float))
    data = np.sort(np.asarray(list(data_rising) + list(data_falling), dtype=float))
    periods = []
    for first, second in zip(clock, clock[1:]):
        if not np.any((data > first) & (data < second)):
            periods.append(float(second - first))
    if not periods:
        raise MeasurementError("no free-running CLK period between DDIN edges")
    return periods
