# ---------------------------------------------------------------------------
# rx.py  Whole-receiver wake-up bench with the trim procedure
# ---------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import cdr, frontend, level, packets, receiver, spice, trim, wakes  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
PACKETS  = ROOT / "tests" / "cases" / "rx_packets.toml"
RATE     = 1
SILENCE  = 0.4e-3
GAP      = 0.8e-3
TRIM_VDD = 1.8
TRIM_C   = 27
MODES    = ("typical", "corners", "level")


def schedule(cases, chip_period, threshold, gap=GAP):
    """Start time, chip list and programmed codeword of each packet.

    Each packet starts 2 bits after the last chip of the one before, plus
    the gap. A packet must wake when it keeps the threshold's matches.
    """
    start = SILENCE
    plan = []
    for case in cases["packets"]:
        errors = case.get("errors", [])
        sent = packets.flip_bits(case["codeword"], cases["length"], errors)
        sequence = packets.chips(packets.packet_bits(sent, cases["length"]))
        plan.append({"name": case["name"], "start": start, "chips": sequence,
                     "codeword": case["codeword"],
                     "wakes": len(errors) <= cases["length"] - threshold})
        start += (len(sequence) + 4) * chip_period + gap
    return plan, start


def main(mode):
    cases_all = tomllib.loads(PACKETS.read_text())
    cases = dict(cases_all[mode], length=cases_all["length"])
    matches = cases.get("threshold", cases_all["threshold"])
    gap = cases["gap_ms"] * 1e-3 if "gap_ms" in cases else GAP
    chip_period = packets.CHIP_PERIOD[RATE]
    plan, stop = schedule(cases, chip_period, matches, gap)
    netlist = spice.corner_netlist()
    trim_header = spice.corner_header(temp=TRIM_C, vdd=TRIM_VDD)

    # front end at the corner
    if mode == "level":
        source = level.substitute(cases["power_dbm"], spice.corner_header(), netlist,
                                  spice.run_folder("level"))
    else:
        source = frontend.carrier(cases["power_dbm"], spice.corner_header(), netlist,
                                  spice.run_folder("frontend"))

    # trims at 27 C and 1.8 V, then held
    zero_code = trim.search(trim_header, netlist, spice.run_folder("trim"))
    idle_code = trim.idle_code(zero_code)
    ctrim_code = cdr.search(trim_header, netlist, spice.run_folder("ctrim"), RATE)

    # codeword reprogrammed halfway through each gap
    codewords = [(0.0, plan[0]["codeword"])]
    for before, after in zip(plan, plan[1:]):
        if after["codeword"] != before["codeword"]:
            codewords.append((after["start"] - GAP / 2, after["codeword"]))

    setting = receiver.Setting(
        vdd=spice.corner_vdd(), rate=RATE, length_bit=1, threshold=matches,
        trim=trim.code_bits(idle_code), ctrim=cdr.ctrim_bits(ctrim_code),
        source_amplitude=source["source_amplitude_v"],
        source_resistance=source["source_resistance_ohm"],
        envelope=packets.envelope([p["chips"] for p in plan], [p["start"] for p in plan],
                                  chip_period, receiver.ENVELOPE_EDGE),
        codewords=codewords, stop=stop, logic_loads=mode == "level")
    folder = spice.run_folder("receiver")
    spice.run(receiver.deck(spice.corner_header(), netlist, setting), folder, "receiver")

    # wake-ups counted per packet
    signals = wakes.load_columns(folder / "receiver.txt", receiver.WAVEFORMS)
    threshold = spice.corner_vdd() / 2
    wake_edges = wakes.crossings(*signals["wu"], threshold)
    windows = [(p["start"], later["start"]) for p, later in zip(plan, plan[1:])]
    windows.append((plan[-1]["start"], stop))
    counts = wakes.count_in_windows(wake_edges, windows)

    if mode == "level":
        print(f"pin_amplitude_433_mv = {source['pin_amplitude_433_v'] * 1e3:.4g}")
        print(f"ladder_433_mv = {source['ladder_433_v'] * 1e3:.4g}")
        print(f"pin_amplitude_500_mv = {source['pin_amplitude_500_v'] * 1e3:.4g}")
        print(f"ladder_500_mv = {source['ladder_500_v'] * 1e3:.4g}")
        print(f"level_runs = {source['runs']}")
    print(f"trim_code = {idle_code}")
    print(f"ctrim_code = {ctrim_code}")
    print(f"source_amplitude_mv = {source['source_amplitude_v'] * 1e3:.4g}")
    print(f"source_resistance_kohm = {source['source_resistance_ohm'] / 1e3:.4g}")
    for packet, count in zip(plan, counts):
        width = wakes.first_pulse_width(*signals["din"], threshold, packet["start"])
        print(f"first_chip_width = {width / chip_period:.3f}")
        print(f"{'wakes' if packet['wakes'] else 'false_wakes'} = {count}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit(f"usage: rx.py {'|'.join(MODES)}")
    spice.bench_main(f"rx_{sys.argv[1]}", main, sys.argv[1])
