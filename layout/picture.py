"""Picture of the drawn core, written to doc/layout.png"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "layout"
PICTURE = ROOT / "doc" / "layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

CELLS = ("ascwd_out", "ascwd_dac")
NAME_LAYER = (1000, 0)
NAME_DEPTH = 2.0
GAP = 8.0
MARGIN = 2.0
WIDTH = 1200

# KLayout draws texts in a bitmap font of fixed pixel size, so the picture is rendered at a coarser
# resolution, which enlarges the names by this factor.
TEXT_SCALE = 2


def read_cell(layout, name):
    """Copy the only top cell of build/layout/NAME.gds into layout and return the copy."""
    path = SOURCE / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"picture: no layout {path.relative_to(ROOT)}, run make layout first")
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        sys.exit(f"picture: {path.relative_to(ROOT)} must hold exactly one top cell named {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])

    # drop the port texts, which would crowd the names
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for text in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(text)
    return cell


def main():
    layout = db.Layout()
    top = layout.create_cell("core")
    names = layout.layer(*NAME_LAYER)

    # place the cells side by side on one baseline, each name below its cell
    x = 0.0
    for name in CELLS:
        print(f"reading {name}", flush=True)
        cell = read_cell(layout, name)
        bbox = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bbox.left, -bbox.bottom)))
        anchor = db.DTrans(x + bbox.width() / 2, -NAME_DEPTH)
        text = db.DText(name, anchor)
        text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignTop
        top.shapes(names).insert(text)
        x += bbox.width() + GAP

    # render with the kit's layer colours and the names in black
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, False)
    view.load_layer_props(str(PROPERTIES))
    node = lay.LayerPropertiesNode()
    node.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}"
    node.fill_color = node.frame_color = node.text_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # save the picture
    area = top.dbbox().enlarged(MARGIN)
    area = db.DBox(area.left, area.bottom - 2 * NAME_DEPTH, area.right, area.top)
    height = round(WIDTH * area.height() / area.width())
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PICTURE), WIDTH, height, 1, 1, 1 / TEXT_SCALE, area, False)
    print(f"wrote {PICTURE.relative_to(ROOT)}, {WIDTH} x {height} px, {PICTURE.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
