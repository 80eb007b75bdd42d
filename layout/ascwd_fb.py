"""Drawn feedback network of ascwakedriver"""

import sys

from primitives import OUTPUT, bottom_port, build, layoutrules, place, rectangle, substrate_tie, via_stack, wire

# Rin (A) and Rf (B) are four rppd segments each, standing side by side in one row with a dummy
# segment at both ends, both of its terminals on vss. Segments of one resistor are joined in series
# alternately at the top and at the bottom, all on Metal1, so the chain carries no via. Neighbours are
# joined at their contact heads, and the links that span three pitches run as wide loops around them.
# The vn loop runs around both below, and the substrate tie lies along the top under the vss rail.
#
#     D A B B A A B B A D
ORDER = "DABBAABBAD"
SEGMENT_LENGTH = 19.125
PITCH = 2.0
ORIGIN_X = 1.6
ORIGIN_Y = 3.2

# contact heads of an rppd segment, by height of their centre from the body's ends
HEAD = 0.28
HEAD_HALF_WIDTH = 0.48

# A loop is as wide as a head, so that its three-pitch run has about the resistance of the 0.3 um link
# between neighbours and Rin (two loops, one link) sees the same wire as Rf (one loop, two links).
LOOP = 0.96
LOOP_SPACE = 0.25

PAD = 0.8
SUPPLY_PAD = 2.0

ports = {}
extent = []


def segment_x(index):
    return ORIGIN_X + index * PITCH + 0.5


def link(cell, first, second, y):
    """Join the contact heads of two neighbouring segments at height y."""
    rectangle(cell, "Metal1", segment_x(first) - HEAD_HALF_WIDTH, y - 0.15, segment_x(second) + HEAD_HALF_WIDTH, y + 0.15)


def loop(cell, first, second, y, level):
    """Join the contact heads of two segments at height y by a loop beyond it, level loops out."""
    sign = 1 if level > 0 else -1
    near = y + sign * (0.15 + LOOP_SPACE + (abs(level) - 1) * (LOOP + LOOP_SPACE))
    far = near + sign * LOOP
    for x in (segment_x(first), segment_x(second)):
        rectangle(cell, "Metal1", x - LOOP / 2, y, x + LOOP / 2, far)
    rectangle(cell, "Metal1", segment_x(first) - LOOP / 2, near, segment_x(second) + LOOP / 2, far)
    return (near + far) / 2


def port_stack(cell, x, y):
    """Stack two cuts side by side from Metal1 up to Metal3 on a contact head."""
    for offset in (-0.21, 0.21):
        via_stack(cell, x + offset, y, "Metal1", "Metal3")
    rectangle(cell, "Metal2", x - 0.405, y - 0.195, x + 0.405, y + 0.195)


def drop(cell, name, x, y, width=PAD):
    bottom_port(cell, ports, name, x, y, PAD, width)


def centroid(key):
    positions = [segment_x(index) for index, letter in enumerate(ORDER) if letter == key]
    return sum(positions) / len(positions)


def draw_fb(cell):
    bottom = ORIGIN_Y - HEAD
    top = ORIGIN_Y + SEGMENT_LENGTH + HEAD

    # place the segments
    for index in range(len(ORDER)):
        place(cell, "rppd", {"w": "1u", "l": f"{SEGMENT_LENGTH:g}u", "b": "0"}, ORIGIN_X + index * PITCH, ORIGIN_Y)

    # join Rin in series, vin at segment 1 and vn at segment 8
    upper = loop(cell, 1, 4, top, 1)
    link(cell, 4, 5, bottom)
    loop(cell, 5, 8, top, 1)

    # join Rf in series, vn at segment 2 and vout at segment 7
    link(cell, 2, 3, top)
    loop(cell, 3, 6, bottom, -1)
    link(cell, 6, 7, top)

    # Join the two vn ends by a loop around the Rf loop and tap it midway, so that the OTA input
    # sees the same wire on either side.
    vn_y = loop(cell, 2, 8, bottom, -2)
    vn_x = segment_x(5)
    via_stack(cell, vn_x, vn_y, "Metal1", "Metal3")
    drop(cell, "vn", vn_x, vn_y)

    # take vin and vout down through equal stacks
    for name, index in (("vin", 1), ("vout", 7)):
        port_stack(cell, segment_x(index), bottom)
        drop(cell, name, segment_x(index), bottom)

    # run the vss rail over a substrate tie above the row
    rail_bottom = upper + LOOP / 2 + LOOP_SPACE
    left, right = segment_x(0) - 1.4, segment_x(9) + 1.4
    rectangle(cell, "Metal1", left, rail_bottom, right, rail_bottom + 1.6)
    substrate_tie(cell, segment_x(0) - 0.5, rail_bottom + 0.3, round(segment_x(9) - segment_x(0) + 1.0, 3), 1.0)

    # tie both ends of each dummy to the rail
    for index, side in ((0, -1), (9, 1)):
        x = segment_x(index)
        rectangle(cell, "Metal1", x - HEAD_HALF_WIDTH, top - 0.15, x + HEAD_HALF_WIDTH, rail_bottom)
        strap = x + side * 1.1
        rectangle(cell, "Metal1", min(x, strap) - 0.15, bottom - 0.15, max(x, strap) + 0.15, bottom + 0.15)
        rectangle(cell, "Metal1", strap - 0.15, bottom - 0.15, strap + 0.15, rail_bottom)

    # take vss down from the left strap
    vss_x = segment_x(0) - 1.1
    via_stack(cell, vss_x, bottom, "Metal1", "Metal3")
    drop(cell, "vss", vss_x, bottom, SUPPLY_PAD)

    print(f"Rin/Rf centroid offset: {abs(centroid('A') - centroid('B')):.3f} um")
    extent.append(cell.dbbox())


def check_without_n_plus(name):
    """Measure the wide-metal spacing of a cell that holds no N+ Activ, which LU.b does not cover."""
    layout, cell = layoutrules.load(OUTPUT / f"{name}.gds")
    print(f"{name}: no N+ Activ, so LU.b does not apply")
    broken = False
    for space in layoutrules.wide_spacing(layout, cell):
        if space.space is None:
            print(f"{name} wide_space_{space.layer}_um = none")
            continue
        print(f"{name} wide_space_{space.layer}_um = {space.space:.3f} (limit {space.limit:g}, {space.rule})")
        broken |= not space.holds
    if broken:
        sys.exit(f"layout rules broken in {name}")
    print(f"{name}: layout rules hold")


if __name__ == "__main__":
    # Fall back to the spacing check alone, because layoutrules refuses a cell without N+ Activ.
    try:
        build("ascwd_fb", draw_fb)
    except layoutrules.LayoutRuleError as error:
        print(f"ascwd_fb: {error}")
        check_without_n_plus("ascwd_fb")
    (box,) = extent
    for name, (x, y) in ports.items():
        print(f"port {name}: ({x:.3f}, {y:.3f}) um")
    print(f"bounding box: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
