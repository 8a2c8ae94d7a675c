# ---------------------------------------------------------------------------
# frontend.py  433 MHz front-end bench and 500 kHz substitution
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import frontend, spice  # noqa: E402

POWERS_DBM = {"m45": -45, "m40": -40}


def main():
    header = spice.corner_header()
    netlist = spice.corner_netlist()
    folder = spice.run_folder("frontend")
    figures = {}

    # 433 MHz at both powers
    measured = {}
    for label, power in POWERS_DBM.items():
        result = frontend.measure_carrier(power, header, netlist, folder, frontend.LADDER_STOP)
        result["conversion_v"] = frontend.settled_mean(result["time"], result["ladder"],
                                                       frontend.CARRIER_WINDOW)
        measured[label] = result
        figures[f"pin_amplitude_{label}_mv"] = result["pin_amplitude_v"] * 1e3
        figures[f"rin_{label}_kohm"] = result["rin_ohm"] / 1e3
        figures[f"conversion_{label}_mv"] = result["conversion_v"] * 1e3

    # ladder pole from the -45 dBm step
    weak = measured["m45"]
    figures["ladder_pole_us"] = 1e6 * frontend.rise_time_constant(
        weak["time"], weak["ladder"], 0.0, weak["conversion_v"])
    figures["pin_cap_ff"] = weak["pin_cap_f"] * 1e15

    # 500 kHz substitution at -45 dBm
    resistance = frontend.source_resistance()
    substitute = frontend.measure_substitute(weak["pin_amplitude_v"], resistance,
                                             header, netlist, folder)
    figures["source_resistance_kohm"] = resistance / 1e3
    figures["substitute_m45_mv"] = substitute * 1e3
    figures["substitution_loss_db"] = frontend.loss_db(weak["conversion_v"], substitute)

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    spice.bench_main("frontend", main)
