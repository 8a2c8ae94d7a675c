# ---------------------------------------------------------------------------
# model.py  Block benches, then sensitivity and false wakes on the model
# ---------------------------------------------------------------------------
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import baseband, cores, model, packets, spice  # noqa: E402


def bench_cpu():
    """CPU time of this bench and every simulation it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def agreement(parameter_file, folder, transistor, power_dbm, points):
    """Model VOAMP step against the transistor step at the same power and timing.

    The 10 us step runs with the sensitivity run's parameters on a grid 32
    times finer, so that the carrier's edges and the 1 us window fall within
    one step of the transistor run's. The model's poles are discretised
    exactly, so the grid moves nothing else."""
    reference = transistor.result()
    stepped = model.step_run(parameter_file, folder, f"step_{abs(power_dbm):g}dbm", power_dbm,
                             reference["carrier_on_s"], reference["carrier_stop_s"],
                             reference["window_s"], model.RATE, 32 * points)
    error = model.agreement_db(stepped["voamp_step_v"], reference["voamp_step_v"])
    print(f"voamp_step_model_{abs(power_dbm):g}dbm_mv = {1e3 * stepped['voamp_step_v']:.4f}")
    print(f"voamp_step_transistor_{abs(power_dbm):g}dbm_mv = {1e3 * reference['voamp_step_v']:.4f}")
    return error, stepped["cpu_s"]


def main():
    header = spice.corner_header()
    netlist = spice.corner_netlist()
    folder = spice.run_folder("model")
    started = time.monotonic()
    cpu = 0.0
    print(f"bench_cores = {cores.given()}")

    with cores.pool() as pool:
        # block benches
        parameters = model.block_parameters(header, netlist, folder, pool)
        parameter_file = folder / "parameters.txt"
        model.write_parameters(model.model_parameters(parameters), parameter_file)
        points = model.points_per_chip(model.RATE, model.fastest_tau(parameters))
        print(f"step_us = {1e6 * packets.CHIP_PERIOD[model.RATE] / points:.4f}")
        print(f"points_per_chip = {points}")
        print(f"noise_rms_mv = {1e3 * parameters['noise_rms_v']:.4f}")
        fitted = model.model_density(parameters["noise_freq_hz"], parameters,
                                     parameters["bba_gain"], parameters["bba_highpass_hz"],
                                     parameters["bba_lowpass_hz"])
        print(f"model_noise_rms_mv = {1e3 * baseband.integrated_rms(parameters['noise_freq_hz'], fitted):.4f}")

        # sensitivity search
        def screen(power):
            nonlocal cpu
            result = model.packets_run(parameter_file, folder, f"screen_{abs(power):g}", power,
                                       model.SCREEN_PACKETS, model.RATE, points, stop_misses=0)
            cpu += result["cpu_s"]
            return result["misses"] == 0

        found = model.search(screen)
        if found is None:
            print(f"model: nothing wakes at {model.SEARCH_TOP_DBM:g} dBm, the top of the search range",
                  file=sys.stderr)
            print(f"sensitivity_dbm = {model.SEARCH_TOP_DBM:.2f}")
            print(f"model_cpu_s = {cpu:.1f}")
            print(f"bench_cpu_s = {bench_cpu():.1f}")
            return

        # the long run at the found power, with both transistor steps and the
        # false-wake runs beside it
        false_points = model.points_per_chip(model.FALSE_RATE, model.fastest_tau(parameters))
        wrong = pool.submit(model.packets_run, parameter_file, folder, "false_packets",
                            model.FALSE_POWER_DBM, model.FALSE_PACKETS, model.FALSE_RATE,
                            false_points, kind="mixed")
        quiet = pool.submit(model.noise_run, parameter_file, folder, model.NOISE_SECONDS,
                            model.RATE, points)
        strong = pool.submit(cores.limited, baseband.voamp_step, header, netlist,
                             folder / "step_transistor_40dbm", model.FALSE_POWER_DBM)
        weak = pool.submit(cores.limited, baseband.voamp_step, header, netlist,
                           folder / "step_transistor_found", found)
        counts = {}

        def misses_at(power):
            nonlocal cpu
            result = model.packets_run(parameter_file, folder, f"confirm_{abs(power):g}", power,
                                       model.CONFIRM_PACKETS, model.RATE, points,
                                       stop_misses=model.ALLOWED_MISSES)
            cpu += result["cpu_s"]
            counts[power] = result
            return result["misses"]

        power, misses = model.confirm(misses_at, found)
        print(f"search_dbm = {found:.2f}")
        print(f"confirm_packets = {int(counts[power]['packets'])}")
        print(f"confirm_misses = {int(misses)}")
        if misses > model.ALLOWED_MISSES:
            # no power tried holds the missed-detection ratio, so the figure
            # is the top of the range, which fails the row
            print(f"model: {int(misses)} misses at {power:g} dBm, the last power tried; no "
                  f"power confirmed, {model.SEARCH_TOP_DBM:g} dBm given", file=sys.stderr)
            print(f"sensitivity_dbm = {model.SEARCH_TOP_DBM:.2f}")
        else:
            print(f"sensitivity_dbm = {power:.2f}")

        # agreement at the confirmed power and at -40 dBm
        if power != found:
            weak = pool.submit(cores.limited, baseband.voamp_step, header, netlist,
                               folder / "step_transistor_confirmed", power)
        errors = []
        for transistor, level in ((strong, model.FALSE_POWER_DBM), (weak, power)):
            error, spent = agreement(parameter_file, folder, transistor, level, points)
            errors.append(error)
            cpu += spent
        print(f"baseband_error_db = {max(errors):.4f}")

        # false wakes
        wrong = wrong.result()
        cpu += wrong["cpu_s"]
        print(f"false_packets_sent = {int(wrong['packets'])}")
        print(f"false_wakes_packets = {int(wrong['wakes'] + wrong['false_wakes'])}")

        quiet = quiet.result()
        cpu += quiet["cpu_s"]
        print(f"noise_seconds = {quiet['simulated_s']:.2f}")
        print(f"noise_starts = {int(quiet['starts'])}")
        print(f"false_wakes_noise = {int(quiet['false_wakes'])}")

    print(f"model_cpu_s = {cpu:.1f}")
    print(f"bench_cpu_s = {bench_cpu():.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    spice.bench_main("model", main)
