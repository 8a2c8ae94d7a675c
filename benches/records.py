# ---------------------------------------------------------------------------
# records.py  Sensitivity curve and false-wake record on the model
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import cores, model, spice  # noqa: E402

# At least 9 dB above the sensitivity that the sign-off run found at every
# corner, so the curve opens with a ratio of zero.
CURVE_TOP_DBM    = -44.0
CURVE_LOW_DBM    = -62.0
CURVE_STEP_DB    = 1.0
CURVE_PACKETS    = 1000
CURVE_STOP       = 100
RECORD_PACKETS   = 10000
RECORD_SECONDS   = 60.0


def setting(parameters, rate):
    return model.points_per_chip(rate, model.fastest_tau(parameters))


def curve(parameter_file, folder, parameters, table):
    """Missed-detection ratio against power, walking down until all miss."""
    for rate in (0, 1):
        points = setting(parameters, rate)
        power = CURVE_TOP_DBM
        while power >= CURVE_LOW_DBM - 1e-9:
            # each part stops once it has a tenth of the packets missed
            result = model.packets_run(parameter_file, folder, f"curve_rate{rate}_{abs(power):g}",
                                       power, CURVE_PACKETS, rate, points,
                                       stop_misses=CURVE_STOP // model.PARTS)
            ratio = result["misses"] / result["packets"]
            table.append((rate, power, int(result["packets"]), int(result["misses"]), ratio))
            print(f"missed_ratio_rate{rate}_{abs(power):g}dbm = {ratio:.6g}")
            if result["misses"] == result["packets"]:
                break
            power -= CURVE_STEP_DB


def false_record(parameter_file, folder, parameters, table):
    """Non-matching packets at -40 dBm and noise alone, at both rates."""
    for rate in (0, 1):
        points = setting(parameters, rate)
        wrong = model.packets_run(parameter_file, folder, f"false_rate{rate}", model.FALSE_POWER_DBM,
                                  RECORD_PACKETS, rate, points, kind="mixed")
        quiet = model.noise_run(parameter_file, folder / f"noise_rate{rate}", RECORD_SECONDS,
                                rate, points)
        wakes = int(wrong["wakes"] + wrong["false_wakes"])
        table.append((rate, int(wrong["packets"]), wakes, quiet["simulated_s"],
                      int(quiet["starts"]), int(quiet["false_wakes"])))
        print(f"false_wakes_packets_rate{rate} = {wakes}")
        print(f"false_wakes_noise_rate{rate} = {int(quiet['false_wakes'])}")
        print(f"noise_starts_rate{rate} = {int(quiet['starts'])}")


def main(kind):
    header = spice.corner_header()
    netlist = spice.corner_netlist()
    folder = spice.run_folder(f"records_{kind}")
    with cores.pool(2) as pool:
        parameters = model.block_parameters(header, netlist, folder, pool)
    parameter_file = folder / "parameters.txt"
    model.write_parameters(model.model_parameters(parameters), parameter_file)

    table = []
    if kind == "curve":
        curve(parameter_file, folder, parameters, table)
        heading = "rate,power_dbm,packets,misses,missed_ratio"
    else:
        false_record(parameter_file, folder, parameters, table)
        heading = "rate,packets,packet_wakes,noise_s,noise_starts,noise_wakes"
    lines = [heading] + [",".join(f"{value:g}" if isinstance(value, float) else str(value)
                                  for value in row) for row in table]
    (folder / "record.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("curve", "false"):
        print("usage: records.py curve|false", file=sys.stderr)
        sys.exit(2)
    spice.bench_main("records", main, sys.argv[1])
