# ---------------------------------------------------------------------------
# trim_steps.py  Comparator trim step at every code
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import spice, trim  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD  = 1.8


def main():
    netlist = spice.corner_netlist()
    folder = spice.run_folder("trim_steps")
    header = spice.corner_header(temp=TRIM_TEMP, vdd=TRIM_VDD)

    # every code's trip from one DC sweep each
    trips = trim.steps(header, netlist, folder, TRIM_VDD)
    steps = trim.code_steps_mv(trips)

    print(f"step_error_pct = {trim.step_error_pct(trips):.3f}")
    print(f"step_min_mv = {min(steps):.4f}")
    print(f"step_max_mv = {max(steps):.4f}")
    print(f"trim_range_mv = {trips[trim.LOWEST] - trips[trim.HIGHEST]:.3f}")


if __name__ == "__main__":
    spice.bench_main("trim_steps", main)
