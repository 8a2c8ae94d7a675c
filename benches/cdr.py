# ---------------------------------------------------------------------------
# cdr.py  Sampling phases of the gated oscillator with jittered data
# ---------------------------------------------------------------------------
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import cdr, packets, spice  # noqa: E402

SEED        = 433
JITTER      = 0.02             # each edge uniform within this fraction of the chip
EDGE        = 20e-9
SETTLE      = 20e-6
ENABLE      = 200e-9           # EN after the first DIN rise, as the logic's flop
RANDOM_BITS = 30

# Start bit, then every pair, runs of eight equal bits and a fixed-seed tail.
# The last bit is a 0, so its high chip is closed by DIN's return to idle.
HEAD_BITS = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1,
             0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 0, 1, 1, 0]


def bits():
    generator = random.Random(SEED)
    tail = [generator.randint(0, 1) for _ in range(RANDOM_BITS)]
    return HEAD_BITS + tail + [0, 1, 1, 0]


def chips(sequence):
    return [level for bit in sequence for level in ((1, 0) if bit else (0, 1))]


def din_points(levels, chip, vdd):
    """PWL of DIN with every edge moved by a fixed-seed uniform jitter."""
    generator = random.Random(SEED + 1)
    points = [(0.0, 0.0)]
    previous = 0
    for index, level in enumerate(levels + [0]):
        if level == previous:
            continue
        moment = SETTLE + index * chip + generator.uniform(-JITTER, JITTER) * chip
        points.append((moment, previous * vdd))
        points.append((moment + EDGE, level * vdd))
        previous = level
    return points


def deck(header, netlist, levels, chip, code, rate, vdd):
    din = din_points(levels, chip, vdd)
    enable = din[1][0] + ENABLE
    stop = SETTLE + (len(levels) + 2) * chip
    step = chip / 400
    return cdr.driven_deck(
        "cdr sampling phases, jittered Manchester data", header, netlist,
        " ".join(f"{t:.9g} {v:g}" for t, v in din),
        f"0 0 {enable:.9g} 0 {enable + EDGE:.9g} {vdd:g}", code, rate, vdd) + f"""
* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
save v(clk) v(ddin)
tran {step:g} {stop:g} 0 {step:g}
wrdata cdr.txt v(clk) v(ddin)
.endc
.end
"""


def main():
    rate = float(spice.environment("SIGNOFF_RATE"))
    if rate not in (0, 1):
        raise ValueError(f"SIGNOFF_RATE {rate} is neither 0 nor 1")
    rate = int(rate)
    chip = packets.CHIP_PERIOD[rate]
    netlist = spice.corner_netlist()
    code = cdr.search(spice.corner_header(temp=27, vdd=1.8), netlist,
                      spice.run_folder("ctrim"), rate)

    vdd = spice.corner_vdd()
    levels = chips(bits())
    folder = spice.run_folder("phases")
    spice.run(deck(spice.corner_header(), netlist, levels, chip, code, rate, vdd), folder, "cdr")

    times, (clock, data) = cdr.read_waveform(folder / "cdr.txt", 2)
    clock_rising, _ = cdr.edges(times, clock, vdd)
    data_rising, data_falling = cdr.edges(times, data, vdd)
    phases = cdr.chip_phases(clock_rising, data_rising, data_falling, chip)
    if len(phases) != len(levels):
        raise cdr.MeasurementError(f"{len(phases)} chips between DDIN's edges, {len(levels)} sent")
    earliest, latest, missed = cdr.summary(phases)
    periods = cdr.free_periods(clock_rising, data_rising, data_falling)
    period = sum(periods) / len(periods)

    with open(folder / "phases.txt", "w") as log:
        for index, (level, samples) in enumerate(zip(levels, phases)):
            log.write(f"{index:4d} {level} " + " ".join(f"{p:.4f}" for p in samples) + "\n")

    print(f"ctrim = {code}")
    print(f"phase_min = {earliest:.4f}")
    print(f"phase_max = {latest:.4f}")
    print(f"missed_chips = {missed}")
    print(f"period_error_pct = {(period / chip - 1) * 100:.3f}")
    print(f"chips = {len(phases)}")


if __name__ == "__main__":
    spice.bench_main("cdr", main)
