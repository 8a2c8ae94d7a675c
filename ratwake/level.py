# ---------------------------------------------------------------------------
# level.py  Source amplitude search for a target ladder level
# ---------------------------------------------------------------------------
import math
from pathlib import Path

from ratwake import frontend

# ---------------------------------------------------------------------------
# Search settings
# ---------------------------------------------------------------------------

# The first step assumes square law. Later steps interpolate on log scales
# between the nearest runs either side of the target, or extrapolate with
# the slope of the last two runs, at most by a factor of 4. Near their
# target the 500 kHz ladders rise as the 2.6th (ss) to 3.7th (ff) power of
# the amplitude, and the search ended within 1 % at its third run at tt and
# its fourth at ss and ff.
TOLERANCE     = 0.01
RUNS          = 6
FIRST_SLOPE   = 2.0
SLOPE_RANGE   = (0.5, 4.0)
STEP_LIMIT    = 4.0


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def _checked_output(amplitude, output):
    if not math.isfinite(output) or output <= 0:
        raise ValueError(f"output {output!r} at amplitude {amplitude:g} is not positive")
    return output


def _bracket(points, target):
    """Nearest points below and above the target, refused if not rising."""
    below = [point for point in points if point[1] < target]
    above = [point for point in points if point[1] > target]
    low = max(below, default=None)
    high = min(above, default=None)
    if low and high and low[0] >= high[0]:
        raise ValueError(f"output does not rise with amplitude "
                         f"({low[1]:g} at {low[0]:g}, {high[1]:g} at {high[0]:g})")
    return low, high


def _log_slope(first, second):
    """Slope of log output against log amplitude between two points."""
    if first[0] == second[0]:
        raise ValueError(f"two runs at the same amplitude {first[0]:g}")
    return math.log(second[1] / first[1]) / math.log(second[0] / first[0])


def next_amplitude(points, target):
    """Next amplitude to try, from every run so far."""
    low, high = _bracket(points, target)

    # interpolation between bracketing runs
    if low and high:
        slope = _log_slope(low, high)
        return low[0] * (target / low[1]) ** (1 / slope)

    # extrapolation from one side
    nearest = low or high
    if len(points) < 2:
        slope = FIRST_SLOPE
    else:
        slope = _log_slope(points[-2], points[-1])
        if slope <= 0:
            raise ValueError(f"target {target:g} never bracketed, the output stops rising "
                             f"at {points[-1][0]:g} (slope {slope:.3g})")
        slope = min(max(slope, SLOPE_RANGE[0]), SLOPE_RANGE[1])
    factor = (target / nearest[1]) ** (1 / slope)
    factor = min(max(factor, 1 / STEP_LIMIT), STEP_LIMIT)
    return nearest[0] * factor


def search(measure, target, start, tolerance=TOLERANCE, runs=RUNS):
    """Amplitude whose measured output is within tolerance of the target.

    measure(amplitude) returns the output of one run. The result holds the
    amplitude, its output and every run as (amplitude, output) in order.
    A search that ends without an output within tolerance raises.
    """
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target {target!r} is not positive")
    if not math.isfinite(start) or start <= 0:
        raise ValueError(f"start amplitude {start!r} is not positive")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance!r} outside (0, 1)")
    if runs < 2:
        raise ValueError("the search needs at least two runs")

    points = []
    amplitude = start
    for _ in range(runs):
        output = _checked_output(amplitude, measure(amplitude))
        points.append((amplitude, output))
        if abs(output / target - 1) <= tolerance:
            return {"amplitude": amplitude, "output": output, "runs": points}
        amplitude = next_amplitude(points, target)

    low, high = _bracket(points, target)
    reach = "bracketed" if low and high else "never bracketed"
    closest = min(points, key=lambda point: abs(point[1] / target - 1))
    raise ValueError(f"target {target:g} {reach} within {tolerance:.1%} after {runs} runs, "
                     f"closest {closest[1]:g} at {closest[0]:g}")


# ---------------------------------------------------------------------------
# Substitute carrier at the 433 MHz ladder level
# ---------------------------------------------------------------------------

def substitute(power_dbm, header_text, netlist_text, folder):
    """500 kHz source amplitude whose ladder level is that of 433 MHz.

    Both carriers see the amplifier as the ladders' load. The search starts
    from the 433 MHz pin amplitude, the amplitude that the other whole-
    receiver benches drive.
    """
    folder = Path(folder)
    reference = frontend.ladder_level(power_dbm, header_text, netlist_text, folder)
    resistance = frontend.source_resistance()
    runs = {}

    def measure(amplitude):
        run = frontend.measure_substitute_level(amplitude, resistance, header_text, netlist_text,
                                                folder / f"substitute_{len(runs) + 1}")
        runs[amplitude] = run
        return run["ladder_v"]

    found = search(measure, reference["ladder_v"], reference["pin_amplitude_v"])
    chosen = runs[found["amplitude"]]
    return {
        "power_dbm":             power_dbm,
        "pin_amplitude_433_v":   reference["pin_amplitude_v"],
        "ladder_433_v":          reference["ladder_v"],
        "source_amplitude_v":    found["amplitude"],
        "source_resistance_ohm": resistance,
        "pin_amplitude_500_v":   chosen["pin_amplitude_v"],
        "ladder_500_v":          chosen["ladder_v"],
        "runs":                  len(found["runs"]),
    }
