# ---------------------------------------------------------------------------
# ptat.py  Sizes of the PTAT reference from gm/ID tables
# ---------------------------------------------------------------------------
from sizing import gmid

UNIT_CURRENT  = 10e-9
UNIT_LENGTH   = 4.0
K_RATIO       = 8
RES_SEGMENTS  = 10
RES_WIDTH     = 0.35
VCM_LENGTH    = 8.0
MIN_WIDTH     = 0.42

# The pfet mirror is W and L four times a unit's, so its threshold spread is
# a quarter of a unit's. IREP also feeds the detector's gate-bias sink, which
# draws 1.84 nA at typical (read from the operating point), so it is wider.
MIRROR_AREA      = 4
IREP_WIDTH_RATIO = 1.275

# weak inversion at one unit of current
NFET_UNIT_GMID = 23.34
PFET_UNIT_GMID = 16.87
VCM_GMID       = 19.78

# The K device's threshold rises with its source by this slope, so I R is
# only the gate-voltage difference over (1 + slope). Read from the core's
# operating point in the kit, where I R is 70.6 mV against 86.5 mV.
BODY_SLOPE = 0.225

# res_high_po model terms (sheet, head, width loss)
POLY_SHEET  = 325.0
POLY_HEAD   = 345.8312
POLY_HEAD_W = 0.1558
POLY_END_L  = 0.247
MIM_DENSITY = 2e-15
MIM_GROWTH  = 0.15


def poly_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def res_length(resistance, width=RES_WIDTH):
    """Drawn length of one res_high_po for a resistance, head included."""
    effective = poly_width(width)
    body = resistance - POLY_HEAD / (effective + POLY_HEAD_W)
    return body * effective / POLY_SHEET - POLY_END_L


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1."""
    return (capacitance / MIM_DENSITY) ** 0.5 - MIM_GROWTH


def core_resistance(table):
    density = UNIT_CURRENT / gmid.width_for(table, "nfet_01v8", UNIT_LENGTH,
                                            UNIT_CURRENT, NFET_UNIT_GMID)
    unit_gate = gmid.gate_voltage(table, "nfet_01v8", UNIT_LENGTH, density)
    k_gate = gmid.gate_voltage(table, "nfet_01v8", UNIT_LENGTH, density / K_RATIO)
    return (unit_gate - k_gate) / (1 + BODY_SLOPE) / UNIT_CURRENT


def sizes(table):
    sizes = {}

    # unit devices
    nfet_unit = gmid.width_for(table, "nfet_01v8", UNIT_LENGTH, UNIT_CURRENT, NFET_UNIT_GMID)
    pfet_unit = gmid.width_for(table, "pfet_01v8", UNIT_LENGTH, UNIT_CURRENT, PFET_UNIT_GMID)
    sizes["xcore_n1"] = (nfet_unit, UNIT_LENGTH)
    for k in range(1, K_RATIO + 1):
        sizes[f"xcore_k{k}"] = (nfet_unit, UNIT_LENGTH)
    # pfet mirror and its copies at sixteen units' area, for matching
    mirror = (MIRROR_AREA * pfet_unit, MIRROR_AREA * UNIT_LENGTH)
    for name in ("xcore_p1", "xcore_p2", "xvcm_p"):
        sizes[name] = mirror
    sizes["xirep"] = (mirror[0] * IREP_WIDTH_RATIO, mirror[1])

    # degeneration
    segment = core_resistance(table) / RES_SEGMENTS
    for k in range(1, RES_SEGMENTS + 1):
        sizes[f"xres{k}"] = (RES_WIDTH, res_length(segment))

    # VCM diode carries its own unit and the replica's
    vcm_width = gmid.width_for(table, "nfet_01v8", VCM_LENGTH, 2 * UNIT_CURRENT, VCM_GMID)
    sizes["xvcm_n"] = (vcm_width, VCM_LENGTH)

    # start-up, minimum width, off when running
    sizes["xstart_up"] = (MIN_WIDTH, 1.0)
    sizes["xstart_sn"] = (MIN_WIDTH, UNIT_LENGTH)
    sizes["xstart_k"] = (MIN_WIDTH, 1.0)
    side = mim_side(50e-15)
    sizes["xstart_c"] = (side, side)
    return sizes


if __name__ == "__main__":
    table = gmid.load()
    print(f"R = {core_resistance(table) / 1e6:.3f} MOhm")
    for name, (width, length) in sizes(table).items():
        print(f"{name:10s} W={width:8.3f} L={length:8.3f}")
