# ---------------------------------------------------------------------------
# detector.py  Sizes of the detector ladders and replica
# ---------------------------------------------------------------------------
from sizing import gmid
from sizing.ptat import MIN_WIDTH, mim_side, res_length

REPLICA_CURRENT = 10e-9
DEVICE_LENGTH   = 0.5
LADDER_RATIO    = 32
REPLICA_GMID    = 23.42
PUMP_CAP        = 4e-12
GATE_CAP        = 100e-15
FILTER_CAP      = 2e-12
FILTER_RES      = 100e3
BIAS_LENGTH     = 1.0

LADDER_DEVICES = ["xp_fix1", "xp_rf1", "xp_fix2", "xp_rf2",
                  "xn_rf1", "xn_fix1", "xn_rf2", "xn_fix2"]
PUMPS          = ["xpump_p1", "xpump_p2", "xpump_n1", "xpump_n2",
                  "xhold_p1", "xhold_p2", "xhold_n1", "xhold_n2"]
GATES          = ["xgate_p1", "xgate_p2", "xgate_n1", "xgate_n2"]
BIASES         = ["xbias_p1", "xbias_p2", "xbias_n1", "xbias_n2"]


def sizes(table):
    sizes = {}

    # replica unit in weak inversion, ladder devices of 32 units each
    unit = gmid.width_for(table, "nfet_01v8", DEVICE_LENGTH, REPLICA_CURRENT, REPLICA_GMID)
    sizes["xreplica"] = (unit, DEVICE_LENGTH)
    for name in LADDER_DEVICES:
        sizes[name] = (LADDER_RATIO * unit, DEVICE_LENGTH)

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

    # VG filter resistor and gate bias pfets
    sizes["xvg_r"] = (0.35, res_length(FILTER_RES))
    for name in BIASES:
        sizes[name] = (MIN_WIDTH, BIAS_LENGTH)
    return sizes


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:10s} W={width:8.3f} L={length:8.3f}")
