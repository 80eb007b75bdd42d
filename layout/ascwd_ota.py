"""Drawn first stage of ascwakedriver"""

from primitives import (HEAD_OFFSET, M1_PAD, PITCH_LONG, bottom_port, build, gate_heads, gates, place, rectangle,
                        strip_extension, strips, substrate_tie, via_stack, well_tie, wire)

# Three rows share one vertical axis at CENTRE_X. The tail units lie at the bottom, the input pair
# above the substrate tie rail and the PMOS mirror at the top under the vdd rail. Each row carries a
# dummy on its own active at both ends, because an odd finger count per side or a drain at the row's
# end leaves no strip that a shorted dummy could share. Inner nets run on Metal2 bars across the
# rows, and every port drops on Metal3 to a pad on the bottom edge.
#
#     mirror   D | A B B A A B B A A B | D     A = M3 (mir), B = M4 (v1)
#     pair       D | A B B A A B B A | D       A = M1 (inn), B = M2 (inp)
#     tail         D | a b c | D
CENTRE_X = 15.75
TAIL_Y = 1.3
PAIR_Y = TAIL_Y + 4.6
MIRROR_Y = PAIR_Y + 6.3
DUMMY_GAP = 0.4
PITCH_MIRROR = 2.38
PITCH_TAIL = 2.38

# vertical tracks, by offset from the axis
PORT_X = {"vdd": -13.0, "inn": -4.5, "inp": -2.5, "v1": -0.5, "nbias": 1.5, "vss": 13.0}
TAIL_TRACK = 2.5
MIR_TRACK = 3.5

# Metal2 bars across the pair, by height above its active
PAIR_BARS = {"tail": 1.0, "v1": 2.5, "mir": 4.0}
MIRROR_BAR = 2.5

PAD = 0.8
SUPPLY_PAD = 2.0

ports = {}
extent = []


def row(cell, kind, params, fingers, pitch, active_width, x, y, dummy_params, dummy_width):
    """Place a row of fingers at (x, y) with a one-finger dummy on its own active at both ends.

    Return the main strips, the main gates and the strips and gates of both dummies."""
    place(cell, kind, params, x, y)
    left_x = x - DUMMY_GAP - dummy_width
    right_x = x + active_width + DUMMY_GAP
    dummies = []
    for dummy_x in (left_x, right_x):
        place(cell, kind, dummy_params, dummy_x, y)
        dummies.append((strips(dummy_x, 1, pitch), gates(dummy_x, 1, pitch, float(dummy_params["l"][:-1]))))
    length = float(params["l"][:-1])
    return strips(x, fingers, pitch), gates(x, fingers, pitch, length), dummies


def centre(fingers):
    return sum((left + right) / 2 for left, right in fingers) / len(fingers)


def draw_tail(cell):
    width = 0.3 + 3 * PITCH_TAIL
    x = CENTRE_X - width / 2
    unit_strips, unit_gates, dummies = row(cell, "nmosHV", {"w": "6u", "l": "2u", "ng": "3"}, 3, PITCH_TAIL, width,
                                           x, TAIL_Y, {"w": "2u", "l": "2u", "ng": "1"}, 0.3 + PITCH_TAIL)
    top = TAIL_Y + 2.0

    # tie the unit sources and the dummies to the rail above
    for strip in (unit_strips[0], unit_strips[2]):
        strip_extension(cell, strip, top, top + 0.3)
    for dummy_strips, dummy_gates in dummies:
        for strip in dummy_strips:
            strip_extension(cell, strip, top, top + 0.3)
        gate_heads(cell, dummy_gates, top, up=True)

    # join the unit gates on the nbias bar below
    gate_heads(cell, unit_gates, TAIL_Y, up=False)
    nbias_x = CENTRE_X + PORT_X["nbias"]
    via_stack(cell, nbias_x, TAIL_Y - HEAD_OFFSET, "Metal1", "Metal3")
    drop(cell, "nbias", nbias_x, TAIL_Y - HEAD_OFFSET)

    # collect the tail drains on Metal2
    middle = TAIL_Y + 1.0
    for strip in (unit_strips[1], unit_strips[3]):
        via_stack(cell, strip, middle, "Metal1", "Metal2")
    wire(cell, "Metal2", [(unit_strips[1], middle), (unit_strips[3], middle)])
    return unit_gates, dummies


def draw_rail(cell):
    # run the vss rail over a substrate tie between the tail and the pair
    bottom, top = TAIL_Y + 2.215, PAIR_Y - 0.75
    rectangle(cell, "Metal1", CENTRE_X - 13.6, bottom, CENTRE_X + 13.6, top)
    substrate_tie(cell, CENTRE_X - 13.5, TAIL_Y + 2.7, 27.0, 1.0)
    vss_x = CENTRE_X + PORT_X["vss"]
    via_stack(cell, vss_x, TAIL_Y + 3.2, "Metal1", "Metal3")
    drop(cell, "vss", vss_x, TAIL_Y + 3.2, SUPPLY_PAD)
    return top


def draw_pair(cell, rail_top):
    width = 0.3 + 8 * PITCH_LONG
    x = CENTRE_X - width / 2
    pair_strips, pair_gates, dummies = row(cell, "nmosHV", {"w": "40u", "l": "1u", "ng": "8"}, 8, PITCH_LONG, width,
                                           x, PAIR_Y, {"w": "5u", "l": "1u", "ng": "1"}, 0.3 + PITCH_LONG)
    top = PAIR_Y + 5.0
    m1 = [pair_gates[index] for index in (0, 3, 4, 7)]
    m2 = [pair_gates[index] for index in (1, 2, 5, 6)]

    # short each dummy to the rail below, its gate through a head above
    for dummy_strips, dummy_gates in dummies:
        (head,) = gate_heads(cell, dummy_gates, top, up=True)
        for strip in dummy_strips:
            strip_extension(cell, strip, rail_top - 0.1, top + HEAD_OFFSET)
        head_y = top + HEAD_OFFSET
        rectangle(cell, "Metal1", dummy_strips[0] - 0.08, head_y - M1_PAD / 2, dummy_strips[1] + 0.08, head_y + M1_PAD / 2)

    # contact the M1 gates above on inn and the M2 gates below on inp
    gate_heads(cell, m1, top, up=True)
    gate_heads(cell, m2, PAIR_Y, up=False)
    for name, y in (("inn", top + HEAD_OFFSET), ("inp", PAIR_Y - HEAD_OFFSET)):
        via_stack(cell, CENTRE_X + PORT_X[name], y, "Metal1", "Metal3")
        drop(cell, name, CENTRE_X + PORT_X[name], y)

    # collect tail, v1 and mir on Metal2 bars
    nets = {"mir": pair_strips[0::4], "v1": pair_strips[2::4], "tail": pair_strips[1::2]}
    for net, net_strips in nets.items():
        y = PAIR_Y + PAIR_BARS[net]
        for strip in net_strips:
            via_stack(cell, strip, y, "Metal1", "Metal2")
        wire(cell, "Metal2", [(net_strips[0], y), (net_strips[-1], y)])

    # take the tail bar down to the tail drains
    wire(cell, "Metal2", [(CENTRE_X + TAIL_TRACK, TAIL_Y + 1.0), (CENTRE_X + TAIL_TRACK, PAIR_Y + PAIR_BARS["tail"])])

    # take v1 down to its pad
    v1_x = CENTRE_X + PORT_X["v1"]
    via_stack(cell, v1_x, PAIR_Y + PAIR_BARS["v1"], "Metal2", "Metal3")
    return m1, m2


def draw_mirror(cell):
    width = 0.3 + 10 * PITCH_MIRROR
    x = CENTRE_X - width / 2
    mirror_strips, mirror_gates, dummies = row(cell, "pmosHV", {"w": "50u", "l": "2u", "ng": "10"}, 10, PITCH_MIRROR,
                                               width, x, MIRROR_Y, {"w": "5u", "l": "2u", "ng": "1"}, 0.3 + PITCH_MIRROR)
    top = MIRROR_Y + 5.0
    left = x - DUMMY_GAP - 0.3 - PITCH_MIRROR
    right = x + width + DUMMY_GAP + 0.3 + PITCH_MIRROR

    # cover the row and the well tie with one well and the row with one pSD
    rectangle(cell, "pSD", left - 0.18, MIRROR_Y - 0.4, right + 0.18, MIRROR_Y + 5.4)
    rectangle(cell, "NWell", left - 0.62, MIRROR_Y - 0.62, right + 0.62, top + 2.4)

    # tie the sources and the dummies to the vdd rail
    rectangle(cell, "Metal1", left, top + 0.215, right, top + 1.85)
    well_tie(cell, left, top + 0.75, round(right - left, 3), 1.0)
    for strip in mirror_strips[1::2]:
        strip_extension(cell, strip, top, top + 0.3)
    for dummy_strips, dummy_gates in dummies:
        for strip in dummy_strips:
            strip_extension(cell, strip, top, top + 0.3)
        gate_heads(cell, dummy_gates, top, up=True)
    vdd_x = CENTRE_X + PORT_X["vdd"]
    via_stack(cell, vdd_x, top + 1.2, "Metal1", "Metal3")
    drop(cell, "vdd", vdd_x, top + 1.2, SUPPLY_PAD)

    # join every gate on the mir bar below and tie the M3 drains to it
    heads = gate_heads(cell, mirror_gates, MIRROR_Y, up=False)
    bar_y = MIRROR_Y - HEAD_OFFSET
    m3 = [mirror_gates[index] for index in (0, 3, 4, 7, 8)]
    m4 = [mirror_gates[index] for index in (1, 2, 5, 6, 9)]
    for strip in mirror_strips[0::4]:
        strip_extension(cell, strip, bar_y, MIRROR_Y)
    rectangle(cell, "Metal1", mirror_strips[0] - 0.08, bar_y - M1_PAD / 2, heads[0], bar_y + M1_PAD / 2)

    # bring mir up from the pair
    mir_x = CENTRE_X + MIR_TRACK
    via_stack(cell, mir_x, bar_y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(mir_x, PAIR_Y + PAIR_BARS["mir"]), (mir_x, bar_y)])

    # collect the M4 drains on Metal2 and join them to the v1 track
    y = MIRROR_Y + MIRROR_BAR
    v1_strips = mirror_strips[2::4]
    for strip in v1_strips:
        via_stack(cell, strip, y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(v1_strips[0], y), (v1_strips[-1], y)])
    v1_x = CENTRE_X + PORT_X["v1"]
    via_stack(cell, v1_x, y, "Metal2", "Metal3")
    drop(cell, "v1", v1_x, y)
    return m3, m4, top + 2.4


def drop(cell, name, x, y, width=PAD):
    bottom_port(cell, ports, name, x, y, PAD, width)


def draw_ota(cell):
    tail_gates, _ = draw_tail(cell)
    rail_top = draw_rail(cell)
    m1, m2 = draw_pair(cell, rail_top)
    m3, m4, top = draw_mirror(cell)

    # cover every HV device with one thick-oxide region
    rectangle(cell, "ThickGateOx", CENTRE_X - 15.7, TAIL_Y - 0.8, CENTRE_X + 15.7, top)

    # report the matching
    print(f"M1/M2 centroid offset: {abs(centre(m1) - centre(m2)):.3f} um")
    print(f"M3/M4 centroid offset: {abs(centre(m3) - centre(m4)):.3f} um")
    print(f"tail centroid offset from the pair: {abs(centre(tail_gates) - centre(m1 + m2)):.3f} um")
    extent.append(cell.dbbox())


if __name__ == "__main__":
    build("ascwd_ota", draw_ota)
    (box,) = extent
    for name, (x, y) in ports.items():
        print(f"port {name}: ({x:.3f}, {y:.3f}) um")
    print(f"bounding box: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
