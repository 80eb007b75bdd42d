"""Layouts for the layout rule tests"""

from functools import partial
from pathlib import Path

import klayout.db as db


ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0)}


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def strap(cell, left, bottom, right, top):
    """A narrow Metal1 line along the middle of an Activ box, as a contact row would leave."""
    middle = (bottom + top) / 2
    draw(cell, METALS["Metal1"], left + 0.1, middle - 0.08, right - 0.1, middle + 0.08)


def n_plus(cell, left, bottom, right, top):
    draw(cell, ACTIV, left, bottom, right, top)
    strap(cell, left, bottom, right, top)


def p_plus(cell, left, bottom, right, top):
    draw(cell, ACTIV, left, bottom, right, top)
    draw(cell, PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    strap(cell, left, bottom, right, top)


def device(cell, x, y):
    """A 1 um square tie and a 1 um square N+ area whose far edge lies 2 um from it."""
    p_plus(cell, x, y, x + 1, y + 1)
    n_plus(cell, x + 2, y, x + 3, y + 1)


def known_distance(name):
    # far corner (13, 6) is 12 um across and 5 um up from the tie corner (1, 1), so 13 um
    layout, cell = new_layout(name)
    p_plus(cell, 0, 0, 1, 1)
    n_plus(cell, 11, 5, 13, 6)
    return layout


def two_areas(name, far_first):
    """One N+ area 8 um from its tie and one 5 um from its own, drawn in the order asked, 100 um apart."""
    layout, cell = new_layout(name)
    ends = (9, 6) if far_first else (6, 9)
    for y, end in zip((0, 100), ends):
        p_plus(cell, 0, y, 1, y + 1)
        n_plus(cell, 4, y, end, y + 1)
    return layout


def lu_broken(name):
    # near end 15 um and far end 25 um from the tie, so only the far part breaks LU.b
    layout, cell = new_layout(name)
    p_plus(cell, 0, 0, 1, 1)
    n_plus(cell, 16, 0, 26, 1)
    return layout


def inside_nwell(name):
    """The known distance with a P+ area and an N+ tap in an NWell beside the far corner."""
    layout = known_distance(name)
    cell = layout.top_cell()
    draw(cell, NWELL, 15, 3, 22, 9)
    p_plus(cell, 16, 5, 17, 6)
    n_plus(cell, 19, 5, 21, 6)
    return layout


def wide_beside_line(name, metal, gap, run):
    """A 1 um wide line 5 um long with a 0.2 um line above it at gap over run, from x = 1 um."""
    layout, cell = new_layout(name)
    device(cell, 0, -10)
    draw(cell, METALS[metal], 0, 0, 5, 1)
    draw(cell, METALS[metal], 1, 1 + gap, 1 + run, 1 + gap + 0.2)
    return layout


def very_wide(name):
    # two 12 um squares 0.5 um apart hold M1.e and break M1.f
    layout, cell = new_layout(name)
    device(cell, 0, -10)
    draw(cell, METALS["Metal1"], 0, 0, 12, 12)
    draw(cell, METALS["Metal1"], 12.5, 0, 24.5, 12)
    return layout


def no_tie(name):
    layout, cell = new_layout(name)
    n_plus(cell, 0, 0, 2, 1)
    return layout


def metal_only(name):
    layout, cell = new_layout(name)
    draw(cell, METALS["Metal1"], 0, 0, 5, 0.16)
    return layout


def empty(name):
    layout, _ = new_layout(name)
    return layout


CASES = {
    "known_distance": known_distance,
    "far_first": partial(two_areas, far_first=True),
    "near_first": partial(two_areas, far_first=False),
    "lu_broken": lu_broken,
    "inside_nwell": inside_nwell,
    "m1_space": partial(wide_beside_line, metal="Metal1", gap=0.23, run=3.0),
    "m2_space": partial(wide_beside_line, metal="Metal2", gap=0.23, run=3.0),
    "m1_long_run": partial(wide_beside_line, metal="Metal1", gap=0.2, run=2.0),
    "m1_short_run": partial(wide_beside_line, metal="Metal1", gap=0.2, run=0.8),
    "m1_very_wide": very_wide,
    "no_tie": no_tie,
    "metal_only": metal_only,
    "empty": empty,
}


def save(layout, path):
    layout.write(str(path))
    return Path(path)


def write(name, folder):
    """Draw one case into folder/NAME.gds, with a top cell of the same name."""
    return save(CASES[name](name), Path(folder) / f"{name}.gds")
