# ---------------------------------------------------------------------------
# comparator.py  Comparator, threshold and trim sizes
# ---------------------------------------------------------------------------
import math

from ratwake.packets import CHIP_PERIOD as CHIP
from sizing import gmid

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

UNIT_CURRENT     = 10e-9      # one VBN unit, nfet W=1 L=4
UNIT_WIDTH       = 1.0
UNIT_LENGTH      = 4.0

FIRST_CURRENT    = 20e-9
SECOND_CURRENT   = 30e-9
SECOND_LENGTH    = 1.0        # small gate for the first stage to slew
PAIR_GM_ID       = 27.0       # lvt table, weak inversion near its 29.6 ceiling
PAIR_LENGTH      = 2.0        # gate load on VOAMP sets the bba's bandwidth
MIRROR_GM_ID     = 17.0

TAU_CHIPS        = 10.0       # centre of the 6 to 16 chip window
BOOST_BIAS_UNITS = 2          # VBN units into the booster pfet diode
BOOST_UNITS      = 14         # pfet units a booster tail, 140 nA
BOOST_UNIT       = (2.0, 4.0)     # pfet mirror unit, one VBN unit's current
BOOST_WIDE       = (20.0, 0.35)   # pfet, W/L 57 against the narrow side
BOOST_NARROW     = (1.0, 2.0)     # pfet, W/L 0.5 for tau near 10 chips
BOOST_SINK       = (12.0, 4.0)    # nfet sink mirror, weak inversion at 140 nA
BOOST_FLOOR      = (10.0, 1.0)    # lvt diode near the comparator pair's density
THRESHOLD_CAP    = 20e-12
KICK_CAP         = 2e-12      # start-up boost, held for about 7 ms
KICK_DEPTH       = 8
SLOW_DEPTH       = 11         # series devices of the slow tail
MAX_LENGTH       = 20.0       # longest nfet_01v8 bin
TABLE_LENGTH     = 8.0        # longest table, scaled as 1/L beyond it

# Long stacks carry more than the L=8 table scaled as 1/L. Factors from
# simulated operating points at VBN, for 1, 2 and 11 devices in series.
STACK_FACTOR     = {1: 1.03, 2: 1.13, 11: 1.26}

THRESHOLD_OFFSET = 2e-3       # pair sigma of the transconductor, inside the trim
AVT_NFET         = 3.356e-3   # V um
AVT_PFET         = 5.856e-3
THRESHOLD_LENGTH = 4.0
THRESHOLD_MIRROR = 8.0

TRIM_STEP        = 2e-3
TRIM_DEPTH       = 2          # series devices of a trim unit
TRIM_BITS        = 5
RESISTOR_WIDTH   = 0.35
SHEET            = 325.0      # res_high_po body, ohm/sq
HEAD             = 345.8312   # res_high_po head, ohm um
MIM_DENSITY      = 2e-15
MIM_GROWTH       = 0.15

SWITCH           = (0.42, 0.5)
INVERTER         = (0.42, 0.5)

# Trim reference: a regular and a low-Vt nfet whose gate difference across
# res_high_po sets the trim current. The voltage and the share of a sink
# stack's current that a unit copies at a source node are read from the
# kit at the nominal part; the low-Vt width from a temperature sweep.
REFERENCE_BIAS     = (1.0, 20.0)   # 2 nA from VBN
REFERENCE_MIRROR   = (4.0, 16.0)   # a PTAT mirror unit, quarter of the spread
REFERENCE_DIODE    = (4.0, 16.0)   # sixteen unit areas
REFERENCE_LVT      = (10.0, 4.0)   # flattest step over -40 to 85 C
REFERENCE_VOLTAGE  = 0.1315        # V at 11.5 nA
REFERENCE_SEGMENTS = 10
TOP_UNITS          = 4
COPY_UNITS         = 2
SINK_STACKS        = 4
UNIT_SHARE         = 0.988         # unit at a source node over a sink stack


def long_current(table, total_length, depth):
    """Current of a W=1 stack at VBN, from the longest table scaled as 1/L."""
    vbn = gmid.gate_voltage(table, "nfet_01v8", UNIT_LENGTH, UNIT_CURRENT)
    densities = [(p[1], p[0]) for p in table[("nfet_01v8", TABLE_LENGTH)]]
    density = min(densities, key=lambda pair: abs(pair[1] - vbn))[0]
    return density * TABLE_LENGTH / total_length * STACK_FACTOR[depth]


def resistor_length(resistance, width):
    """Drawn length of a res_high_po with the kit's width and head terms."""
    body_width = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = HEAD / (body_width + 0.1558)
    return (resistance - head) * body_width / SHEET - 0.247


def sizes(table):
    result = {}

    # first stage
    branch = FIRST_CURRENT / 2
    pair = gmid.width_for(table, "nfet_01v8_lvt", PAIR_LENGTH, branch, PAIR_GM_ID)
    mirror = gmid.width_for(table, "pfet_01v8", 4.0, branch, MIRROR_GM_ID)
    for index in range(round(FIRST_CURRENT / UNIT_CURRENT)):
        result[f"XCTAIL{index}"] = (UNIT_WIDTH, UNIT_LENGTH)
    result["XCINA"] = (pair, PAIR_LENGTH)
    result["XCINB"] = (pair, PAIR_LENGTH)
    result["XCLD"] = (mirror, 4.0)
    result["XCLO"] = (mirror, 4.0)

    # second stage, balanced against the first stage's mirror in W/L
    result["XC2P"] = (mirror * SECOND_CURRENT / branch * SECOND_LENGTH / 4.0, SECOND_LENGTH)
    for index in range(round(SECOND_CURRENT / UNIT_CURRENT)):
        result[f"XC2N{index}"] = (UNIT_WIDTH, UNIT_LENGTH)

    # threshold transconductor, tau = C 2 n Vt / Itail in weak inversion
    weak_slope = 1 / max(p[2] for p in table[("nfet_01v8", 4.0)])
    slow_tail = 2 * weak_slope * THRESHOLD_CAP / (TAU_CHIPS * CHIP[0])
    slow_total = long_current(table, 1.0, SLOW_DEPTH) / slow_tail
    for index in range(SLOW_DEPTH):
        result[f"XTSLOW{index}"] = (1.0, slow_total / SLOW_DEPTH)

    # booster pairs at 8.192 kb/s on pfets, tails mirrored from two VBN
    # units; the narrow devices' currents near balance were read from the
    # threshold bench's tau, and the floor diode's density from the
    # comparator pair's
    for index in range(BOOST_BIAS_UNITS):
        result[f"XBBTAIL{index}"] = (UNIT_WIDTH, UNIT_LENGTH)
        result[f"XBBDIODE{index}"] = BOOST_UNIT
    result["XBBRATE"] = SWITCH
    result["XBBOFF"] = SWITCH
    for side in ("D", "U"):
        for index in range(BOOST_UNITS):
            result[f"XB{side}TAIL{index}"] = BOOST_UNIT
    result["XBDIN"] = BOOST_NARROW
    result["XBDTHR"] = BOOST_WIDE
    result["XBUTHR"] = BOOST_NARROW
    result["XBUIN"] = BOOST_WIDE
    result["XBDLD"] = BOOST_SINK
    result["XBDLO"] = BOOST_SINK
    result["XBDKNEE"] = BOOST_FLOOR

    # transconductor pair and mirror sized for a 1 mV pair sigma
    pair_area = 2 * (AVT_NFET / THRESHOLD_OFFSET) ** 2
    mirror_area = 2 * (AVT_PFET / THRESHOLD_OFFSET) ** 2
    result["XTINP"] = (pair_area / THRESHOLD_LENGTH, THRESHOLD_LENGTH)
    result["XTINN"] = (pair_area / THRESHOLD_LENGTH, THRESHOLD_LENGTH)
    result["XTLD"] = (mirror_area / THRESHOLD_MIRROR, THRESHOLD_MIRROR)
    result["XTLO"] = (mirror_area / THRESHOLD_MIRROR, THRESHOLD_MIRROR)
    side = math.sqrt(THRESHOLD_CAP / MIM_DENSITY) - MIM_GROWTH
    result["XCTHR"] = (side, side)

    # start-up boost of one VBN unit, gated by a kick that long VBN devices
    # drain in a few ms
    result["XTBOOST"] = (UNIT_WIDTH, UNIT_LENGTH)
    result["XTBSW"] = SWITCH
    kick_side = math.sqrt(KICK_CAP / MIM_DENSITY) - MIM_GROWTH
    result["XCKICK"] = (kick_side, kick_side)
    for index in range(KICK_DEPTH):
        result[f"XTKICK{index}"] = (1.0, MAX_LENGTH)

    # trim units, two longest devices in series, and the source resistors
    # that turn one unit into one step
    unit_current = long_current(table, TRIM_DEPTH * MAX_LENGTH, TRIM_DEPTH)
    for bit in range(TRIM_BITS):
        for unit in range(2 ** bit):
            for part in "AB"[:TRIM_DEPTH]:
                result[f"XU{bit}_{unit}{part}"] = (1.0, MAX_LENGTH)
        result[f"XSW{bit}"] = SWITCH
    source_resistance = TRIM_STEP / unit_current
    length = resistor_length(source_resistance, RESISTOR_WIDTH)
    result["XRA"] = (RESISTOR_WIDTH, length)
    result["XRB"] = (RESISTOR_WIDTH, length)
    result["XSA"] = SWITCH
    result["XSB"] = SWITCH

    # trim reference; the step is its voltage times the share that reaches a
    # unit times the ratio of the source resistor to the reference string
    result["XREFBIAS"] = REFERENCE_BIAS
    result["XREFLOAD"] = REFERENCE_MIRROR
    result["XREFFEED"] = REFERENCE_MIRROR
    result["XREFDIODE"] = REFERENCE_DIODE
    result["XREFLVT"] = REFERENCE_LVT
    share = UNIT_SHARE * COPY_UNITS / TOP_UNITS / SINK_STACKS
    reference = REFERENCE_VOLTAGE * share * source_resistance / TRIM_STEP
    segment = resistor_length(reference / REFERENCE_SEGMENTS, RESISTOR_WIDTH)
    for index in range(REFERENCE_SEGMENTS):
        result[f"XREFRES{index}"] = (RESISTOR_WIDTH, segment)
    for index in range(TOP_UNITS):
        result[f"XREFTOP{index}"] = REFERENCE_MIRROR
    for index in range(COPY_UNITS):
        result[f"XREFCOPY{index}"] = REFERENCE_MIRROR
    for index in range(SINK_STACKS):
        for part in "AB"[:TRIM_DEPTH]:
            result[f"XREFSINK{index}{part}"] = (1.0, MAX_LENGTH)

    # sign decoder and output inverter
    for name in ("XSGPP", "XSGPN", "XSGNP", "XSGNN", "XOUTP", "XOUTN"):
        result[name] = INVERTER
    return result


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:8s} W={width:8.3f} L={length:8.3f}")
