# ---------------------------------------------------------------------------
# baseband.py  Model parameters of the front end and BBA
# ---------------------------------------------------------------------------
import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import baseband, spice  # noqa: E402


def power_label(power_dbm):
    return f"m{abs(power_dbm):g}" if power_dbm < 0 else f"p{power_dbm:g}"


def print_figures(result):
    """Every scalar as a figure, the sweep's lists one power at a time."""
    for power, ladder, rin in zip(result.get("frontend_power_dbm", []),
                                  result.get("frontend_ladder_v", []),
                                  result.get("frontend_rin_ohm", [])):
        print(f"frontend_ladder_{power_label(power)}_v = {ladder:.6g}")
        print(f"frontend_rin_{power_label(power)}_ohm = {rin:.6g}")
    steps = result.get("bba_step_input_v", [])
    for name, values in result.items():
        if name.startswith("bba_") and name != "bba_step_input_v" and \
                isinstance(values, list) and len(values) == len(steps) and \
                all(isinstance(value, float) for value in values):
            for step, value in zip(steps, values):
                print(f"{name}_{step * 1e3:g}mv = {value:.6g}")
    for name, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    for rank, (device, value) in enumerate(result.get("noise_dominant", []), start=1):
        print(f"# noise source {rank} in the band, {device}, {value:.4g} V rms")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="front-end and BBA parameters at one corner")
    parser.add_argument("--workers", type=int, default=None,
                        help="at most this many runs at once; the cores given by default")
    parser.add_argument("--step", type=float, action="append", default=[],
                        help="antenna power in dBm of a 433 MHz VOAMP step run")
    parser.add_argument("--no-parameters", action="store_true",
                        help="run only the VOAMP steps")
    options = parser.parse_args()

    header = spice.corner_header()
    netlist = spice.corner_netlist()
    folder = spice.run_folder("baseband")

    # block parameters
    if not options.no_parameters:
        wall, cpu = time.time(), child_seconds()
        print_figures(baseband.parameters(header, netlist, folder, options.workers))
        print(f"parameters_wall_s = {time.time() - wall:.1f}")
        print(f"parameters_cpu_s = {child_seconds() - cpu:.1f}")

    # 433 MHz VOAMP steps
    for power in options.step:
        wall, cpu = time.time(), child_seconds()
        result = baseband.voamp_step(header, netlist, folder, power)
        label = power_label(power)
        for name in ("voamp_before_v", "voamp_after_v", "voamp_step_v", "voamp_drift_v",
                     "carrier_on_s", "carrier_stop_s"):
            print(f"step_{label}_{name} = {result[name]:.6g}")
        print(f"step_{label}_wall_s = {time.time() - wall:.1f}")
        print(f"step_{label}_cpu_s = {child_seconds() - cpu:.1f}")


if __name__ == "__main__":
    spice.bench_main("baseband", main)
