"""Drawn level shifter of ascwakedriver"""

from primitives import (HEAD_OFFSET, M1_PAD, PITCH_SHORT, build, check_stubs, gate_heads, gates, place, rail_port,
                        rectangle, report_ports, square, strap_port, strip_extension, strips, substrate_tie,
                        track_port, via_stack, well_tie, wire)

# One NMOS row over the vss rail and one PMOS row under the supply rails, with a channel of Metal2
# tracks between them. The input inverter sits at the left in an n-well of its own on vddl, clear of
# the thick oxide, and the HV devices follow to the right under one n-well on vdd. A device gives
# its PCell, finger width in um, the net of every strip, the net of every gate and its x.
#
# The latch stands between the hold inverter and the output inverter, with lat next to the hold
# device and lat_n next to the output gates. Both nodes are charged by 0.3 um PMOS, so their
# wiring sets the slower edge.
LV_X = 1.0
LV_PITCH = 0.51

# The two n-wells sit on different supplies and need 1.8 um between them (NW.b1).
HV_X = LV_X + 3.8

NMOS = (
    ("nmos", 1.0, "vss in_n", "in", LV_X),
    ("nmosHV", 0.3, "ok_n vss lat", "vddl_ok ok_n", HV_X),
    ("nmosHV", 2.0, "vss foot lat foot lat_n foot vss", "vddl_ok in_n in_n in in vddl_ok", HV_X + 2.6),
    ("nmosHV", 2.0, "vss out vss", "lat_n ok_n", HV_X + 8.5),
)
PMOS = (
    ("pmos", 2.0, "vddl in_n", "in", LV_X),
    ("pmosHV", 0.5, "vdd ok_n", "vddl_ok", HV_X),
    ("pmosHV", 0.3, "vdd lat_n vdd lat", "vddl_ok lat lat_n", HV_X + 2.6 + 3 * PITCH_SHORT),
    ("pmosHV", 2.0, "vdd out", "lat_n", HV_X + 8.5),
)
SUPPLIES = {"vdd", "vddl", "vss"}

# Metal2 tracks from the bottom of the channel. Where a PMOS terminal stands above an NMOS terminal
# of another net, the NMOS net takes the lower track, so that the two Metal1 stubs never meet. The
# quiet vddl_ok track runs between lat and lat_n to keep their coupling down.
TRACKS = {"in": 0, "out": 0, "foot": 1, "in_n": 2, "ok_n": 3, "lat": 4, "vddl_ok": 5, "lat_n": 6}

# rails, rows and channel
RAIL_BOTTOM, RAIL_TOP = 0.1, 1.1
NMOS_TOP = 3.9
TRACK_PITCH = 0.55
TRACK_CLEARANCE = 0.85
TRACK_GAP = 1.0
STUB = 0.16

# ports on the bottom edge
PORT_PAD = 0.7
SUPPLY_PAD = 1.2
VDDL_X = 0.6
SIGNAL_PORT_X = {"in": HV_X - 1.4, "vddl_ok": HV_X + 2.2, "out": HV_X + 9.33}
VSS_X = HV_X + 6.9

PORTS = []


def pitch(kind):
    return PITCH_SHORT if kind.endswith("HV") else LV_PITCH


def length(kind):
    return 0.45 if kind.endswith("HV") else 0.13


def span(kind, count):
    return 0.3 + pitch(kind) * count


def head_x(kind, finger):
    left, right = finger
    return (left + right) / 2 if kind.endswith("HV") else left - 0.24


def terminals(rows):
    """List the net and x of every strip and gate that reaches the channel."""
    found = []
    for row in rows:
        for kind, _, strip_nets, gate_nets, x in row:
            count = len(gate_nets.split())
            found += zip(strip_nets.split(), strips(x, count, pitch(kind)))
            found += [(net, head_x(kind, finger))
                      for net, finger in zip(gate_nets.split(), gates(x, count, pitch(kind), length(kind)))]
    return [(net, x) for net, x in found if net not in SUPPLIES]


def check_tracks(spans):
    """Stop when two nets that share a track come closer than the track gap."""
    for net, track in TRACKS.items():
        for other, other_track in TRACKS.items():
            if net < other and track == other_track:
                (left, right), (other_left, other_right) = spans[net], spans[other]
                if left < other_right + TRACK_GAP and other_left < right + TRACK_GAP:
                    raise RuntimeError(f"ascwd_ls: {net} and {other} overlap on track {track}")


def side_head(cell, gate, edge, up):
    """Contact a thin-oxide gate beside its own finger, over the first strip's column, and return the pad's x and y.

    The strip pitch of a 0.13 um finger leaves no room for a pad at the gate's centre beside a routed drain."""
    sign = 1 if up else -1
    left, right = gate
    x, y = head_x("", gate), edge + sign * HEAD_OFFSET
    low, high = sorted((edge, edge + sign * (HEAD_OFFSET + 0.15)))
    rectangle(cell, "GatPoly", left, low, right, high)
    rectangle(cell, "GatPoly", x - 0.15, y - 0.15, right, y + 0.15)
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, M1_PAD)
    return x, y


def draw_device(cell, device, nmos, pmos_bottom, rail_y):
    """Place one device and return the net, x and y where each of its terminals leaves for the channel."""
    kind, width, strip_nets, gate_nets, x = device
    count = len(gate_nets.split())
    bottom = NMOS_TOP - width if nmos else pmos_bottom
    edge = NMOS_TOP if nmos else pmos_bottom
    place(cell, kind, {"w": f"{width * count:g}u", "l": f"{length(kind):g}u", "ng": str(count)}, x, bottom)

    anchors = []
    for net, strip_x in zip(strip_nets.split(), strips(x, count, pitch(kind))):
        if net == "vss":
            strip_extension(cell, strip_x, RAIL_TOP - 0.1, bottom)
        elif net in SUPPLIES:
            strip_extension(cell, strip_x, bottom + width, rail_y)
        else:
            anchors.append((net, strip_x, edge))
    for net, finger in zip(gate_nets.split(), gates(x, count, pitch(kind), length(kind))):
        if kind.endswith("HV"):
            (head,) = gate_heads(cell, [finger], edge, up=nmos)
            anchors.append((net, head, edge + (HEAD_OFFSET if nmos else -HEAD_OFFSET)))
        else:
            anchors.append((net, *side_head(cell, finger, edge, up=nmos)))
    return anchors


def right_edge(row):
    return max(x + span(kind, len(gate_nets.split())) for kind, _, _, gate_nets, x in row)


def draw_shifter(cell):
    print("ascwd_ls: no matched groups, no centroid offsets")
    hv_right = max(right_edge(NMOS), right_edge(PMOS))
    vdd_x = hv_right + 1.3

    # collect the span of every routed net, its port included
    spans = {}
    for net, x in terminals((NMOS, PMOS)) + list(SIGNAL_PORT_X.items()):
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    check_tracks(spans)
    count = max(TRACKS.values()) + 1
    first_track = NMOS_TOP + TRACK_CLEARANCE
    track_y = {net: first_track + index * TRACK_PITCH for net, index in TRACKS.items()}
    pmos_bottom = first_track + (count - 1) * TRACK_PITCH + TRACK_CLEARANCE
    tallest = max(width for _, width, _, _, _ in PMOS)
    tie_y = pmos_bottom + tallest + 1.0
    rail_y = tie_y + 0.5
    print(f"ascwd_ls: {count} Metal2 tracks, PMOS row at y = {pmos_bottom:.2f} um")

    # place both rows
    anchors = []
    for device in NMOS:
        anchors += draw_device(cell, device, True, pmos_bottom, rail_y)
    for device in PMOS:
        anchors += draw_device(cell, device, False, pmos_bottom, rail_y)

    # drop every terminal onto its track on Metal1
    stubs = []
    for net, x, y in anchors:
        low, high = sorted((y, track_y[net]))
        rectangle(cell, "Metal1", x - STUB / 2, low, x + STUB / 2, high)
        via_stack(cell, x, track_y[net], "Metal1", "Metal2")
        stubs.append((net, x, low, high))
    check_stubs("ascwd_ls", stubs)

    # bridge the pads of one net that stand too close on its track
    for net, y in track_y.items():
        columns = sorted({x for name, x, _ in anchors if name == net})
        for left, right in zip(columns, columns[1:]):
            if right - left < 0.6:
                rectangle(cell, "Metal1", left, y - 0.15, right, y + 0.15)

    # run the tracks, each long enough for the Metal2 minimum area
    for net, (left, right) in spans.items():
        if right - left < 0.4:
            middle = round((left + right) * 100) / 200
            left, right = middle - 0.2, middle + 0.2
        wire(cell, "Metal2", [(left, track_y[net]), (right, track_y[net])])

    # wells, implant and thick oxide
    lv_right = LV_X + span("pmos", 1)
    rectangle(cell, "NWell", LV_X - 0.45, pmos_bottom - 0.31, lv_right + 0.44, tie_y + 1.24)
    rectangle(cell, "NWell", HV_X - 0.62, pmos_bottom - 0.62, hv_right + 0.62, tie_y + 1.24)
    rectangle(cell, "pSD", HV_X - 0.18, pmos_bottom - 0.4, hv_right + 0.18, pmos_bottom + tallest + 0.4)
    rectangle(cell, "ThickGateOx", HV_X - 0.8, RAIL_TOP + 0.2, hv_right + 0.8, pmos_bottom + tallest + 0.62)

    # tie the wells under their rails and the substrate under the vss rail
    well_tie(cell, LV_X - 0.1, tie_y, 1.0, 1.0)
    rectangle(cell, "Metal1", VDDL_X - 0.5, tie_y, LV_X + 0.9, tie_y + 1.0)
    well_tie(cell, HV_X, tie_y, round(hv_right - HV_X, 3), 1.0)
    rectangle(cell, "Metal1", HV_X - 0.2, tie_y, vdd_x + 0.5, tie_y + 1.0)
    substrate_tie(cell, LV_X - 0.1, RAIL_BOTTOM + 0.1, round(hv_right - LV_X + 0.1, 3), 0.8)
    rectangle(cell, "Metal1", 0.0, RAIL_BOTTOM, hv_right + 0.2, RAIL_TOP)

    # bring the signal ports down to their pads, vss up from its rail, vddl and vdd down on straps
    for net, x in SIGNAL_PORT_X.items():
        track_port(cell, PORTS, net, x, track_y[net], PORT_PAD)
    rail_port(cell, PORTS, "vss", VSS_X, SUPPLY_PAD, (-0.3, 0.3))
    strap_port(cell, PORTS, "vddl", VDDL_X, SUPPLY_PAD, tie_y)
    strap_port(cell, PORTS, "vdd", vdd_x, SUPPLY_PAD, tie_y)


if __name__ == "__main__":
    build("ascwd_ls", draw_shifter)
    report_ports("ascwd_ls", PORTS)
