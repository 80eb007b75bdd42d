"""Drawn output stage of ascwakedriver"""

from primitives import (GATE, HEAD_OFFSET, M1_PAD, PITCH_LONG, PITCH_SHORT, TOP_METAL_PAD, build, gate_heads,
                        gates, label, place, rectangle, strip_extension, strips, substrate_tie, via_stack,
                        well_tie, wire)

# Cc lies at the bottom left and Cm to its right. Above Cc run a band with MPRa, MPRb and MSW, the
# NMOS row of M7 with MB and MBm at its centre, and the PMOS row of M6 with MPB at its centre, each
# row with a shorted dummy finger at both ends. The wake switches and the clamps sit at the right
# end of the rows, Rz lies above Cm and Rcvc runs across the top.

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


if __name__ == "__main__":
    build("ascwd_out", draw_out)
