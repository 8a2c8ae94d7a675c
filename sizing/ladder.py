# ---------------------------------------------------------------------------
# ladder.py  Sizes of the drawn ladder core and replica
# ---------------------------------------------------------------------------
from sizing import gmid

REPLICA_CURRENT = 10e-9
DEVICE_LENGTH   = 0.5
LADDER_RATIO    = 32
REPLICA_GMID    = 23.42

# Strings of units in series, as many strings in parallel: W/L of one unit.
REPLICA_DEPTH   = 6

LADDER_DEVICES = ["xp_fix1", "xp_rf1", "xp_fix2", "xp_rf2",
                  "xn_rf1", "xn_fix1", "xn_rf2", "xn_fix2"]


def replica_units():
    return [f"xrep_{string}{unit}" for string in range(REPLICA_DEPTH)
            for unit in range(REPLICA_DEPTH)]


def fingers(device):
    return [f"{device}_{finger}" for finger in range(LADDER_RATIO)]


def unit_width(table):
    """Replica unit in weak inversion at the replica current."""
    return gmid.width_for(table, "nfet_01v8", DEVICE_LENGTH, REPLICA_CURRENT, REPLICA_GMID)


def sizes(table):
    unit = unit_width(table)
    sizes = {name: (unit, DEVICE_LENGTH) for name in replica_units()}
    for device in LADDER_DEVICES:
        for name in fingers(device):
            sizes[name] = (unit, DEVICE_LENGTH)
    return sizes


if __name__ == "__main__":
    for name, (width, length) in sizes(gmid.load()).items():
        print(f"{name:10s} W={width:8.3f} L={length:8.3f}")
