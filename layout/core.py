"""Drawn core of ascwakedriver"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(ROOT), KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

from ascwd import layoutrules  # noqa: E402

OUTPUT = ROOT / "build" / "layout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

WIRE = 0.3
VIA = 0.19
TOP_VIA = 0.42
CONTACT = 0.16
POLY_ENCLOSURE = 0.07
M1_PAD = 0.29

# Pads between two cuts are widened to the minimum Metal2 to Metal5 area. TopMetal1 is drawn no
# narrower than its minimum width of 1.64 um (TM1.a), although TopVia1 and its enclosure need less.
STACK_PAD = 0.39
TOP_VIA_PAD = 0.62
TOP_METAL_PAD = 1.64


def grid(value):
    """A length in um as database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


def rectangle(cell, name, x1, y1, x2, y2):
    shape = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(shape)


def square(cell, name, x, y, size):
    rectangle(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, pcell_name, params, x, y, rotation=0, mirror=False):
    """Place one SG13_dev PCell with its origin at (x, y) and return the instance's bounding box in um."""
    variant = cell.layout().create_cell(pcell_name, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell_name}")
    instance = cell.insert(db.DCellInstArray(variant.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))
    return instance.dbbox()


def gate_contact(cell, gate, x, y):
    """Contact the gate poly `gate` (a DBox) through a poly head centred on (x, y) and return the Metal1 pad."""
    head = db.DBox(x, y, x, y).enlarged(CONTACT / 2 + POLY_ENCLOSURE)
    if head.bottom < gate.top and head.top > gate.bottom:
        neck = db.DBox(min(head.left, gate.left), head.bottom, max(head.right, gate.right), head.top)
    else:
        neck = db.DBox(head.left, min(head.bottom, gate.bottom), head.right, max(head.top, gate.top))
    for shape in (head, neck):
        rectangle(cell, "GatPoly", shape.left, shape.bottom, shape.right, shape.top)
    square(cell, "Cont", x, y, CONTACT)
    square(cell, "Metal1", x, y, M1_PAD)
    return db.DBox(x, y, x, y).enlarged(M1_PAD / 2)


def pad_size(metal, below, above):
    """The side of the square pad on metal between the cut below and the cut above (either may be None).

    A pad that ends a stack is as wide as a wire, so that the wire leaves no notch beside it."""
    if metal == "TopMetal1":
        return TOP_METAL_PAD
    if above == "TopVia1":
        return TOP_VIA_PAD
    return STACK_PAD if below and above else WIRE


def via_stack(cell, x, y, bottom, top):
    """Stack cuts from metal `bottom` up to metal `top` at (x, y), with a pad on every metal it touches."""
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"no via stack from {bottom} up to {top}")
    levels = METALS[first:last + 1]
    for index, metal in enumerate(levels):
        below = CUTS[levels[index - 1]] if index else None
        above = CUTS[metal] if metal != top else None
        square(cell, metal, x, y, pad_size(metal, below, above))
        if above:
            square(cell, above, x, y, TOP_VIA if above == "TopVia1" else VIA)


def wire(cell, name, points, width=WIRE):
    """Draw a Manhattan wire through points (x, y), its ends carried half a width past the end points."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell, name)).insert(path.polygon().to_itype(cell.layout().dbu))


def label(cell, name, text, x, y):
    """Label a port with text on the metal's text datatype over a small shape on its pin datatype."""
    cell.shapes(layer(cell, name, 25)).insert(db.Text(text, db.Trans(db.Vector(grid(x), grid(y)))))
    cell.shapes(layer(cell, name, 2)).insert(db.Box(grid(x - 0.1), grid(y - 0.1), grid(x + 0.1), grid(y + 0.1)))


def substrate_tie(cell, x, y, w, h):
    return place(cell, "ptap1", {"w": f"{w:g}u", "l": f"{h:g}u"}, x, y)


def well_tie(cell, x, y, w, h):
    return place(cell, "ntap1", {"w": f"{w:g}u", "l": f"{h:g}u"}, x, y)


# ascwd_dac
#
# Every unit is one column with its source at the bottom on vdd and its switch drain at the top on vbq.
# The mirror and the cascode share one Activ, and the narrower switch sits on its own Activ above them,
# joined on Metal1. The array holds 3 x 9 slots inside a ring of dummy units:
#
#     top      - 3 B 2 B 3 1 B 3
#     middle   - B 3 2 0 2 3 B -
#     bottom   3 B 1 3 B 2 B 3 -
#
# B is a base unit on en_n, a digit K is a unit of bit K on bit_nK and - is a spare slot drawn as a
# dummy. The map is point-symmetric about the bit 0 unit at its centre, so the centroid of the base's 8
# units and of each bit's 1, 2, 4 and 8 units lies on the array centre, with an offset of 0 um in x and
# in y for every group. The script recomputes and prints these offsets.
DAC_MAP = (
    "-3B2B31B3",
    "-B32023B-",
    "3B13B2B3-",
)
DAC_GATES = {"B": "en_n", "0": "bit_n0", "1": "bit_n1", "2": "bit_n2", "3": "bit_n3"}
DAC_COUNTS = {"en_n": 8, "bit_n0": 1, "bit_n1": 2, "bit_n2": 4, "bit_n3": 8}

# role, width, length and the Activ gap below it in um, None where it shares the drain of the device below
PMOS_STACK = (("mirror", 1.0, 4.0, None), ("cascode", 1.0, 1.0, None), ("switch", 0.5, 0.45, 0.3))
DIFFUSION = 0.3
GATE_GAP = 0.04
ENDCAP = 0.18
COLUMN_PITCH = 2.2
ROW_PITCH = 7.9


def stack_height():
    height = 0.0
    for _, _, length, gap in PMOS_STACK:
        height += length + 2 * GATE_GAP + DIFFUSION + (gap + DIFFUSION if gap is not None else 0.0)
    return height + DIFFUSION


UNIT_HEIGHT = stack_height()

# Metal2 tracks across every array row, by centre height above the unit's source. pbias and the switch
# gate lines lie over the mirror, pcas over the cascode and vbq on the switch drain.
TRACKS = {
    "pbias": 0.95, "en_n": 1.46, "bit_n0": 1.97, "bit_n1": 2.48, "bit_n2": 2.99, "bit_n3": 3.50,
    "pcas": 5.40, "vbq": UNIT_HEIGHT - DIFFUSION / 2,
}
TRACK_WIDTH = 0.3
TRUNK_WIDTH = 0.3
TRUNK_PITCH = 0.6
TRUNK_ORDER = ("en_n", "bit_n0", "bit_n1", "bit_n2", "bit_n3", "pbias", "pcas", "vbq")

# gate heads, left of the column for the bias gates and right of it for the switch
LEFT_HEAD = -0.325
RIGHT_HEAD = 1.325
BIAS_HEADS = {"mirror": 1.30, "cascode": 4.95}


def unit_stack(cell, x, y):
    """Draw the three pmosHV of one unit upwards from (x, y).

    Return the gate bars, the Metal1 strips of the two inner nets and the top of the switch drain."""
    gates, inner, shared = {}, [], 0.0
    for role, width, length, gap in PMOS_STACK:
        start = shared if gap is None else shared + DIFFUSION + gap
        left = x + (1.0 - width) / 2
        place(cell, "pmosHV", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}, left + width, y + start, rotation=90)
        gate_bottom = y + start + DIFFUSION + GATE_GAP
        gates[role] = db.DBox(left - ENDCAP, gate_bottom, left + width + ENDCAP, gate_bottom + length)

        # join a separate source to the drain below
        if gap is not None:
            middle = left + width / 2
            rectangle(cell, "Metal1", middle - 0.15, inner[-1].bottom, middle + 0.15, y + start + 0.23)

        shared = start + length + 2 * GATE_GAP + DIFFUSION
        inner.append(db.DBox(left, y + shared + 0.07, left + width, y + shared + 0.23))
    return gates, inner[:-1], y + shared + DIFFUSION


def dac_unit(cell, x, y, gate_net):
    """Draw one 0.5 uA unit at (x, y), or a dummy tied wholly to vdd when gate_net is None."""
    gates, inner, top = unit_stack(cell, x, y)

    # contact the gates
    for role, height in BIAS_HEADS.items():
        gate_contact(cell, gates[role], x + LEFT_HEAD, y + height)
    switch_head = gates["switch"].center().y
    gate_contact(cell, gates["switch"], x + RIGHT_HEAD, switch_head)

    # land the switch drain
    rectangle(cell, "Metal1", x, top - DIFFUSION, x + 1.0, top)

    if gate_net is None:
        # short every terminal to vdd
        wire(cell, "Metal1", [(x + LEFT_HEAD, y + 0.15), (x + LEFT_HEAD, y + BIAS_HEADS["cascode"])], M1_PAD)
        wire(cell, "Metal1", [(x + RIGHT_HEAD, y + 0.15), (x + RIGHT_HEAD, top - 0.15)], M1_PAD)
        for strip in inner:
            rectangle(cell, "Metal1", strip.right, strip.bottom, x + RIGHT_HEAD, strip.top)
        rectangle(cell, "Metal1", x + 1.0, top - DIFFUSION, x + RIGHT_HEAD, top)
        return

    # reach the row tracks
    for net, role in (("pbias", "mirror"), ("pcas", "cascode")):
        wire(cell, "Metal1", [(x + LEFT_HEAD, y + BIAS_HEADS[role]), (x + LEFT_HEAD, y + TRACKS[net])], M1_PAD)
        via_stack(cell, x + LEFT_HEAD, y + TRACKS[net], "Metal1", "Metal2")
    wire(cell, "Metal1", [(x + RIGHT_HEAD, switch_head), (x + RIGHT_HEAD, y + TRACKS[gate_net])], M1_PAD)
    via_stack(cell, x + RIGHT_HEAD, y + TRACKS[gate_net], "Metal1", "Metal2")
    for offset in (0.25, 0.75):
        via_stack(cell, x + offset, y + TRACKS["vbq"], "Metal1", "Metal2")


def centroid_offsets():
    """The distance in um from the array centre to the centroid of each gate net's units, in x and y."""
    rows, columns = len(DAC_MAP), len(DAC_MAP[0])
    sums = {net: [0.0, 0.0, 0] for net in DAC_COUNTS}
    for row, line in enumerate(DAC_MAP):
        for column, key in enumerate(line):
            if key in DAC_GATES:
                entry = sums[DAC_GATES[key]]
                entry[0] += (column - (columns - 1) / 2) * COLUMN_PITCH
                entry[1] += ((rows - 1) / 2 - row) * ROW_PITCH
                entry[2] += 1
    for net, (x, y, count) in sums.items():
        if count != DAC_COUNTS[net]:
            raise RuntimeError(f"ascwd_dac map holds {count} units on {net}, the schematic {DAC_COUNTS[net]}")
    return {net: (x / count, y / count) for net, (x, y, count) in sums.items()}


def draw_dac(cell):
    for net, (x, y) in centroid_offsets().items():
        print(f"ascwd_dac: {net} centroid offset ({x + 0.0:+.3f}, {y + 0.0:+.3f}) um")

    # ring the map with dummies
    inner = [f"-{line}-" for line in reversed(DAC_MAP)]
    rows = ["-" * len(inner[0])] + inner + ["-" * len(inner[0])]
    columns = len(rows[0])
    right = (columns - 1) * COLUMN_PITCH + 1.0
    top = (len(rows) - 1) * ROW_PITCH + UNIT_HEIGHT

    # draw the units
    for row, line in enumerate(rows):
        for column, key in enumerate(line):
            dac_unit(cell, column * COLUMN_PITCH, row * ROW_PITCH, DAC_GATES.get(key))

    # Cover the array with one pSD and one thick-oxide box. The rows sit closer than the spacing of
    # the PCells' own boxes, so the gaps between them must be filled.
    rectangle(cell, "pSD", -0.6, -0.3, right + 0.6, top + 0.3)
    rectangle(cell, "ThickGateOx", -0.8, -0.8, right + 0.8, top + 0.8)

    # tie the well at both sides
    tie_bottom, tie_top = -0.6, top + 0.6
    left_tie = well_tie(cell, -2.4, tie_bottom, 1.0, tie_top - tie_bottom)
    right_tie = well_tie(cell, right + 1.4, tie_bottom, 1.0, tie_top - tie_bottom)
    rectangle(cell, "NWell", left_tie.left, left_tie.bottom, right_tie.right, right_tie.top)

    # run vdd under every row
    for row in range(len(rows)):
        rectangle(cell, "Metal1", left_tie.center().x, row * ROW_PITCH, right_tie.center().x, row * ROW_PITCH + 0.3)

    # run the Metal2 tracks into the Metal3 trunks
    trunks = {net: right - 1.0 + TRUNK_WIDTH / 2 + index * TRUNK_PITCH for index, net in enumerate(TRUNK_ORDER)}
    for row in range(1, len(rows) - 1):
        for net, height in TRACKS.items():
            y = row * ROW_PITCH + height
            rectangle(cell, "Metal2", -0.6, y - TRACK_WIDTH / 2, trunks[net] + TRUNK_WIDTH / 2, y + TRACK_WIDTH / 2)
            via_stack(cell, trunks[net], y, "Metal2", "Metal3")

    # pull vbq down with en_n
    pull_x, pull_y = right, -3.5
    place(cell, "nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, pull_x, pull_y)
    gate = db.DBox(pull_x + 0.34, pull_y - 0.18, pull_x + 0.79, pull_y + 1.18)
    gate_contact(cell, gate, pull_x + 0.565, pull_y - 0.35)
    wire(cell, "Metal1", [(pull_x + 0.565, pull_y - 0.35), (pull_x + 0.215, pull_y - 0.35)], M1_PAD)
    via_stack(cell, pull_x + 0.215, pull_y - 0.35, "Metal1", "Metal2")
    rectangle(cell, "Metal2", trunks["en_n"] - TRUNK_WIDTH / 2, pull_y - 0.5, pull_x + 0.365, pull_y - 0.2)
    via_stack(cell, trunks["en_n"], pull_y - 0.35, "Metal2", "Metal3")
    rectangle(cell, "Metal1", pull_x + 0.9, pull_y + 0.2, pull_x + 1.2, pull_y + 0.8)
    via_stack(cell, pull_x + 1.05, pull_y + 0.5, "Metal1", "Metal2")
    rectangle(cell, "Metal2", pull_x + 0.9, pull_y + 0.35, trunks["vbq"] + TRUNK_WIDTH / 2, pull_y + 0.65)
    via_stack(cell, trunks["vbq"], pull_y + 0.5, "Metal2", "Metal3")

    # tie the substrate beside the pull-down
    tie = substrate_tie(cell, pull_x - 1.8, pull_y, 1.0, 1.0)
    wire(cell, "Metal1", [(tie.center().x, pull_y + 0.5), (pull_x + 0.15, pull_y + 0.5)])

    # draw the trunks
    trunk_bottom = pull_y - 0.8
    trunk_top = (len(rows) - 2) * ROW_PITCH + TRACKS["vbq"] + TRACK_WIDTH / 2
    for net, x in trunks.items():
        rectangle(cell, "Metal3", x - TRUNK_WIDTH / 2, trunk_bottom, x + TRUNK_WIDTH / 2, trunk_top)
        label(cell, "Metal3", net, x, trunk_bottom + 0.3)

    # label the supplies
    label(cell, "Metal1", "vdd", right_tie.center().x, tie_bottom + 0.5)
    label(cell, "Metal1", "vss", tie.center().x, tie.center().y)


# ascwd_out
#
# Cc lies at the bottom left and Cm to its right. Above Cc run a band with MPRa, MPRb and MSW, the
# NMOS row of M7 with MB and MBm at its centre, and the PMOS row of M6 with MPB at its centre, each
# row with a shorted dummy finger at both ends. The wake switches and the clamps sit at the right
# end of the rows, Rz lies above Cm and Rcvc runs across the top.

# PCell finger geometry
PITCH_LONG = 1.38
PITCH_SHORT = 0.83
STRIP = 0.15
GATE = 0.34
HEAD_OFFSET = 0.36

# device origins
BAND_Y = 22.9
MPRA_X, MPRB_X, MSW_X = 2.3, 8.02, 13.6
NMOS_X, NMOS_Y = 1.5, 25.2
PMOS_X, PMOS_Y = 2.19, 34.7
SWITCH_X, SWITCH_Y = 18.51, 41.0
CLAMP_X, CLAMP_Y = 21.83, 29.0

# vertical tracks
QFG_X = 6.5
VOUT_X = 18.0
RST_X = 20.735
EN_N_X = 22.395
VBQ_X = 9.5
VC_CLAMP_X = 23.0
VC_X = 23.6


def strips(x, count, pitch):
    return [x + STRIP + pitch * index for index in range(count + 1)]


def gates(x, count, pitch, length):
    return [(x + GATE + pitch * index, x + GATE + pitch * index + length) for index in range(count)]


def strip_extension(cell, x, y1, y2):
    rectangle(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def gate_heads(cell, fingers, edge, up=True):
    """Contact each finger (left, right) beyond the active edge at edge, join the pads on Metal1 and return their centres."""
    sign = 1 if up else -1
    y = edge + sign * HEAD_OFFSET
    centres = [(left + right) / 2 for left, right in fingers]
    for (left, right), x in zip(fingers, centres):
        gate_contact(cell, db.DBox(left, edge, right, edge + sign * 0.18), x, y)
    rectangle(cell, "Metal1", centres[0] - M1_PAD / 2, y - M1_PAD / 2, centres[-1] + M1_PAD / 2, y + M1_PAD / 2)
    return centres


def draw_capacitors(cell):
    # place Cc with qfg on the TopMetal1 plate, which LVS takes as the first terminal
    place(cell, "cmim", {"w": "20u", "l": "20u"}, 0.6, 0.6)

    # Drop qfg from the top plate straight onto the qfg bar of the NMOS row. The Metal5 plate on vc
    # screens the top plate from the substrate, so qfg carries little more than the M7 gates.
    rectangle(cell, "TopMetal1", QFG_X - TOP_METAL_PAD / 2, 19.0, QFG_X + TOP_METAL_PAD / 2, NMOS_Y - 0.89)
    via_stack(cell, QFG_X, NMOS_Y - 0.89, "Metal1", "TopMetal1")

    # bring the bottom plate out to the vc track
    rectangle(cell, "Metal5", 21.0, 17.6, 22.81, 18.2)
    via_stack(cell, 22.5, 17.9, "Metal3", "Metal5")

    # place Cm with vout on the bottom plate and vz on the top plate
    place(cell, "cmim", {"w": "39u", "l": "39u"}, 25.6, 0.6)
    rectangle(cell, "Metal5", 24.3, 35.69, 25.1, 36.31)
    via_stack(cell, 24.65, 36.0, "Metal4", "Metal5")
    rectangle(cell, "TopMetal1", 59.98, 38.5, 61.62, 41.93)
    rectangle(cell, "Metal5", 60.49, 40.8, 61.11, 43.31)
    via_stack(cell, 60.8, 41.11, "Metal5", "TopMetal1")
    via_stack(cell, 60.8, 43.0, "Metal1", "Metal5")


def draw_resistors(cell):
    # lay Rz above Cm, v1 at its left end and vz at its right end
    place(cell, "rppd", {"w": "1u", "l": "30u", "b": "0"}, 60.52, 42.5, rotation=90)
    via_stack(cell, 30.24, 43.0, "Metal1", "Metal4")

    # lay Rcvc across the top of the cell with both ends on the left, vc above vc_clamp
    place(cell, "rppd", {"w": "0.5u", "l": "50u", "b": "5"}, 13.9, 52.0, rotation=270)
    via_stack(cell, 13.62, 51.75, "Metal1", "Metal3")
    via_stack(cell, 13.61, 48.35, "Metal1", "Metal3")


def draw_band(cell):
    top = BAND_Y + 0.3
    head_y = top + HEAD_OFFSET

    # place MPRa in its own n-well, tied with its gate and source to qfg
    well_tie(cell, 0.8, 22.55, 1, 1)
    place(cell, "pmosHV", {"w": "0.3u", "l": "2u", "ng": "1"}, MPRA_X, BAND_Y)
    rectangle(cell, "NWell", 0.18, 21.93, 5.6, 24.17)
    source, drain = strips(MPRA_X, 1, 2.38)
    (gate_x,) = gate_heads(cell, gates(MPRA_X, 1, 0, 2.0), top, up=True)
    rectangle(cell, "Metal1", 1.5, BAND_Y, source + 0.08, top)
    strip_extension(cell, source, top, head_y)
    rectangle(cell, "Metal1", source - 0.08, head_y - M1_PAD / 2, gate_x, head_y + M1_PAD / 2)
    rectangle(cell, "Metal1", gate_x - M1_PAD / 2, head_y, gate_x + M1_PAD / 2, NMOS_Y - 0.95)
    prmid = drain

    # place MPRb in its own n-well, tied with its gate and source to vbq
    place(cell, "pmosHV", {"w": "0.3u", "l": "2u", "ng": "1"}, MPRB_X, BAND_Y)
    well_tie(cell, 11.2, 22.55, 1, 1)
    rectangle(cell, "NWell", 7.4, 21.93, 12.82, 24.17)
    drain, source = strips(MPRB_X, 1, 2.38)
    (gate_x,) = gate_heads(cell, gates(MPRB_X, 1, 0, 2.0), top, up=True)
    rectangle(cell, "Metal1", gate_x, head_y - M1_PAD / 2, source + 0.08, head_y + M1_PAD / 2)
    rectangle(cell, "Metal1", source - 0.08, BAND_Y, 11.5, head_y)
    via_stack(cell, VBQ_X, head_y, "Metal1", "Metal2")

    # join the two drains on prmid
    rectangle(cell, "Metal1", prmid - 0.08, BAND_Y, drain + 0.08, top)

    # place MSW between qfg and vbq
    place(cell, "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, MSW_X, BAND_Y)
    drain, source = strips(MSW_X, 1, PITCH_SHORT)
    (gate_x,) = gate_heads(cell, gates(MSW_X, 1, 0, 0.45), BAND_Y, up=False)
    strip_extension(cell, drain, BAND_Y + 0.5, NMOS_Y - 0.95)
    via_stack(cell, source, BAND_Y + 0.25, "Metal1", "Metal2")
    return gate_x, source


def draw_nmos_row(cell):
    left, centre, right = NMOS_X, NMOS_X + 6.82, NMOS_X + 10.88
    top = NMOS_Y + 6.0

    # place the dummy and M7 fingers, MB and MBm in the centre, M7 fingers and the dummy
    place(cell, "nmosHV", {"w": "24u", "l": "1u", "ng": "4"}, left, NMOS_Y)
    place(cell, "nmosHV", {"w": "12u", "l": "1u", "ng": "2"}, centre, NMOS_Y)
    place(cell, "nmosHV", {"w": "24u", "l": "1u", "ng": "4"}, right, NMOS_Y)
    left_strips, centre_strips, right_strips = (strips(x, n, PITCH_LONG) for x, n in ((left, 4), (centre, 2), (right, 4)))
    left_gates, centre_gates, right_gates = (gates(x, n, PITCH_LONG, 1.0) for x, n in ((left, 4), (centre, 2), (right, 4)))

    # tie the sources and the dummy gates to the vss rail
    rectangle(cell, "Metal1", NMOS_X - 0.2, top + 0.215, 23.2, top + 1.8)
    substrate_tie(cell, NMOS_X, top + 0.9, 16.7, 0.8)
    for x in (left_strips[0], left_strips[1], left_strips[3], centre_strips[1], right_strips[1], right_strips[3], right_strips[4]):
        strip_extension(cell, x, top, top + 0.3)
    gate_heads(cell, left_gates[:1], top, up=True)
    gate_heads(cell, right_gates[3:], top, up=True)

    # contact the M7 gates and the replica gates below the row
    left_heads = gate_heads(cell, left_gates[1:], NMOS_Y, up=False)
    replica_heads = gate_heads(cell, centre_gates, NMOS_Y, up=False)
    right_heads = gate_heads(cell, right_gates[:3], NMOS_Y, up=False)

    # join the MB drain to its gate
    rectangle(cell, "Metal1", centre_strips[0] - 0.08, NMOS_Y - HEAD_OFFSET - M1_PAD / 2, replica_heads[0], NMOS_Y)

    # join the M7 gate heads and the MPRa gate on the qfg bar
    bar_left = min(left_heads[0], MPRA_X + GATE + 1.0) - M1_PAD / 2
    rectangle(cell, "Metal1", bar_left, NMOS_Y - 1.04, right_heads[-1] + M1_PAD / 2, NMOS_Y - 0.74)
    for x in (left_heads[0], right_heads[-1]):
        rectangle(cell, "Metal1", x - M1_PAD / 2, NMOS_Y - 0.9, x + M1_PAD / 2, NMOS_Y - HEAD_OFFSET)

    # collect the M7 drains on Metal2
    drains = [left_strips[2], left_strips[4], right_strips[0], right_strips[2]]
    for x in drains:
        via_stack(cell, x, NMOS_Y + 3.0, "Metal1", "Metal2")
    wire(cell, "Metal2", [(drains[0], NMOS_Y + 3.0), (VOUT_X, NMOS_Y + 3.0)])
    via_stack(cell, VOUT_X, NMOS_Y + 3.0, "Metal2", "Metal3")

    # take vbp up from the MBm drain
    via_stack(cell, centre_strips[2], NMOS_Y + 4.5, "Metal1", "Metal3")
    return centre_strips[2]


def draw_pmos_row(cell):
    left, centre, right = PMOS_X, PMOS_X + 6.82, PMOS_X + 9.5
    top = PMOS_Y + 10.0

    # place the dummy and M6 fingers, MPB in the centre, M6 fingers and the dummy
    place(cell, "pmosHV", {"w": "40u", "l": "1u", "ng": "4"}, left, PMOS_Y)
    place(cell, "pmosHV", {"w": "10u", "l": "1u", "ng": "1"}, centre, PMOS_Y)
    place(cell, "pmosHV", {"w": "40u", "l": "1u", "ng": "4"}, right, PMOS_Y)
    left_strips, centre_strips, right_strips = (strips(x, n, PITCH_LONG) for x, n in ((left, 4), (centre, 1), (right, 4)))
    left_gates, centre_gates, right_gates = (gates(x, n, PITCH_LONG, 1.0) for x, n in ((left, 4), (centre, 1), (right, 4)))
    rectangle(cell, "NWell", NMOS_X, PMOS_Y - 1.1, SWITCH_X + 5.07, PMOS_Y + 12.55)

    # tie the sources and the dummy gates to the vddo rail
    rectangle(cell, "Metal1", NMOS_X + 0.3, top + 0.215, 23.4, top + 2.0)
    well_tie(cell, left, top + 0.9, round(SWITCH_X + 4.45 - left, 3), 1.0)
    for x in (left_strips[0], left_strips[1], left_strips[3], centre_strips[1], right_strips[1], right_strips[3], right_strips[4]):
        strip_extension(cell, x, top, top + 0.3)
    gate_heads(cell, left_gates[:1], top, up=True)
    gate_heads(cell, right_gates[3:], top, up=True)

    # contact the M6 gates and the MPB gate below the row
    left_heads = gate_heads(cell, left_gates[1:], PMOS_Y, up=False)
    (replica_head,) = gate_heads(cell, centre_gates, PMOS_Y, up=False)
    right_heads = gate_heads(cell, right_gates[:3], PMOS_Y, up=False)

    # join the MPB drain to its gate
    rectangle(cell, "Metal1", centre_strips[0] - 0.08, PMOS_Y - HEAD_OFFSET - M1_PAD / 2, replica_head, PMOS_Y)

    # join the M6 gate heads on the v1 bar
    rectangle(cell, "Metal1", left_heads[0] - M1_PAD / 2, PMOS_Y - 1.04, SWITCH_X + 0.3, PMOS_Y - 0.74)
    for x in (left_heads[0], right_heads[-1]):
        rectangle(cell, "Metal1", x - M1_PAD / 2, PMOS_Y - 0.9, x + M1_PAD / 2, PMOS_Y - HEAD_OFFSET)

    # collect the M6 drains on Metal2
    drains = [left_strips[2], left_strips[4], right_strips[0], right_strips[2]]
    for x in drains:
        via_stack(cell, x, PMOS_Y + 5.0, "Metal1", "Metal2")
    wire(cell, "Metal2", [(drains[0], PMOS_Y + 5.0), (VOUT_X, PMOS_Y + 5.0)])
    via_stack(cell, VOUT_X, PMOS_Y + 5.0, "Metal2", "Metal3")
    return centre_strips[0]


def draw_switches(cell):
    # place MCv1 (two fingers), S1, S2a and S2b on one active: v1, vddo, v1, vc, s2mid, vbp
    place(cell, "pmosHV", {"w": "10u", "l": "0.45u", "ng": "5"}, SWITCH_X, SWITCH_Y)
    switch_strips = strips(SWITCH_X, 5, PITCH_SHORT)
    switch_gates = gates(SWITCH_X, 5, PITCH_SHORT, 0.45)
    top = SWITCH_Y + 2.0

    # contact en and rst_n below, rst and en_n above
    en_heads = gate_heads(cell, switch_gates[0:2], SWITCH_Y, up=False)
    (rst_n_head,) = gate_heads(cell, switch_gates[3:4], SWITCH_Y, up=False)
    gate_heads(cell, switch_gates[2:3], top, up=True)
    gate_heads(cell, switch_gates[4:5], top, up=True)
    for x in (en_heads[1], rst_n_head):
        via_stack(cell, x, SWITCH_Y - HEAD_OFFSET, "Metal1", "Metal2")
        wire(cell, "Metal2", [(x, SWITCH_Y - HEAD_OFFSET), (x, SWITCH_Y - 2.0)])
    via_stack(cell, RST_X, top + HEAD_OFFSET, "Metal1", "Metal3")
    via_stack(cell, EN_N_X, top + HEAD_OFFSET, "Metal1", "Metal3")

    # tie the MCv1 source to the vddo rail
    strip_extension(cell, switch_strips[1], top, PMOS_Y + 10.5)

    # take v1, vc and vbp out on Metal2
    for x in (switch_strips[0], switch_strips[2]):
        via_stack(cell, x, SWITCH_Y + 0.35, "Metal1", "Metal2")
    via_stack(cell, switch_strips[3], SWITCH_Y + 1.0, "Metal1", "Metal2")
    via_stack(cell, switch_strips[5], SWITCH_Y + 1.65, "Metal1", "Metal2")
    return switch_strips, en_heads[1], rst_n_head


def draw_clamp(cell):
    # place MCvc below the vss rail with its source on the rail
    place(cell, "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, CLAMP_X, CLAMP_Y)
    drain, source = strips(CLAMP_X, 1, PITCH_SHORT)
    (gate_x,) = gate_heads(cell, gates(CLAMP_X, 1, 0, 0.45), CLAMP_Y, up=False)
    via_stack(cell, gate_x, CLAMP_Y - HEAD_OFFSET, "Metal1", "Metal3")
    strip_extension(cell, source, CLAMP_Y + 0.5, NMOS_Y + 6.5)

    # take vc_clamp to its track
    via_stack(cell, drain, CLAMP_Y + 0.25, "Metal1", "Metal2")
    wire(cell, "Metal2", [(drain, CLAMP_Y + 0.25), (VC_CLAMP_X, CLAMP_Y + 0.25)])
    via_stack(cell, VC_CLAMP_X, CLAMP_Y + 0.25, "Metal2", "Metal3")


def route(cell, anchors):
    # join vbq from MSW and MPRb to the replica gates
    via_stack(cell, VBQ_X, NMOS_Y - HEAD_OFFSET, "Metal1", "Metal2")
    wire(cell, "Metal2", [(anchors["msw"], BAND_Y + 0.25), (VBQ_X, BAND_Y + 0.25), (VBQ_X, NMOS_Y - HEAD_OFFSET)])

    # Run rst from MSW to S1 on Metal1 as far as the band reaches. Metal1 lies farther below the edge
    # of Cc than Metal3 and couples about a third less of the rst edge onto the plates.
    wire(cell, "Metal1", [(anchors["rst"], BAND_Y - HEAD_OFFSET), (RST_X, BAND_Y - HEAD_OFFSET)])
    via_stack(cell, RST_X, BAND_Y - HEAD_OFFSET, "Metal1", "Metal3")
    wire(cell, "Metal3", [(RST_X, BAND_Y - HEAD_OFFSET), (RST_X, SWITCH_Y + 2 + HEAD_OFFSET)])

    # run en_n from MCvc up to S2b
    wire(cell, "Metal3", [(EN_N_X, CLAMP_Y - HEAD_OFFSET), (EN_N_X, SWITCH_Y + 2 + HEAD_OFFSET)])

    # join the vout straps and take vout across to the Cm bottom plate
    wire(cell, "Metal3", [(VOUT_X, NMOS_Y + 3.0), (VOUT_X, PMOS_Y + 5.0)])
    via_stack(cell, VOUT_X, 36.0, "Metal3", "Metal4")
    wire(cell, "Metal4", [(VOUT_X, 36.0), (24.65, 36.0)])

    # join vbp from MBm, MPB and S2b
    mbm, mpb, switch_strips = anchors["mbm"], anchors["mpb"], anchors["switches"]
    wire(cell, "Metal3", [(mbm, NMOS_Y + 4.5), (mbm, SWITCH_Y + 1.65)])
    via_stack(cell, mbm, SWITCH_Y + 1.65, "Metal2", "Metal3")
    via_stack(cell, mpb, SWITCH_Y + 1.65, "Metal1", "Metal2")
    wire(cell, "Metal2", [(switch_strips[5], SWITCH_Y + 1.65), (mpb, SWITCH_Y + 1.65)])

    # join v1 from the M6 gates, MCv1 and S1, and take it to Rz
    via_stack(cell, switch_strips[0], PMOS_Y - 0.89, "Metal1", "Metal2")
    wire(cell, "Metal2", [(switch_strips[0], PMOS_Y - 0.89), (switch_strips[0], SWITCH_Y + 0.35), (24.3, SWITCH_Y + 0.35)])
    via_stack(cell, 24.3, SWITCH_Y + 0.35, "Metal2", "Metal4")
    wire(cell, "Metal4", [(24.3, SWITCH_Y + 0.35), (24.3, 43.0), (30.24, 43.0)])

    # take vc from Cc to S1, S2a and Rcvc
    wire(cell, "Metal2", [(switch_strips[3], SWITCH_Y + 1.0), (VC_X, SWITCH_Y + 1.0)])
    via_stack(cell, VC_X, SWITCH_Y + 1.0, "Metal2", "Metal3")
    wire(cell, "Metal3", [(22.5, 17.9), (VC_X, 17.9), (VC_X, 51.75), (13.62, 51.75)])

    # take vc_clamp from MCvc to Rcvc
    wire(cell, "Metal3", [(VC_CLAMP_X, CLAMP_Y + 0.25), (VC_CLAMP_X, 48.35), (13.61, 48.35)])


def draw_out(cell):
    draw_capacitors(cell)
    draw_resistors(cell)
    anchors = dict(zip(("rst", "msw"), draw_band(cell)))
    anchors["mbm"] = draw_nmos_row(cell)
    anchors["mpb"] = draw_pmos_row(cell)
    anchors["switches"], anchors["en"], anchors["rst_n"] = draw_switches(cell)
    draw_clamp(cell)
    route(cell, anchors)

    # cover every HV device with one thick-oxide region
    rectangle(cell, "ThickGateOx", 0.0, 21.6, 24.2, 47.6)

    # label the ports
    label(cell, "Metal1", "vss", 10.0, NMOS_Y + 7.0)
    label(cell, "Metal1", "vddo", 10.0, PMOS_Y + 11.5)
    label(cell, "Metal1", "v1", 10.0, PMOS_Y - 0.89)
    label(cell, "Metal3", "vout", VOUT_X, 34.0)
    label(cell, "Metal2", "vbq", 12.0, BAND_Y + 0.25)
    label(cell, "Metal3", "rst", RST_X, 35.0)
    label(cell, "Metal2", "rst_n", anchors["rst_n"], SWITCH_Y - 1.9)
    label(cell, "Metal2", "en", anchors["en"], SWITCH_Y - 1.9)
    label(cell, "Metal3", "en_n", EN_N_X, 35.0)


CELLS = {"ascwd_dac": draw_dac, "ascwd_out": draw_out}


def check_rules(layout, cell):
    return layoutrules.report(layout, cell)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    broken = []
    for name, draw in CELLS.items():
        print(f"drawing {name}", flush=True)
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(name)
        draw(cell)

        # Flatten the cell, because Magic can fail to extract contacts instanced over PMOS active.
        cell.flatten(-1, True)
        path = OUTPUT / f"{name}.gds"
        layout.write(str(path))
        bbox = cell.dbbox()
        print(f"wrote {path.relative_to(ROOT)}, {bbox.width():.2f} x {bbox.height():.2f} um", flush=True)

        if not check_rules(layout, cell):
            broken.append(name)
    if broken:
        print(f"layout rules broken in {', '.join(broken)}")
        sys.exit(1)
    print("layout rules hold")


if __name__ == "__main__":
    main()
