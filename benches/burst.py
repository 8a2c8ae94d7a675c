# ---------------------------------------------------------------------------
# burst.py  Recovery from a strong burst before a weak packet
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ratwake import burst, frontend, packets, spice, trim  # noqa: E402

TRIM_VDD = 1.8
TRIM_C   = 27


def main():
    netlist = spice.corner_netlist()
    header = spice.corner_header()
    vdd = spice.corner_vdd()

    # comparator trim at 27 C and 1.8 V; CTRIM stays at 0, since EN is low
    # and the oscillator does not run
    zero_code = trim.search(spice.corner_header(temp=TRIM_C, vdd=TRIM_VDD), netlist,
                            spice.run_folder("trim"))
    pins = dict(trim.code_bits(trim.idle_code(zero_code)),
                CTRIM3=0, CTRIM2=0, CTRIM1=0, CTRIM0=0, RATE=burst.RATE, EN=0)

    # packet amplitude at the corner
    source = frontend.carrier(burst.PACKET_DBM, header, netlist, spice.run_folder("frontend"))

    # burst at 433 MHz, then the gap and the packet, each from the state before
    folder = spice.run_folder("burst")
    spice.run(burst.burst_deck(header, netlist, pins, vdd), folder, "burst")
    after_burst = burst.read_state(folder / "state.raw")

    folder = spice.run_folder("gap")
    spice.run(burst.gap_deck(header, netlist, pins, vdd, after_burst,
                             source["source_resistance_ohm"]), folder, "gap")
    before_packet = burst.read_state(folder / "state.raw")

    folder = spice.run_folder("packet")
    spice.run(burst.packet_deck(header, netlist, pins, vdd, before_packet, source), folder, "packet")
    time, columns = frontend.read_columns(folder / "packet.txt", ["din"])
    found, width = burst.detected(time, columns["din"], vdd, burst.packet_start(),
                                  packets.CHIP_PERIOD[burst.RATE])

    print(f"trim_code = {trim.idle_code(zero_code)}")
    print(f"gate_offset_burst_mv = {burst.gate_offset_mv(after_burst):.4g}")
    print(f"gate_offset_mv = {burst.gate_offset_mv(before_packet):.4g}")
    print(f"xp_offset_mv = {1e3 * (before_packet['xdut.xbba.xp'] - before_packet['xdut.vcm']):.4g}")
    print(f"xn_offset_mv = {1e3 * (before_packet['xdut.xbba.xn'] - before_packet['xdut.xbba.xp']):.4g}")
    print(f"voamp_before_v = {before_packet['xdut.voamp']:.4g}")
    if width == width:
        print(f"din_width_chips = {width:.4g}")
    print(f"detected = {found}")


if __name__ == "__main__":
    spice.bench_main("burst", main)
