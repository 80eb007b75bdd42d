"""Drawn bias block of ascwakedriver"""

from primitives import (HEAD_OFFSET, M1_PAD, build, db, gate_contact, gate_heads, gates, label, place, rectangle,
                        strip_extension, strips, substrate_tie, via_stack, well_tie, wire)

# From the bottom up: the port pads, the NMOS tail row (xmnb_*), the vss rail, the NMOS row of
# cascodes, diode and switches, then one n-well with the row of 20 reference units and the row of
# small PMOS devices, and at the top the two precharge capacitors and xrp. Metal3 runs vertically
# and Metal2 horizontally, except inside the rows.

# tail row, NMOS units of w=2u l=2u, each pair on one Activ with its source in the middle
TAIL_Y = 2.2
TAIL_X = 1.0
TAIL_PAIRS = (("boost", "src_in"), ("src_ref", "src_cas"), ("boost", "boost"), ("src_cas", "src_ref"),
              ("src_in", "boost"))
TAIL_DEVICES = {"src_in": "xmnb_in", "src_ref": "xmnb_ref", "src_cas": "xmnb_cas", "boost": "xmnb_boost"}
TAIL_TRACKS = {"boost": 2.45, "src_in": 2.96, "src_ref": 3.47, "src_cas": 3.98}
PAIR_GAP = 0.6
UNIT_PITCH = 2.38

# vss rail and substrate tie above the tail row
RAIL_BOTTOM, RAIL_TOP = TAIL_Y + 2.215, TAIL_Y + 3.8

# row of cascodes and switches, every Activ ending at the same top edge
ROW_TOP = 8.4
ROW_HEADS = ROW_TOP + HEAD_OFFSET

# reference units, drawn as the DAC draws its mirror and cascode
UNIT_Y = 10.6
UNIT_X = 2.7
COLUMN_PITCH = 2.0
COLUMNS = 22
LEFT_HEAD = -0.325
RIGHT_HEAD = 1.325
MIRROR_HEAD = 1.30
CASCODE_HEAD = 5.0
MIRROR_STRIP = 4.53
DRAIN_STRIP = 5.91
UNIT_TOP = 6.06

# small PMOS row, heads below on two levels
SMALL_Y = UNIT_Y + 7.8
EN_HEADS = SMALL_Y - HEAD_OFFSET
PCAS_HEADS = SMALL_Y - 1.0
TOP_TIE = SMALL_Y + 2.8
WELL_MARGIN = 0.62
WELL_TOP = TOP_TIE + 1.0 + WELL_MARGIN

# capacitors and resistor
CAP_Y = WELL_TOP + 1.2
RESISTOR_Y = WELL_TOP + 0.8

# vertical Metal3 trunks
TRUNKS = {
    "vss": 2.0, "vdd": 6.0, "ibias": 11.2, "nbias": 13.33, "pbias": 18.73, "pcas": 21.43, "en_n": 23.165,
    "en": 24.8,
}
PAD_Y = 0.4
PAD = 0.8
SUPPLY_PAD = 2.0
SUPPLY_TRUNK = 0.6


def mos(cell, kind, width, length, fingers, x, y):
    """Place an unrotated MOS of `fingers` fingers `width` wide each and return its strips and gates."""
    place(cell, kind, {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
    pitch = length + 0.38
    return strips(x, fingers, pitch), gates(x, fingers, pitch, length)


def vertical(cell, x, y1, y2, width=0.3):
    rectangle(cell, "Metal3", x - width / 2, min(y1, y2) - 0.15, x + width / 2, max(y1, y2) + 0.15)


def centroid(xs):
    return sum(xs) / len(xs)


def draw_tail_row(cell):
    fingers = {net: [] for net in TAIL_TRACKS}
    drains = {net: [] for net in TAIL_TRACKS}
    active, sources, dummies = [], [], []

    # place a dummy, the five pairs and a dummy
    x = TAIL_X
    strip, gate = mos(cell, "nmosHV", 2.0, 2.0, 1, x, TAIL_Y)
    dummies += gate
    sources += strip
    x += 0.3 + UNIT_PITCH + PAIR_GAP
    for left_net, right_net in TAIL_PAIRS:
        strip, gate = mos(cell, "nmosHV", 2.0, 2.0, 2, x, TAIL_Y)
        drains[left_net].append(strip[0])
        drains[right_net].append(strip[2])
        sources.append(strip[1])
        fingers[left_net].append(sum(gate[0]) / 2)
        fingers[right_net].append(sum(gate[1]) / 2)
        active += gate
        x = strip[2] + 0.15 + PAIR_GAP
    strip, gate = mos(cell, "nmosHV", 2.0, 2.0, 1, x, TAIL_Y)
    dummies += gate
    sources += strip
    right = x + 0.3 + UNIT_PITCH

    # print the centroids of the units against each other
    nets = list(fingers)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            offset = centroid(fingers[first]) - centroid(fingers[second])
            print(f"{TAIL_DEVICES[first]}/{TAIL_DEVICES[second]} centroid offset: {abs(offset):.3f} um")

    # tie the sources and the dummy gates to the vss rail
    for x in sources:
        strip_extension(cell, x, TAIL_Y + 2.0, RAIL_BOTTOM + 0.3)
    gate_heads(cell, dummies[:1], TAIL_Y + 2.0, up=True)
    gate_heads(cell, dummies[1:], TAIL_Y + 2.0, up=True)

    # contact the unit gates below the row on the nbias bar
    heads = gate_heads(cell, active, TAIL_Y, up=False)
    bar_y = TAIL_Y - HEAD_OFFSET
    rectangle(cell, "Metal1", heads[-1], bar_y - M1_PAD / 2, 31.6, bar_y + M1_PAD / 2)

    # collect each unit's drains on its Metal2 track
    for net, xs in drains.items():
        y = TAIL_TRACKS[net]
        for x in xs:
            via_stack(cell, x, y, "Metal1", "Metal2")
        wire(cell, "Metal2", [(min(xs), y), (max(xs), y)])
    return bar_y


def draw_cascode_row(cell, nbias_bar):
    # place the diode xmna with xmnc_in on one Activ: src_in, nbias, ibias, nbias, ibias, nbias
    diode_strips, diode_gates = mos(cell, "nmosHV", 2.0, 1.0, 5, 9.04, ROW_TOP - 2.0)
    ref_strips, ref_gates = mos(cell, "nmosHV", 2.0, 1.0, 1, 17.2, ROW_TOP - 2.0)
    cas_strips, cas_gates = mos(cell, "nmosHV", 2.0, 1.0, 1, 19.9, ROW_TOP - 2.0)
    src_in, _, _, _, _, _ = diode_strips
    src_ref, pbias = ref_strips
    src_cas, pcas = cas_strips

    # join the gates on the ibias bar, with the diode's drains and the xmnsw_pin drain
    gate_heads(cell, diode_gates + ref_gates + cas_gates, ROW_TOP, up=True)
    for x in diode_strips[2::2]:
        strip_extension(cell, x, ROW_TOP, ROW_HEADS)
    pin_strips, pin_gates = mos(cell, "nmosHV", 2.0, 0.45, 1, 22.6, ROW_TOP - 2.0)
    (pin_head,) = gate_heads(cell, pin_gates, ROW_TOP, up=True)
    rectangle(cell, "Metal1", sum(cas_gates[0]) / 2, ROW_HEADS - M1_PAD / 2, pin_strips[0] + 0.08,
              ROW_HEADS + M1_PAD / 2)
    strip_extension(cell, pin_strips[0], ROW_TOP, ROW_HEADS)
    via_stack(cell, TRUNKS["ibias"], ROW_HEADS, "Metal1", "Metal3")
    via_stack(cell, pin_head, ROW_HEADS, "Metal1", "Metal3")

    # join the nbias strips of the diode on Metal2
    for x in diode_strips[1::2]:
        via_stack(cell, x, 6.9, "Metal1", "Metal2")
    wire(cell, "Metal2", [(diode_strips[1], 6.9), (diode_strips[5], 6.9)])
    via_stack(cell, TRUNKS["nbias"], 6.9, "Metal2", "Metal3")

    # bring the tail drains up to the cascode sources
    for x, net in ((src_in, "src_in"), (src_ref, "src_ref"), (src_cas, "src_cas")):
        via_stack(cell, x, TAIL_TRACKS[net], "Metal2", "Metal3")
        vertical(cell, x, TAIL_TRACKS[net], 6.9)
        via_stack(cell, x, 6.9, "Metal1", "Metal3")

    # take pbias and pcas onto their trunks
    via_stack(cell, pbias, 8.1, "Metal1", "Metal3")
    via_stack(cell, pcas, 8.1, "Metal1", "Metal3")

    # place the switches: xmnt_pre, xmnt_pcas and xmn_enb on en, xmnsw_n and xmns_pre on enb
    pre_strips, pre_gates = mos(cell, "nmosHV", 1.0, 0.45, 1, 25.6, ROW_TOP - 1.0)
    tpc_strips, tpc_gates = mos(cell, "nmosHV", 1.0, 0.45, 1, 27.6, ROW_TOP - 1.0)
    inv_strips, inv_gates = mos(cell, "nmosHV", 0.5, 0.45, 1, 29.6, ROW_TOP - 0.5)
    swn_strips, swn_gates = mos(cell, "nmosHV", 1.0, 0.45, 1, 31.2, ROW_TOP - 1.0)
    spc_strips, spc_gates = mos(cell, "nmosHV", 0.5, 0.45, 1, 33.0, ROW_TOP - 0.5)

    # tie the switch sources to the vss rail
    for x, bottom in ((pin_strips[1], ROW_TOP - 2.0), (inv_strips[0], ROW_TOP - 0.5),
                      (swn_strips[1], ROW_TOP - 1.0), (spc_strips[0], ROW_TOP - 0.5)):
        strip_extension(cell, x, RAIL_TOP - 0.3, bottom)

    # join the en gates and run the bar out to the en trunk
    en_heads = gate_heads(cell, pre_gates + tpc_gates + inv_gates, ROW_TOP, up=True)
    rectangle(cell, "Metal1", TRUNKS["en"] - 0.15, ROW_HEADS - M1_PAD / 2, en_heads[0], ROW_HEADS + M1_PAD / 2)
    via_stack(cell, TRUNKS["en"], ROW_HEADS, "Metal1", "Metal3")

    # drive the enb gates from the xmn_enb drain
    enb_heads = gate_heads(cell, swn_gates + spc_gates, ROW_TOP, up=True)
    strip_extension(cell, inv_strips[1], ROW_TOP, ROW_HEADS)
    rectangle(cell, "Metal1", inv_strips[1] - 0.08, ROW_HEADS - M1_PAD / 2, enb_heads[0], ROW_HEADS + M1_PAD / 2)

    # drop nbias from the switches to the tail row's bar
    for x in (pre_strips[0], swn_strips[0]):
        via_stack(cell, x, 8.15, "Metal1", "Metal3")
        vertical(cell, x, 8.15, nbias_bar)
        via_stack(cell, x, nbias_bar, "Metal1", "Metal3")

    # join pre_pcas from xmnt_pcas and xmns_pre on Metal2
    strip_extension(cell, spc_strips[1], 7.35, ROW_TOP - 0.5)
    via_stack(cell, spc_strips[1], 7.5, "Metal1", "Metal2")
    wire(cell, "Metal2", [(tpc_strips[0], 7.5), (spc_strips[1], 7.5)])
    via_stack(cell, tpc_strips[0], 7.5, "Metal1", "Metal3")

    # leave pre_nbias, pcas and enb upwards
    for x in (pre_strips[1], tpc_strips[1], inv_strips[1]):
        via_stack(cell, x, 8.15, "Metal1", "Metal3")
    return {"pre_nbias": pre_strips[1], "pre_pcas": tpc_strips[0], "pcas_switch": tpc_strips[1],
            "enb": inv_strips[1], "src_in": src_in}


def unit_column(cell, x, dummy=None):
    """Draw one reference unit at x, mirror below and cascode above, as a DAC unit is drawn.

    A dummy has every terminal on vdd, tied on the side named by dummy ("left" or "right")."""
    gates_by_role = {}
    for role, length, start in (("mirror", 4.0, 0.0), ("cascode", 1.0, 4.38)):
        place(cell, "pmosHV", {"w": "1u", "l": f"{length:g}u", "ng": "1"}, x + 1.0, UNIT_Y + start, rotation=90)
        bottom = UNIT_Y + start + 0.34
        gates_by_role[role] = db.DBox(x - 0.18, bottom, x + 1.18, bottom + length)
    side = RIGHT_HEAD if dummy == "right" else LEFT_HEAD
    for role, height in (("mirror", MIRROR_HEAD), ("cascode", CASCODE_HEAD)):
        gate_contact(cell, gates_by_role[role], x + side, UNIT_Y + height)
    if dummy is None:
        return

    # short every terminal to vdd
    wire(cell, "Metal1", [(x + side, UNIT_Y + 0.15), (x + side, UNIT_Y + DRAIN_STRIP)], M1_PAD)
    edge = x - 0.18 if dummy == "left" else x + 1.18
    for height in (MIRROR_STRIP, DRAIN_STRIP):
        rectangle(cell, "Metal1", min(edge, x + 0.5), UNIT_Y + height - 0.08, max(edge, x + 0.5), UNIT_Y + height + 0.08)


def draw_units(cell):
    columns = [UNIT_X + index * COLUMN_PITCH for index in range(COLUMNS)]
    unit_column(cell, columns[0], "left")
    for x in columns[1:-1]:
        unit_column(cell, x)
    unit_column(cell, columns[-1], "right")
    active = columns[1:-1]
    offset = centroid([x + 0.5 for x in active]) - (columns[0] + columns[-1] + 1.0) / 2
    print(f"xmpm/xmpc centroid offset from the row centre: {abs(offset):.3f} um")

    # cover the row with one pSD and one well, tied at both sides
    right = columns[-1] + 1.0
    rectangle(cell, "pSD", columns[0] - 0.6, UNIT_Y - 0.3, right + 0.6, UNIT_Y + UNIT_TOP + 0.3)
    left_tie = well_tie(cell, columns[0] - 2.4, UNIT_Y - 0.6, 1.0, round(TOP_TIE - UNIT_Y + 0.3, 3))
    right_tie = well_tie(cell, right + 1.4, UNIT_Y - 0.6, 1.0, round(TOP_TIE - UNIT_Y + 0.3, 3))
    well_tie(cell, left_tie.left, TOP_TIE, round(right_tie.right - left_tie.left, 3), 1.0)
    rectangle(cell, "NWell", left_tie.left - WELL_MARGIN, left_tie.bottom - WELL_MARGIN, right_tie.right + WELL_MARGIN,
              WELL_TOP)

    # run vdd under the row and along the top tie
    rectangle(cell, "Metal1", left_tie.center().x, UNIT_Y, right_tie.center().x, UNIT_Y + 0.3)
    rectangle(cell, "Metal1", left_tie.left, TOP_TIE - 0.45, right_tie.right, TOP_TIE + 1.0)
    via_stack(cell, TRUNKS["vdd"], UNIT_Y + 0.15, "Metal1", "Metal3")

    # join the mirror drains and the cascode drains on Metal1
    for height in (MIRROR_STRIP, DRAIN_STRIP):
        rectangle(cell, "Metal1", active[0], UNIT_Y + height - 0.1, active[-1] + 1.0, UNIT_Y + height + 0.1)

    # join the gate heads on Metal2
    for height in (MIRROR_HEAD, CASCODE_HEAD):
        y = UNIT_Y + height
        for x in active:
            via_stack(cell, x + LEFT_HEAD, y, "Metal1", "Metal2")
        wire(cell, "Metal2", [(active[0] + LEFT_HEAD, y), (active[-1] + LEFT_HEAD, y)])

    # take pbias from the gates and the drains, and pcas from the cascode gates
    via_stack(cell, TRUNKS["pbias"], UNIT_Y + MIRROR_HEAD, "Metal2", "Metal3")
    via_stack(cell, TRUNKS["pbias"], UNIT_Y + DRAIN_STRIP, "Metal1", "Metal3")
    via_stack(cell, TRUNKS["pcas"], UNIT_Y + CASCODE_HEAD, "Metal2", "Metal3")
    return left_tie, right_tie


def draw_small_row(cell, trunks):
    # place xmpb, xmpsw_p with xmpsw_c, xmpx, xmps_pre and xmp_enb
    boost_strips, boost_gates = mos(cell, "pmosHV", 2.0, 0.5, 1, 15.9, SMALL_Y)
    switch_strips, switch_gates = mos(cell, "pmosHV", 1.0, 0.45, 2, 18.58, SMALL_Y)
    clamp_strips, clamp_gates = mos(cell, "pmosHV", 1.0, 1.0, 1, 21.28, SMALL_Y)
    pre_strips, pre_gates = mos(cell, "pmosHV", 0.5, 0.45, 1, trunks["pre_nbias"] - 0.15, SMALL_Y)
    inv_strips, inv_gates = mos(cell, "pmosHV", 1.0, 0.45, 1, trunks["enb"] - 0.15, SMALL_Y)
    rectangle(cell, "pSD", 15.5, SMALL_Y - 0.4, inv_strips[1] + 0.55, SMALL_Y + 2.4)

    # tie the sources to the top vdd rail
    for x, width in ((switch_strips[1], 1.0), (pre_strips[1], 0.5), (inv_strips[1], 1.0)):
        strip_extension(cell, x, SMALL_Y + width, TOP_TIE)

    # join the en gates on the upper bar and the pcas gates on the lower one
    en_heads = []
    for fingers in (switch_gates, pre_gates, inv_gates):
        for left, right in fingers:
            centre = (left + right) / 2
            gate_contact(cell, db.DBox(left, SMALL_Y - 0.18, right, SMALL_Y), centre, EN_HEADS)
            en_heads.append(centre)
    rectangle(cell, "Metal1", en_heads[0] - M1_PAD / 2, EN_HEADS - M1_PAD / 2, en_heads[-1] + M1_PAD / 2,
              EN_HEADS + M1_PAD / 2)
    pcas_heads = []
    for left, right in boost_gates + clamp_gates:
        centre = (left + right) / 2
        gate_contact(cell, db.DBox(left, SMALL_Y - 0.18, right, SMALL_Y), centre, PCAS_HEADS)
        pcas_heads.append(centre)
    rectangle(cell, "Metal1", pcas_heads[0] - M1_PAD / 2, PCAS_HEADS - M1_PAD / 2, pcas_heads[-1] + M1_PAD / 2,
              PCAS_HEADS + M1_PAD / 2)
    via_stack(cell, TRUNKS["en"], EN_HEADS, "Metal1", "Metal3")
    via_stack(cell, TRUNKS["pcas"], PCAS_HEADS, "Metal1", "Metal3")

    # bridge pbias from xmpb to xmpsw_p and pcas from xmpsw_c to xmpx
    strap = SMALL_Y + 0.25
    rectangle(cell, "Metal1", boost_strips[1], strap - 0.15, switch_strips[0], strap + 0.15)
    rectangle(cell, "Metal1", switch_strips[2], strap - 0.15, clamp_strips[0], strap + 0.15)

    # land the trunks on the drains
    for x in (boost_strips[0], switch_strips[0], clamp_strips[0], pre_strips[0], inv_strips[0]):
        via_stack(cell, x, strap, "Metal1", "Metal3")
    via_stack(cell, clamp_strips[1], strap, "Metal1", "Metal3")
    return clamp_strips[1]


def draw_top(cell, pcas_top, trunks):
    # place xcpre_c at the left and xcpre_n beside it, their Metal5 plates joined on vss
    place(cell, "cmim", {"w": "10u", "l": "10u"}, 0.9, CAP_Y + 0.6)
    place(cell, "cmim", {"w": "7u", "l": "7u"}, 12.4, CAP_Y + 0.6)
    rectangle(cell, "Metal5", 11.4, CAP_Y, 11.9, CAP_Y + 8.2)

    # Take the vss plates down to the vss trunk. The plates lie on Metal5 and TopMetal1, so the three
    # stacks down to Metal3 are the only other shapes above Metal3 in the cell.
    rectangle(cell, "Metal5", TRUNKS["vss"] - 0.31, CAP_Y - 0.6, TRUNKS["vss"] + 0.31, CAP_Y + 0.1)
    via_stack(cell, TRUNKS["vss"], CAP_Y - 0.6, "Metal3", "Metal5")

    # bring the top plates out to the right: pre_nbias level with xcpre_n, pre_pcas above it
    nbias_y = CAP_Y + 3.5
    rectangle(cell, "TopMetal1", 18.0, nbias_y - 0.82, trunks["pre_nbias"] + 0.82, nbias_y + 0.82)
    via_stack(cell, trunks["pre_nbias"], nbias_y, "Metal3", "TopMetal1")
    pcas_y = CAP_Y + 0.6 + 6.65 + 1.7 + 0.82
    rectangle(cell, "TopMetal1", 9.0, pcas_y - 0.82, trunks["pre_pcas"] + 0.82, pcas_y + 0.82)
    via_stack(cell, trunks["pre_pcas"], pcas_y, "Metal3", "TopMetal1")

    # lay xrp above the well, pcas_top at its left end and vdd at its right end
    origin = pcas_top + 24.28
    place(cell, "rppd", {"w": "0.5u", "l": "24u", "b": "0"}, origin, RESISTOR_Y, rotation=90)
    contact_y = RESISTOR_Y + 0.25
    via_stack(cell, pcas_top, contact_y, "Metal1", "Metal3")
    wire(cell, "Metal1", [(origin + 0.28, contact_y), (origin + 0.28, WELL_TOP - 0.5)])
    return {"pre_nbias": nbias_y, "pre_pcas": pcas_y, "pcas_top": contact_y}


def draw_bias(cell):
    nbias_bar = draw_tail_row(cell)

    # tie the substrate under the vss rail
    substrate_tie(cell, TAIL_X, TAIL_Y + 2.9, 46.0, 0.8)
    rectangle(cell, "Metal1", TAIL_X - 0.2, RAIL_BOTTOM, TAIL_X + 46.2, RAIL_TOP)

    trunks = draw_cascode_row(cell, nbias_bar)
    left_tie, right_tie = draw_units(cell)
    pcas_top = draw_small_row(cell, trunks)
    ends = draw_top(cell, pcas_top, trunks)

    # cover every HV device with one thick-oxide region
    rectangle(cell, "ThickGateOx", left_tie.left - 0.7, TAIL_Y - 0.9, right_tie.right + 0.7, WELL_TOP + 0.2)

    # run the inner trunks
    boost = 15.9 + 0.15
    via_stack(cell, boost, TAIL_TRACKS["boost"], "Metal2", "Metal3")
    vertical(cell, boost, TAIL_TRACKS["boost"], SMALL_Y + 0.25)
    vertical(cell, trunks["pre_nbias"], 8.15, ends["pre_nbias"])
    vertical(cell, trunks["pre_pcas"], 7.5, ends["pre_pcas"])
    vertical(cell, trunks["enb"], 8.15, SMALL_Y + 0.25)
    vertical(cell, trunks["pcas_switch"], 8.15, UNIT_Y + CASCODE_HEAD)
    via_stack(cell, trunks["pcas_switch"], UNIT_Y + CASCODE_HEAD, "Metal2", "Metal3")
    vertical(cell, pcas_top, SMALL_Y + 0.25, ends["pcas_top"])

    # run the port trunks up from their pads
    tops = {"vss": CAP_Y - 0.6, "vdd": UNIT_Y + 0.15, "ibias": ROW_HEADS, "nbias": 6.9,
            "pbias": SMALL_Y + 0.25, "pcas": SMALL_Y + 0.25, "en_n": ROW_HEADS, "en": EN_HEADS}
    via_stack(cell, TRUNKS["vss"], TAIL_Y + 3.0, "Metal1", "Metal3")
    via_stack(cell, TRUNKS["nbias"], nbias_bar, "Metal1", "Metal3")
    for net, x in TRUNKS.items():
        supply = net in ("vdd", "vss")
        width = SUPPLY_PAD if supply else PAD
        rectangle(cell, "Metal3", x - width / 2, 0.0, x + width / 2, PAD)
        vertical(cell, x, PAD_Y, tops[net], SUPPLY_TRUNK if supply else 0.3)
        label(cell, "Metal3", net, x, PAD_Y)

    # move the bounding box's lower left corner to the origin and report the pins
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    for net, x in TRUNKS.items():
        print(f"port {net}: x {x - box.left:.3f} um, y {PAD_Y - box.bottom:.3f} um")
    box = cell.dbbox()
    print(f"bounding box: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")


if __name__ == "__main__":
    build("ascwd_bias", draw_bias)
