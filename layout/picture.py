"""Picture of the drawn macro, written to doc/layout.png"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "layout"
PICTURE = ROOT / "doc" / "layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

MACRO = "ascwakedriver"
NAMES = {"ascwd_enable": "enable", "ascwd_ota": "OTA", "ascwd_fb": "feedback", "ascwd_bias": "bias",
         "ascwd_dac": "DAC", "ascwd_out": "output stage"}
NAME_LAYER = (1000, 0)
MARGIN = 2.0
WIDTH = 1200

# KLayout draws texts in a bitmap font of fixed pixel size, so the picture is rendered at a coarser
# resolution, which enlarges the names by this factor.
TEXT_SCALE = 2


def main():
    path = SOURCE / f"{MACRO}.gds"
    if not path.is_file():
        sys.exit(f"picture: no layout {path.relative_to(ROOT)}, run make layout first")
    print(f"reading {path.relative_to(ROOT)}", flush=True)
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != MACRO:
        sys.exit(f"picture: {path.relative_to(ROOT)} must hold exactly one top cell named {MACRO}")
    top = tops[0]
    names = layout.layer(*NAME_LAYER)

    # drop the port texts, which would crowd the names
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    # name each leaf at its centre
    placed = set()
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in NAMES:
            sys.exit(f"picture: {MACRO} places a cell {name} that has no name in the picture")
        text = db.DText(NAMES[name], db.DTrans(instance.dbbox().center().to_v()))
        text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
        top.shapes(names).insert(text)
        placed.add(name)
    if placed != set(NAMES):
        sys.exit(f"picture: {MACRO} does not place {', '.join(sorted(set(NAMES) - placed))}")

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
    height = round(WIDTH * area.height() / area.width())
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PICTURE), WIDTH, height, 1, 1, 1 / TEXT_SCALE, area, False)
    print(f"wrote {PICTURE.relative_to(ROOT)}, {WIDTH} x {height} px, {PICTURE.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
