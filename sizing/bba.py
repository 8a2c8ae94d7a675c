# ---------------------------------------------------------------------------
# bba.py  Baseband amplifier sizes from gm/ID tables
# ---------------------------------------------------------------------------
import math

from sizing import gmid

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

UNIT_CURRENT   = 10e-9     # one VBN unit, nfet W=1 L=4
UNIT_WIDTH     = 1.0
UNIT_LENGTH    = 4.0
TAIL_CURRENT   = 60e-9
GAIN           = 20.0      # 26 dB closed loop
INPUT_CAP      = 0.5e-12   # Cin, an eighth of the ladder's pump capacitance
LOOP_GAIN      = 6.5       # 5T OTA near 190 against a feedback factor near 1/30
OVERLAP        = 0.26e-15  # gate-drain overlap, F/um
MIM_DENSITY    = 2e-15     # F/um2
MIM_GROWTH     = 0.15      # drawn to effective side, um

PAIR_LENGTH    = 4.0
PAIR_GM_ID     = 24.0
LOAD_LENGTH    = 4.0
LOAD_GM_ID     = 15.0
PSEUDO_WIDTH   = 0.42
PSEUDO_LENGTH  = 1.0


def mim_side(capacitance):
    """Drawn side of a square MIM capacitor."""
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH


def sizes(table):
    branch = TAIL_CURRENT / 2

    # tail, whole VBN units so the mirror ratio is exact
    tail_units = round(TAIL_CURRENT / UNIT_CURRENT)

    # input pair in weak inversion, for gm and a low tail node
    pair_width = gmid.width_for(table, "nfet_01v8", PAIR_LENGTH, branch, PAIR_GM_ID)

    # mirror load, moderate inversion keeps its pole far out
    load_width = gmid.width_for(table, "pfet_01v8", LOAD_LENGTH, branch, LOAD_GM_ID)

    # feedback and input capacitors, Cin / (Cf + Cgd) raised by the finite loop gain
    input_side = mim_side(INPUT_CAP)
    feedback = INPUT_CAP / (GAIN * (1 + 1 / LOOP_GAIN)) - OVERLAP * pair_width
    feedback_side = mim_side(feedback)

    result = {f"XMTAIL{index}": (UNIT_WIDTH, UNIT_LENGTH) for index in range(tail_units)}
    result.update({
        "XMINP":  (pair_width, PAIR_LENGTH),
        "XMINN":  (pair_width, PAIR_LENGTH),
        "XMLD":   (load_width, LOAD_LENGTH),
        "XMLO":   (load_width, LOAD_LENGTH),
        "XCINP":  (input_side, input_side),
        "XCINN":  (input_side, input_side),
        "XCFN":   (feedback_side, feedback_side),
        "XCFP":   (feedback_side, feedback_side),
    })
    for name in ("XPRN1", "XPRN2", "XPRP1", "XPRP2"):
        result[name] = (PSEUDO_WIDTH, PSEUDO_LENGTH)
    return result


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:8s} W={width:7.3f} L={length:6.3f}")
