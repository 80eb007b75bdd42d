"""Drawn quiescent-current DAC of ascwakedriver"""

from primitives import (M1_PAD, build, db, gate_contact, label, place, rectangle, substrate_tie, via_stack,
                        well_tie, wire)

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


if __name__ == "__main__":
    build("ascwd_dac", draw_dac)
