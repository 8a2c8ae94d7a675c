# ---------------------------------------------------------------------------
# powerup.py  Readiness after power-up from zero with no carrier
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import cdr, powerup, spice, trim  # noqa: E402

RATE     = 0
TRIM_VDD = 1.8
TRIM_C   = 27


def main():
    netlist = spice.corner_netlist()
    trim_header = spice.corner_header(temp=TRIM_C, vdd=TRIM_VDD)

    # trims at 27 C and 1.8 V, then held
    zero_code = trim.search(trim_header, netlist, spice.run_folder("trim"))
    idle_code = trim.idle_code(zero_code)
    ctrim_code = cdr.search(trim_header, netlist, spice.run_folder("ctrim"), RATE)

    # power-up at the corner, EN low
    vdd = spice.corner_vdd()
    pins = dict(trim.code_bits(idle_code), **cdr.ctrim_bits(ctrim_code), RATE=RATE, EN=0)
    folder = spice.run_folder("powerup")
    figures = spice.run(powerup.deck(spice.corner_header(), netlist, pins, vdd), folder, "powerup")
    targets = powerup.operating_point(figures)
    time, columns = powerup.load(folder / "powerup.txt")
    ready, times = powerup.readiness(time, columns, targets, vdd)

    print(f"trim_code = {idle_code}")
    print(f"ctrim_code = {ctrim_code}")
    for group, value in times.items():
        print(f"settle_{group}_ms = {value * 1e3:.4g}")
    print(f"ready_ms = {ready * 1e3:.4g}")


if __name__ == "__main__":
    spice.bench_main("powerup", main)
