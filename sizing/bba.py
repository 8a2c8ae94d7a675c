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

# ---------------------------------------------------------------------------
# Input DC paths
# ---------------------------------------------------------------------------

# Conductances are I/Vt of each path's twin current, and the twins are set
# by unit counts: the reference current is 1/24 of the sink current, the
# XP path takes 1/16 of the reference, and the XN path 1/26 of the XP path,
# so R Cf on XN matches R (Cin + Cf) on XP. The XN device's length was read
# from the kit's operating point, where the narrow, long device conducts
# more than its W/L predicts against the short reference units.
SINK_DEPTH      = 4          # VBN devices in series, 0.54 nA at typical
SINK_LENGTH     = 20.0
MIRROR_UNIT     = (2.0, 2.0)
MIRROR_INPUT    = 4          # units in parallel
MIRROR_OUTPUT   = 6          # units in series
REFERENCE_UNIT  = (5.375, 0.5)
REFERENCE_UNITS = 8
XP_UNITS        = 2          # reference units in series
XN_DEVICE       = (0.42, 8.0)
XN_DEPTH        = 2
FOLLOWER        = (4.0, 1.0)
DRAIN_CAP       = 0.2e-12    # loop's dominant pole
GATE_CAP        = 1e-12
START_CAP       = 0.4e-12    # about 3 ms with one mirror unit's current
START_PULL      = (0.42, 1.0)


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

    # input DC paths and their reference
    for index in range(SINK_DEPTH):
        result[f"XREFSINK{index}"] = (UNIT_WIDTH, SINK_LENGTH)
        result[f"XGATESINK{index}"] = (UNIT_WIDTH, SINK_LENGTH)
    for index in range(MIRROR_INPUT):
        result[f"XREFDIODE{index}"] = MIRROR_UNIT
    for index in range(MIRROR_OUTPUT):
        result[f"XREFCOPY{index}"] = MIRROR_UNIT
    for index in range(REFERENCE_UNITS):
        result[f"XREFUNIT{index}"] = REFERENCE_UNIT
    for index in range(XP_UNITS):
        result[f"XRESP{index}"] = REFERENCE_UNIT
    for index in range(XN_DEPTH):
        result[f"XRESN{index}"] = XN_DEVICE
    result["XREFFOLLOW"] = FOLLOWER
    drain_side = mim_side(DRAIN_CAP)
    gate_side = mim_side(GATE_CAP)
    result["XCREFDRAIN"] = (drain_side, drain_side)
    result["XCREFGATE"] = (gate_side, gate_side)

    # XN path gate, the same loop on VOAMP
    for index in range(SINK_DEPTH):
        result[f"XVOSINK{index}"] = (UNIT_WIDTH, SINK_LENGTH)
    for index in range(MIRROR_OUTPUT):
        result[f"XVOCOPY{index}"] = MIRROR_UNIT
    for index in range(REFERENCE_UNITS):
        result[f"XVOUNIT{index}"] = REFERENCE_UNIT
    result["XVOFOLLOW"] = FOLLOWER
    result["XCVODRAIN"] = (drain_side, drain_side)
    result["XCVOGATE"] = (gate_side, gate_side)

    # start-up release
    start_side = mim_side(START_CAP)
    result["XSTARTCOPY"] = MIRROR_UNIT
    result["XCSTART"] = (start_side, start_side)
    result["XSTARTPULL"] = START_PULL
    result["XSTARTVO"] = START_PULL
    return result


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:8s} W={width:7.3f} L={length:6.3f}")
