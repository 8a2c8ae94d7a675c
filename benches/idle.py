# ---------------------------------------------------------------------------
# idle.py  Listening power at 1 kb/s with no carrier
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import cdr, receiver, spice, trim  # noqa: E402

RATE   = 0
SETTLE = 3e-3
WINDOW = 2e-3
STEP   = 2e-6

# The match's equivalent source resistance at typical, rounded; with no
# carrier it only sets the RF pin's DC path.
SOURCE_RESISTANCE = 13e3


def deck(header, netlist, trim_bits, ctrim_bits, vdd):
    pins = dict(trim_bits, **ctrim_bits, RATE=RATE, EN=0)
    return f"""* ratwake listening power
{header}
{netlist}
{spice.parent_includes()}
* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Rsource rf  0 {SOURCE_RESISTANCE:g}
{receiver.held_pins(pins, vdd)}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

{receiver.dut()}

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
save vdd#branch din
tran {STEP:g} {SETTLE + WINDOW:g} 0 {STEP:g}
meas tran supply_current avg i(vdd) from={SETTLE:g} to={SETTLE + WINDOW:g}
meas tran din_high max v(din) from={SETTLE:g} to={SETTLE + WINDOW:g}
echo "supply_current = $&supply_current"
echo "din_high = $&din_high"
.endc
.end
"""


def main():
    netlist = spice.corner_netlist()
    trim_header = spice.corner_header(temp=27, vdd=1.8)
    zero_code = trim.search(trim_header, netlist, spice.run_folder("trim"))
    ctrim_code = cdr.search(trim_header, netlist, spice.run_folder("ctrim"), RATE)
    vdd = spice.corner_vdd()
    figures = spice.run(deck(spice.corner_header(), netlist,
                             trim.code_bits(trim.idle_code(zero_code)),
                             cdr.ctrim_bits(ctrim_code), vdd),
                        spice.run_folder("idle"), "idle")
    current = -spice.single(figures, "supply_current")
    if current <= 0:
        raise spice.SimulationError(f"supply current {current} A is not drawn from VDD")
    print(f"power_nw = {current * vdd * 1e9:.4g}")
    print(f"current_na = {current * 1e9:.4g}")
    print(f"din_peak_v = {spice.single(figures, 'din_high'):.3g}")


if __name__ == "__main__":
    spice.bench_main("idle", main)
