# ---------------------------------------------------------------------------
# cdr.py  Gated-oscillator bias, ring and trim sizes
# ---------------------------------------------------------------------------
from ratwake.packets import CHIP_PERIOD as CHIP
from sizing import gmid

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

VDD              = 1.8
BIAS_CURRENT     = 7.5e-9     # resistor current at RATE low
DIODE_UNITS      = 7          # each ring stage mirrors one unit
TIMING_LENGTH    = 8.0
UNIT_GM_ID       = 18.0       # pfet mirror unit
STARVE_GM_ID     = 24.0       # nfet starving device

# Period of the three-stage ring as KAPPA C VDD / I, with C the inner gate
# capacitance of one stage. Fitted to the free-running ring at tt, 27 C and
# 1.8 V, at both rates, since the swing and the node's other loads are not
# in C.
COX              = 8.4e-15    # F/um2
KAPPA            = 3.03
RATE_FIT         = 0.932      # RATE high resistance against 1/8.192

TRIM_STEP        = 0.03
TRIM_BITS        = 4
DELAY_UNITS      = 6          # delay element current, in ring units
BUFFER_PULLUP    = 1.25       # clock buffer pull-up, in ring units

RESISTOR_WIDTH   = 0.35
SHEET            = 325.0      # res_high_po body, ohm/sq
HEAD             = 345.8312   # res_high_po head, ohm um

SWITCH           = (0.84, 1.0)
SCHMITT_FEEDBACK = (1.0, 0.5)
KICK_LOAD        = (1.0, 1.0)
RESET            = (0.42, 2.0)
LOGIC_N          = (0.42, 0.5)
LOGIC_P          = (0.84, 0.5)
BUFFER_INNER     = (0.42, 0.5)
SERIES_GATE      = (0.42, 0.5)


def resistor_length(resistance, width=RESISTOR_WIDTH):
    """Drawn length of a res_high_po with the kit's width and head terms."""
    body_width = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = HEAD / (body_width + 0.1558)
    return (resistance - head) * body_width / SHEET - 0.247


def trimmed_string(resistance):
    """Base and LSB segment of a string whose mid code gives the resistance."""
    steps = 2**TRIM_BITS - 1
    base = resistance * (1 - TRIM_STEP * steps / 2)
    return base, resistance * TRIM_STEP


def sizes(table):
    result = {}

    # bias diode and mirror unit
    ring_current = BIAS_CURRENT / DIODE_UNITS
    unit = gmid.width_for(table, "pfet_01v8", TIMING_LENGTH, ring_current, UNIT_GM_ID)
    starve = gmid.width_for(table, "nfet_01v8", TIMING_LENGTH, ring_current, STARVE_GM_ID)
    for index in range(1, DIODE_UNITS + 1):
        result[f"XBD{index}"] = (unit, TIMING_LENGTH)
    result["XBL"] = (unit, TIMING_LENGTH)
    result["XBN"] = (starve, TIMING_LENGTH)

    # resistor strings, RATE low alone and RATE high in parallel
    vsg = gmid.gate_voltage(table, "pfet_01v8", TIMING_LENGTH, ring_current / unit)
    slow = (VDD - vsg) / BIAS_CURRENT
    fast = slow / (CHIP[0] / CHIP[1]) * RATE_FIT
    parallel = 1 / (1 / fast - 1 / slow)
    for name, resistance in (("XRA", slow), ("XRB", parallel)):
        base, step = trimmed_string(resistance)
        result[name] = (RESISTOR_WIDTH, resistor_length(base))
        for bit in range(TRIM_BITS):
            result[f"{name}{bit}"] = (RESISTOR_WIDTH, resistor_length(step * 2**bit))
    for name in ("XSA0", "XSA1", "XSA2", "XSA3", "XSB0", "XSB1", "XSB2", "XSB3", "XRBRATE"):
        result[name] = SWITCH

    # ring stage inner devices, sized for their gate capacitance
    gate = CHIP[0] * ring_current / (KAPPA * VDD)
    inner = gate / (2 * COX * TIMING_LENGTH)
    for stage in (1, 2, 3):
        result[f"XR{stage}PS"] = (unit, TIMING_LENGTH)
        result[f"XR{stage}PI"] = (inner, TIMING_LENGTH)
        result[f"XR{stage}NI"] = (inner, TIMING_LENGTH)
        result[f"XR{stage}NG"] = SERIES_GATE
        result[f"XR{stage}NS"] = (starve, TIMING_LENGTH)
    result["XR1RST"] = result["XR2RST"] = result["XR3RST"] = RESET

    # delay element, a ring stage at six times the current with a stage as load
    for index in range(1, DELAY_UNITS + 1):
        result[f"XDPS{index}"] = (unit, TIMING_LENGTH)
        result[f"XDNS{index}"] = (starve, TIMING_LENGTH)
    result["XDPI"] = result["XDNI"] = (inner, TIMING_LENGTH)
    result["XDLN"] = result["XDLP"] = (inner, TIMING_LENGTH)

    # output buffers
    for tag in ("C", "O"):
        result[f"X{tag}PS"] = (unit * BUFFER_PULLUP, TIMING_LENGTH)
        result[f"X{tag}NS"] = (starve, TIMING_LENGTH)
        result[f"X{tag}PI"] = result[f"X{tag}NI"] = BUFFER_INNER
        result[f"X{tag}LN"] = result[f"X{tag}LP"] = KICK_LOAD
        result[f"X{tag}2PF"] = result[f"X{tag}2NF"] = SCHMITT_FEEDBACK

    # gate logic
    for name in ("XIN1N", "XIN2N", "XGN1", "XGN2", "XGN3", "XGN4", "XEN1", "XEN2", "XEIN"):
        result[name] = LOGIC_N
    for name in ("XIN1P", "XIN2P", "XGP1", "XGP2", "XGP3", "XGP4", "XEP1", "XEP2", "XEIP"):
        result[name] = LOGIC_P
    return result


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:<8} W={width:<8.4g} L={length:.6g}")
