# ---------------------------------------------------------------------------
# trim.py  Comparator offset, trim step and held-code margins
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import spice, trim  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD  = 1.8
COLD      = -40
HOT       = 85


def main():
    netlist = spice.corner_netlist()
    folder = spice.run_folder("trim")
    header = spice.corner_header(temp=TRIM_TEMP, vdd=TRIM_VDD)

    # datasheet trim at 27 C and 1.8 V
    zero = trim.search(header, netlist, folder)
    idle = trim.idle_code(zero)

    # absolute trip points around the zero code
    codes = sorted({0, zero - 1, zero, idle})
    absolute = trim.absolute_trips(header, netlist, folder,
                                   {code: trim.expected_trip_mv(code, zero) for code in codes},
                                   "absolute")
    trim.check_zero(zero, absolute)

    # every code's trip point, centred on the part's own step
    step = trim.measured_step_mv(absolute, zero - 1, idle)
    centres = {code: trim.expected_trip_mv(code, zero, step, absolute[zero])
               for code in range(trim.LOWEST, trim.HIGHEST + 1)}
    sweep = trim.offsets(header, netlist, folder, centres, "sweep")

    # idle code held at the temperature ends
    margins = {}
    for name, temp in (("cold", COLD), ("hot", HOT)):
        held = trim.absolute_trips(spice.corner_header(temp=temp, vdd=TRIM_VDD), netlist, folder,
                                   {idle: absolute[idle]}, name)
        margins[name] = -held[idle]

    print(f"zero_code = {zero}")
    print(f"offset_untrimmed_mv = {absolute[0]:.4f}")
    print(f"offset_trimmed_mv = {trim.best_offset_mv({c: absolute[c] for c in (zero - 1, zero)}):.4f}")
    print(f"step_error_pct = {trim.step_error_pct(sweep):.3f}")
    print(f"margin_mv = {-absolute[idle]:.4f}")
    print(f"margin_cold_mv = {margins['cold']:.4f}")
    print(f"margin_hot_mv = {margins['hot']:.4f}")


if __name__ == "__main__":
    spice.bench_main("trim", main)
