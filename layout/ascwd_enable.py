"""Drawn enable network of ascwakedriver"""

from primitives import (HEAD_OFFSET, PITCH_SHORT, assign_tracks, build, check_stubs, gate_heads, gates, place,
                        rail_port, rectangle, report_ports, strap_port, strip_extension, strips, substrate_tie,
                        track_port, via_stack, well_tie, wire)

# The MIM capacitor sits at the left, the delay resistor in five series segments beside it and the
# gates at the right. Every gate is one pmosHV above one nmosHV, with both gates of a finger on one
# column. A row gives its finger width in um, the net of every strip and the net of every gate, and
# the NMOS row may start some fingers to the right of the PMOS row. Inner nets stay on the diffusion.
GROUPS = (
    ("delay", (2.0, "vdd delay_top", "en_in"), (2.0, "delay_n vss", "en_in", 0)),
    ("late", (1.0, "vdd en_late", "delay_n"), (0.5, "vss en_late", "delay_n", 0)),
    ("bit01", (1.0, "vdd bit_n0 vdd bit_n1 vdd", "b0 en_late en_late b1"),
     (1.0, "bit_n0 bit0_mid vss bit1_mid bit_n1", "b0 en_late en_late b1", 0)),
    ("bit23", (1.0, "vdd bit_n2 vdd bit_n3 vdd", "b2 en_late en_late b3"),
     (1.0, "bit_n2 bit2_mid vss bit3_mid bit_n3", "b2 en_late en_late b3", 0)),
    ("en_n", (2.0, "vdd en_n", "en_late"), (1.0, "vss en_n", "en_late", 0)),
    ("en", (2.0, "vdd en", "en_n"), (1.0, "vss en", "en_n", 0)),
    ("rst", (2.0, "vdd rst", "rst_n"), (1.0, "vss rst", "rst_n", 0)),
    ("rst_n", (4.0, "vdd nor_mid rst_n", "wake latch_n"), (1.0, "vss rst_n vss", "wake latch_n", 0)),
    ("clear", (0.5, "vdd latch_n vdd latch_n", "en_in en_in latch"), (1.0, "latch_n clear_mid vss", "en_in latch", 1)),
    ("set_latch", (0.5, "vdd set_n vdd latch vdd", "wake en_in latch_n set_n"),
     (1.0, "set_n set_mid vss latch_mid latch", "wake en_in latch_n set_n", 0)),
)
SUPPLIES = {"vdd", "vss"}

# Split xr_delay (w=0.5u l=97u) into equal segments, which LVS adds up again
DELAY_LENGTH = 97.0
DELAY_SEGMENTS = 5
SEGMENT_PITCH = 1.4
CAP_X, CAP_Y = 0.6, 0.7
RESISTOR_X, RESISTOR_TOP = 14.0, 21.4
LOGIC_X = 21.8
GROUP_GAP = 0.6

# rails and rows
RAIL_BOTTOM, RAIL_TOP = 0.1, 1.1
NMOS_TOP = 3.9
TRACK_PITCH = 0.55
TRACK_CLEARANCE = 0.85
TRACK_GAP = 1.0
STUB = 0.16

# ports along the bottom edge, signals left to right, then the supplies
PORT_START, PORT_PITCH, PORT_PAD = 22.0, 1.6, 0.7
SIGNAL_PORTS = ("en_in", "b0", "bit_n0", "bit_n1", "b1", "b2", "bit_n2", "bit_n3", "b3",
                "en_n", "en", "rst", "rst_n", "wake")
VSS_PORT_X, SUPPLY_PAD = 45.2, 2.0

PORTS = []


def routed(net):
    return net not in SUPPLIES and not net.endswith("_mid")


def origins():
    """Place the groups from left to right and return each group's x with the right edge of the last."""
    placed, x = [], LOGIC_X
    for _, pmos, nmos in GROUPS:
        placed.append((x, pmos, nmos))
        fingers = max(len(pmos[2].split()), len(nmos[2].split()) + nmos[3])
        x += 0.3 + PITCH_SHORT * fingers + GROUP_GAP
    return placed, x - GROUP_GAP


def terminals(placed):
    """List the net and x of every strip and gate that reaches the channel."""
    found = []
    for x, pmos, nmos in placed:
        for row, shift in ((pmos, 0), (nmos, nmos[3])):
            origin = x + shift * PITCH_SHORT
            count = len(row[2].split())
            found += zip(row[1].split(), strips(origin, count, PITCH_SHORT))
            fingers = gates(origin, count, PITCH_SHORT, 0.45)
            found += [(net, (left + right) / 2) for net, (left, right) in zip(row[2].split(), fingers)]
    return [(net, x) for net, x in found if routed(net)]


def segment_x(index):
    return RESISTOR_X + index * SEGMENT_PITCH


def draw_resistor(cell, segment):
    top = RESISTOR_TOP + 0.28
    bottom = RESISTOR_TOP - segment - 0.28
    for index in range(DELAY_SEGMENTS):
        place(cell, "rppd", {"w": "0.5u", "l": f"{segment:g}u", "b": "0"}, segment_x(index), RESISTOR_TOP - segment)

    # join the segments alternately at the top and the bottom
    for index in range(DELAY_SEGMENTS - 1):
        y = top if index % 2 == 0 else bottom
        rectangle(cell, "Metal1", segment_x(index) + 0.02, y - 0.15, segment_x(index + 1) + 0.48, y + 0.15)
    return bottom, top


def draw_capacitor(cell):
    # place xc_delay with delay_n on the TopMetal1 plate, which LVS takes as the first terminal
    place(cell, "cmim", {"w": "11.5u", "l": "11.5u"}, CAP_X, CAP_Y)

    # take the bottom plate out to the vss rail
    rectangle(cell, "Metal5", CAP_X + 11.5, CAP_Y - 0.6, CAP_X + 13.0, CAP_Y)
    via_stack(cell, CAP_X + 12.6, CAP_Y - 0.3, "Metal1", "Metal5")

    # Bring the top plate up past the bottom plate onto a Metal5 island. The island keeps 0.6 um from
    # the wide bottom plate.
    x = CAP_X + 10.5
    island = CAP_Y + 13.01
    rectangle(cell, "TopMetal1", x - 0.82, CAP_Y + 11.0, x + 0.82, island + 0.82)
    via_stack(cell, x, island, "Metal5", "TopMetal1")
    rectangle(cell, "Metal5", x - 0.31, island - 0.31, x + 0.31, island + 1.31)
    via_stack(cell, x, island + 1.0, "Metal3", "Metal5")
    return x, island + 1.0


def draw_group(cell, x, pmos, nmos, pmos_bottom, rail_y):
    """Place one group at x and return the net, x and y where each of its terminals leaves for the channel."""
    anchors = []
    width, strip_nets, gate_nets = pmos
    count = len(gate_nets.split())
    place(cell, "pmosHV", {"w": f"{width * count:g}u", "l": "0.45u", "ng": str(count)}, x, pmos_bottom)
    for net, strip_x in zip(strip_nets.split(), strips(x, count, PITCH_SHORT)):
        if net == "vdd":
            strip_extension(cell, strip_x, pmos_bottom + width, rail_y)
        elif routed(net):
            anchors.append((net, strip_x, pmos_bottom))
    for net, finger in zip(gate_nets.split(), gates(x, count, PITCH_SHORT, 0.45)):
        (head,) = gate_heads(cell, [finger], pmos_bottom, up=False)
        anchors.append((net, head, pmos_bottom - HEAD_OFFSET))

    width, strip_nets, gate_nets, shift = nmos
    count = len(gate_nets.split())
    origin = x + shift * PITCH_SHORT
    place(cell, "nmosHV", {"w": f"{width * count:g}u", "l": "0.45u", "ng": str(count)}, origin, NMOS_TOP - width)
    for net, strip_x in zip(strip_nets.split(), strips(origin, count, PITCH_SHORT)):
        if net == "vss":
            strip_extension(cell, strip_x, RAIL_TOP - 0.1, NMOS_TOP - width)
        elif routed(net):
            anchors.append((net, strip_x, NMOS_TOP))
    for net, finger in zip(gate_nets.split(), gates(origin, count, PITCH_SHORT, 0.45)):
        (head,) = gate_heads(cell, [finger], NMOS_TOP, up=True)
        anchors.append((net, head, NMOS_TOP + HEAD_OFFSET))
    return anchors


def draw_enable(cell):
    print("ascwd_enable: no matched groups, no centroid offsets")
    placed, logic_right = origins()
    vdd_x = logic_right + 1.3
    segment = round(DELAY_LENGTH / DELAY_SEGMENTS, 4)
    delay_n_x = segment_x(0) + 0.25
    delay_top_x = segment_x(DELAY_SEGMENTS - 1) + 0.25

    # collect the span of every routed net, its ports and resistor ends included
    spans = {}
    extra = [(name, PORT_START + index * PORT_PITCH) for index, name in enumerate(SIGNAL_PORTS)]
    extra += [("delay_n", delay_n_x), ("delay_top", delay_top_x)]
    for net, x in terminals(placed) + extra:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    tracks, count = assign_tracks(spans, TRACK_GAP)
    first_track = NMOS_TOP + TRACK_CLEARANCE
    track_y = {net: first_track + index * TRACK_PITCH for net, index in tracks.items()}
    pmos_bottom = first_track + (count - 1) * TRACK_PITCH + TRACK_CLEARANCE
    tallest = max(pmos[0] for _, pmos, _ in GROUPS)
    tie_y = pmos_bottom + tallest + 1.0
    rail_y = tie_y + 0.5
    print(f"ascwd_enable: {count} Metal2 tracks, PMOS row at y = {pmos_bottom:.2f} um")

    # place the groups
    anchors = []
    for x, pmos, nmos in placed:
        anchors += draw_group(cell, x, pmos, nmos, pmos_bottom, rail_y)

    # drop every terminal onto its track on Metal1
    stubs = []
    for net, x, y in anchors:
        low, high = sorted((y, track_y[net]))
        rectangle(cell, "Metal1", x - STUB / 2, low, x + STUB / 2, high)
        via_stack(cell, x, track_y[net], "Metal1", "Metal2")
        stubs.append((net, x, low, high))
    check_stubs("ascwd_enable", stubs)

    # run the tracks, each long enough for the Metal2 minimum area
    for net, (left, right) in spans.items():
        if right - left < 0.4:
            middle = round((left + right) * 100) / 200
            left, right = middle - 0.2, middle + 0.2
        wire(cell, "Metal2", [(left, track_y[net]), (right, track_y[net])])

    # wells, implants and thick oxide over the rows
    rectangle(cell, "NWell", LOGIC_X - 0.62, pmos_bottom - 0.62, logic_right + 0.62, tie_y + 1.24)
    rectangle(cell, "pSD", LOGIC_X - 0.18, pmos_bottom - 0.4, logic_right + 0.18, pmos_bottom + tallest + 0.4)
    rectangle(cell, "ThickGateOx", LOGIC_X - 0.8, RAIL_TOP + 0.2, logic_right + 0.8, pmos_bottom + tallest + 0.62)

    # tie the well under the vdd rail and the substrate under the vss rail
    well_tie(cell, LOGIC_X, tie_y, round(logic_right - LOGIC_X, 3), 1.0)
    rectangle(cell, "Metal1", LOGIC_X - 0.2, tie_y, vdd_x + 0.5, tie_y + 1.0)
    substrate_tie(cell, LOGIC_X, RAIL_BOTTOM + 0.1, round(logic_right - LOGIC_X, 3), 0.8)
    rectangle(cell, "Metal1", CAP_X + 12.3, RAIL_BOTTOM, logic_right, RAIL_TOP)

    # draw the delay resistor and its capacitor
    bottom, top = draw_resistor(cell, segment)
    via_stack(cell, delay_top_x, top, "Metal1", "Metal3")
    wire(cell, "Metal3", [(delay_top_x, top), (delay_top_x, track_y["delay_top"])])
    via_stack(cell, delay_top_x, track_y["delay_top"], "Metal2", "Metal3")
    cap_x, cap_y = draw_capacitor(cell)
    via_stack(cell, delay_n_x, bottom, "Metal1", "Metal3")
    wire(cell, "Metal3", [(delay_n_x, bottom), (delay_n_x, track_y["delay_n"])])
    wire(cell, "Metal3", [(delay_n_x, track_y["delay_n"]), (delay_n_x, cap_y), (cap_x, cap_y)])
    via_stack(cell, delay_n_x, track_y["delay_n"], "Metal2", "Metal3")

    # bring the signal ports down to their pads, vss up from its rail and vdd down on a strap
    for index, net in enumerate(SIGNAL_PORTS):
        track_port(cell, PORTS, net, PORT_START + index * PORT_PITCH, track_y[net], PORT_PAD)
    rail_port(cell, PORTS, "vss", VSS_PORT_X, SUPPLY_PAD, (-0.6, 0.0, 0.6))
    strap_port(cell, PORTS, "vdd", vdd_x, SUPPLY_PAD, tie_y)


if __name__ == "__main__":
    build("ascwd_enable", draw_enable)
    report_ports("ascwd_enable", PORTS)
