# ---------------------------------------------------------------------------
# ladder.py  Interleaved ladder and replica array, the drawn core
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS  = ROOT / "build" / "layout" / "ladder.gds"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
TEXT   = {MET1: (68, 5), MET3: (70, 5)}

# ---------------------------------------------------------------------------
# Dimensions, um
# ---------------------------------------------------------------------------

# unit device
LENGTH       = 0.50
WIDTH        = 0.42
SD           = 0.28     # contacted source or drain, licon.11 to both gates
PITCH        = LENGTH + SD

# heights in a row
TAP_Y        = (0.00, 0.41)
FIRST_TRACK  = 0.95     # first south track above the tap
TRACK_PITCH  = 0.46
TRACK_WIDTH  = 0.26
HEAD_TRACK   = 0.62     # last south track to the south gate contacts
HEAD_DIFF    = 0.28     # gate contact centre to diffusion, licon.14
HEAD_END     = 0.135    # gate contact centre to the poly's end
OVERHANG     = 0.13     # poly beyond the diffusion, poly.8

# cuts and their landings
CONTACT      = 0.17
VIA          = 0.15
VIA2_SIZE    = 0.20
LANDING      = 0.17     # met1 beyond a cut's centre, for m1.6 on a bare stack
STRAP        = 0.23     # met1 column width, m1.4 about the mcon
VIA_PAD      = 0.26     # met1 width under a via1, via.4a
TRUNK        = 0.34     # met3 trunk width
TRUNK_PITCH  = 3.00
BUNDLE_PITCH = 0.64     # RF trunks side by side, m3.2
RF_CENTRE    = -12.0    # RF and DC trunk groups from the array's centre
DC_CENTRE    = 3.0
IMPLANT      = 0.125    # nsdm and psdm beyond their diffusion
NPC_HALF     = 0.185    # poly-contact cut about a gate contact row
DUMMY_GAP    = 0.40     # diffusion break before the dummies
DUMMIES      = 2        # at each end of the widest row
RAIL         = 0.50     # met1 VSS columns at the array's sides

# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------

# Every segment runs from VCM to VCM, so segments abut on one shared
# diffusion. Each holds two fingers of each of its devices, mirrored about
# its middle. A node of None is a replica string's inner node: left bare.
P_SEGMENT = (["VG", "P_G1", "VG", "P_G2", "P_G2", "VG", "P_G1", "VG"],
             ["VCM", "P_RF1", "P_DC1", "P_RF2", "VEDP",
              "P_RF2", "P_DC1", "P_RF1", "VCM"])
N_SEGMENT = (["N_G1", "VG", "N_G2", "VG", "VG", "N_G2", "VG", "N_G1"],
             ["VCM", "N_RF1", "N_DC1", "N_RF2", "VEDN",
              "N_RF2", "N_DC1", "N_RF1", "VCM"])
R_PAIR    = (["IREP"] * 12,
             ["VCM"] + [None] * 5 + ["IREP"] + [None] * 5 + ["VCM"])

SEGMENTS = {"P": P_SEGMENT, "N": N_SEGMENT, "R": R_PAIR}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Rows P, N, replica, N, P share one centre, so each device and the replica
# see the same linear gradient.
#
# The RF nets leave a row northward and the DC nets southward. The second and
# fifth rows are mirrored, so each P row's RF tracks face an N row's across
# one track pitch with no tap between: every fF from an RF net to VSS or a DC
# net adds to the pin capacitance, while the two bundles shield each other's
# fringe. No RF track runs over the source and drain contacts, whose DC
# landings it would load.
#
# The coupled gates take the bundle's edges, where a fF costs the pin about
# two thirds of one on a pump node.

# segments, south (DC) tracks, north (RF) tracks
P_ROW = ("PPPPPPPP", ["VG", "VCM", "P_DC1", "VEDP"],
         ["P_G1", "P_RF1", "P_RF2", "P_G2"])
N_ROW = ("NNNNNNNN", ["VG", "VCM", "N_DC1", "VEDN"],
         ["N_G1", "N_RF1", "N_RF2", "N_G2"])
R_ROW = ("RRR", ["IREP", "VCM"], [])

# rows from the south, and whether each is mirrored
ROWS = [(P_ROW, False), (N_ROW, True), (R_ROW, False), (N_ROW, False),
        (P_ROW, True)]

# met3 trunks, left to right: the RF ones side by side, each shielding its
# neighbours' fringe to the substrate
RF_TRUNKS = ["N_RF1", "N_G1", "P_RF1", "P_G1", "P_RF2", "P_G2", "N_RF2",
             "N_G2"]
DC_TRUNKS = ["VG", "VCM", "IREP", "P_DC1", "VEDP", "N_DC1", "VEDN"]
NETS      = RF_TRUNKS + DC_TRUNKS

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    """licon, li and mcon stacked at one point."""
    square(cell, LICON, x, y, CONTACT)
    box(cell, LI, x - CONTACT / 2, y - CONTACT / 2 - 0.08,
        x + CONTACT / 2, y + CONTACT / 2 + 0.08)
    square(cell, MCON, x, y, CONTACT)


def strap(cell, x, y0, y1):
    low, high = sorted((y0, y1))
    box(cell, MET1, x - STRAP / 2, low - LANDING, x + STRAP / 2, high + LANDING)


def to_track(cell, x, y, track, reach):
    """A met1 column from a contact to its net's track, noted in reach."""
    strap(cell, x, y, track)
    box(cell, MET1, x - VIA_PAD / 2, track - LANDING,
        x + VIA_PAD / 2, track + LANDING)
    square(cell, VIA1, x, track, VIA)

    # Bridge to a column half a pitch away on the same track: the two via
    # pads would leave less than the m1.2 space between them.
    for other in reach[1:]:
        if abs(abs(other - x) - PITCH / 2) < 1e-6:
            box(cell, MET1, min(other, x), track - LANDING,
                max(other, x), track + LANDING)
    reach.append(x)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0],
                         texttype=TEXT[layer][1]))


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------


def sequence(segments):
    gates, nodes = [], ["VCM"]
    for name in segments:
        segment_gates, segment_nodes = SEGMENTS[name]
        gates += segment_gates
        nodes += segment_nodes[1:]
    return gates, nodes


def strip(cell, level, x0, gates, nodes, tracks):
    """One diffusion and its gates; VSS marks a dummy, tied to the tap."""
    base, south_head, diff_y, north_head, north_nets = level
    diff_mid = (diff_y[0] + diff_y[1]) / 2
    box(cell, DIFF, x0, diff_y[0], x0 + len(gates) * PITCH + SD, diff_y[1])

    for index, net in enumerate(nodes):
        x = x0 + SD / 2 + index * PITCH
        if net:
            contact(cell, x, diff_mid)
        if net == "VSS":
            strap(cell, x, diff_mid, base + 0.2)
        elif net:
            to_track(cell, x, diff_mid, *tracks[net])

    for index, net in enumerate(gates):
        x = x0 + SD + LENGTH / 2 + index * PITCH
        if net in north_nets:
            head = north_head
            box(cell, POLY, x - LENGTH / 2, diff_y[0] - OVERHANG,
                x + LENGTH / 2, head + HEAD_END)
        else:
            head = south_head
            box(cell, POLY, x - LENGTH / 2, head - HEAD_END,
                x + LENGTH / 2, diff_y[1] + OVERHANG)
        contact(cell, x, head)
        if net == "VSS":
            strap(cell, x, head, base + 0.2)
        else:
            to_track(cell, x, head, *tracks[net])


def dummies(count):
    return ["VSS"] * count, ["VSS"] * (count + 1)


def draw_tap(cell, base, left, right):
    box(cell, TAP, left, base + TAP_Y[0], right, base + TAP_Y[1])
    box(cell, PSDM, left - IMPLANT, base + TAP_Y[0] - IMPLANT,
        right + IMPLANT, base + TAP_Y[1] + IMPLANT)
    mid = base + (TAP_Y[0] + TAP_Y[1]) / 2
    box(cell, LI, left + 0.04, mid - CONTACT / 2 - 0.08,
        right - 0.04, mid + CONTACT / 2 + 0.08)
    box(cell, MET1, left - RAIL - 0.3, mid - 0.12,
        right + RAIL + 0.3, mid + 0.12)
    count = int((right - left - 0.24) / PITCH)
    start = (left + right) / 2 - (count - 1) * PITCH / 2
    for index in range(count):
        square(cell, LICON, start + index * PITCH, mid, CONTACT)
        square(cell, MCON, start + index * PITCH, mid, CONTACT)


def draw_row(cell, base, row, left, right, flip, tap):
    """Tap, south tracks, devices and north tracks, upside down if flip;
    returns the tracks and the row's height."""
    segments, south, north = row
    scratch = gdstk.Cell("row")
    if tap:
        draw_tap(scratch, 0.0, left, right)

    # levels
    south_y = [FIRST_TRACK + i * TRACK_PITCH for i in range(len(south))]
    south_head = south_y[-1] + HEAD_TRACK
    diff_y = (south_head + HEAD_DIFF, south_head + HEAD_DIFF + WIDTH)
    north_head = diff_y[1] + HEAD_DIFF
    north_y = [north_head + i * TRACK_PITCH for i in range(len(north))]
    level = (0.0, south_head, diff_y, north_head, north)
    tracks = {net: (y, [trunk_x(net)])
              for net, y in zip(south + north, south_y + north_y)}

    # devices, with dummies out to the widest row
    gates, nodes = sequence(segments)
    width = len(gates) * PITCH + SD
    x0 = (left + right - width) / 2
    count = round((x0 - DUMMY_GAP - left - SD) / PITCH)
    strip(scratch, level, x0, gates, nodes, tracks)
    strip(scratch, level, left, *dummies(count), tracks)
    strip(scratch, level, x0 + width + DUMMY_GAP, *dummies(count), tracks)

    # implant and poly-contact cuts
    box(scratch, NSDM, left - IMPLANT, diff_y[0] - IMPLANT,
        right + IMPLANT, diff_y[1] + IMPLANT)
    for head in (south_head, north_head) if north else (south_head,):
        box(scratch, NPC, left, head - NPC_HALF, right, head + NPC_HALF)

    # tracks, each as long as its columns and trunk need
    for y, reach in tracks.values():
        box(scratch, MET2, min(reach) - 0.2, y - TRACK_WIDTH / 2,
            max(reach) + 0.2, y + TRACK_WIDTH / 2)

    # Give a row without RF tracks as much room above its diffusion as below
    # it, which keeps the replica on the ladders' common centre.
    if north:
        height = north_y[-1] + TRACK_PITCH / 2
    else:
        height = diff_y[1] + diff_y[0] - TAP_Y[1]

    # placement
    for polygon in scratch.polygons:
        if flip:
            polygon.mirror((0, height / 2), (1, height / 2))
        polygon.translate(0, base)
        cell.add(polygon)
    place = (lambda y: base + height - y) if flip else (lambda y: base + y)
    placed = {net: (place(y), reach) for net, (y, reach) in tracks.items()}
    return placed, height


# ---------------------------------------------------------------------------
# Trunks and ports
# ---------------------------------------------------------------------------


def trunk_x(net):
    if net in RF_TRUNKS:
        group, pitch, centre = RF_TRUNKS, BUNDLE_PITCH, RF_CENTRE
    else:
        group, pitch, centre = DC_TRUNKS, TRUNK_PITCH, DC_CENTRE
    return CENTRE + centre + (group.index(net) - (len(group) - 1) / 2) * pitch


def draw_trunks(cell, rows):
    """met3 trunks join each net's tracks over the rows; ports sit on them."""
    for net in NETS:
        x = trunk_x(net)
        ys = [tracks[net][0] for tracks in rows if net in tracks]
        bottom, top = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.8)
        box(cell, MET3, x - TRUNK / 2, bottom, x + TRUNK / 2, top)
        for y in ys:
            box(cell, MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
            square(cell, VIA2, x, y, VIA2_SIZE)
        label(cell, MET3, net, x, (bottom + top) / 2)


def draw_rails(cell, left, right, top):
    """VSS columns at both sides join the tap rows."""
    for x in (left - 0.3 - RAIL, right + 0.3):
        box(cell, MET1, x, TAP_Y[0], x + RAIL, top)
    label(cell, MET1, "VSS", left - 0.3 - RAIL / 2, top / 2)


# ---------------------------------------------------------------------------
# Top
# ---------------------------------------------------------------------------

WIDEST = max(len(sequence(row[0])[0]) for row, _ in ROWS)
RIGHT  = WIDEST * PITCH + SD + 2 * (DUMMY_GAP + DUMMIES * PITCH + SD)
CENTRE = RIGHT / 2


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ladder")

    # A mirrored row ends on its tap, which the next row shares.
    base, rows, shared = 0.0, [], False
    for row, flip in ROWS:
        tracks, height = draw_row(cell, base, row, 0.0, RIGHT, flip,
                                  not shared)
        rows.append(tracks)
        base += height - (TAP_Y[1] if flip else 0.0)
        shared = flip
    draw_trunks(cell, rows)
    draw_rails(cell, 0.0, RIGHT, base + TAP_Y[1])
    return library


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
