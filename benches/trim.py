# ---------------------------------------------------------------------------
# trim.py  Comparator zero-code search, offset and held-code margins
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import spice, trim  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD  = 1.8
COLD      = -40
HOT       = 85


def dc_offsets(header, netlist, folder, zero, held):
    """Offsets from DC sweeps with VTHR held, for parts the ramps miss.

    A part out of the trim range, whose DIN is not monotonic over the codes,
    or whose codes do not step as designed, gives no trip inside its ramp
    windows. It still fails offset_trimmed with a figure rather than voiding
    the run. held lists the codes it could be left at. The margins are not
    printed, and their rows read not measured."""
    trips = trim.locate(header, netlist, folder, TRIM_VDD, sorted({0, *held}))

    print(f"zero_code = {zero}")
    print(f"offset_untrimmed_mv = {trips[0]:.4f}")
    print(f"offset_trimmed_mv = {trim.best_offset_mv({c: trips[c] for c in held}):.4f}")


def main():
    netlist = spice.corner_netlist()
    folder = spice.run_folder("trim")
    header = spice.corner_header(temp=TRIM_TEMP, vdd=TRIM_VDD)

    # datasheet trim at 27 C and 1.8 V
    try:
        zero = trim.search(header, netlist, folder)
    except trim.Untrimmable as part:
        print(f"trim: {part}", file=sys.stderr)
        dc_offsets(header, netlist, folder, part.code, (part.code,))
        return
    except trim.NotMonotonic as part:
        print(f"trim: {part}", file=sys.stderr)
        dc_offsets(header, netlist, folder, part.code, (part.code - 1, part.code))
        return
    idle = trim.idle_code(zero)

    # absolute trip points around the zero code
    codes = sorted({0, zero - 1, zero, idle})
    try:
        absolute = trim.absolute_trips(header, netlist, folder,
                                       {code: trim.expected_trip_mv(code, zero) for code in codes},
                                       "absolute")
        trim.check_zero(zero, absolute)
    except (spice.SimulationError, ValueError) as missed:
        print(f"trim: {missed}", file=sys.stderr)
        dc_offsets(header, netlist, folder, zero, (zero - 1, zero))
        return

    # idle code held at the temperature ends
    margins = {}
    for name, temp in (("cold", COLD), ("hot", HOT)):
        held = trim.absolute_trips(spice.corner_header(temp=temp, vdd=TRIM_VDD), netlist, folder,
                                   {idle: absolute[idle]}, name)
        margins[name] = -held[idle]

    print(f"zero_code = {zero}")
    print(f"offset_untrimmed_mv = {absolute[0]:.4f}")
    print(f"offset_trimmed_mv = {trim.best_offset_mv({c: absolute[c] for c in (zero - 1, zero)}):.4f}")
    print(f"step_mv = {trim.measured_step_mv(absolute, zero - 1, idle):.4f}")
    print(f"margin_mv = {-absolute[idle]:.4f}")
    print(f"margin_cold_mv = {margins['cold']:.4f}")
    print(f"margin_hot_mv = {margins['hot']:.4f}")


if __name__ == "__main__":
    spice.bench_main("trim", main)
