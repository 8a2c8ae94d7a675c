# ---------------------------------------------------------------------------
# detector.py  Sizes of the detector's capacitors and gate bias
# ---------------------------------------------------------------------------
from sizing import gmid
from sizing.ptat import MIN_WIDTH, NFET_UNIT_GMID, UNIT_CURRENT, UNIT_LENGTH, mim_side, res_length

PUMP_CAP        = 4e-12
GATE_CAP        = 100e-15
FILTER_CAP      = 2e-12
FILTER_RES      = 100e3

# Coupled-gate bias: the pseudo-resistor devices are the reference diode's
# twins, so each carries the reference current's conductance. The sink is
# two VBN devices of four units' length in series.
BIAS_WIDTH      = 2 * MIN_WIDTH
BIAS_LENGTH     = 1.0
SINK_LENGTH     = 4 * UNIT_LENGTH

PUMPS   = ["xpump_p1", "xpump_p2", "xpump_n1", "xpump_n2",
           "xhold_p1", "xhold_p2", "xhold_n1", "xhold_n2"]
GATES   = ["xgate_p1", "xgate_p2", "xgate_n1", "xgate_n2"]
PSEUDOS = [f"xbias_{gate}{half}" for gate in ("p1", "p2", "n1", "n2") for half in "ab"]


def sizes(table):
    sizes = {}

    # capacitors
    pump = mim_side(PUMP_CAP)
    for name in PUMPS:
        sizes[name] = (pump, pump)
    gate = mim_side(GATE_CAP)
    for name in GATES:
        sizes[name] = (gate, gate)
    filter_side = mim_side(FILTER_CAP)
    sizes["xvg_c"] = (filter_side, filter_side)
    sizes["xvcm_c"] = (filter_side, filter_side)

    # VG filter resistor
    sizes["xvg_r"] = (0.35, res_length(FILTER_RES))

    # coupled-gate bias
    nfet_unit = gmid.width_for(table, "nfet_01v8", UNIT_LENGTH, UNIT_CURRENT, NFET_UNIT_GMID)
    sizes["xgb_d"] = (BIAS_WIDTH, BIAS_LENGTH)
    sizes["xgb_s1"] = (nfet_unit, SINK_LENGTH)
    sizes["xgb_s2"] = (nfet_unit, SINK_LENGTH)
    for name in PSEUDOS:
        sizes[name] = (BIAS_WIDTH, BIAS_LENGTH)
    return sizes


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:10s} W={width:8.3f} L={length:8.3f}")
