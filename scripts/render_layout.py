#!/usr/bin/env python3
# python3 scripts/render_layout.py build/gds/CELL.gds CELL doc/CELL.png [width_px]
# a picture of a built layout for the manual: diffusion, poly, local
# interconnect, metal 1 to 4 and the MiM plate, each in a flat colour with an
# outline, drawn by KLayout's layout view from the GDS that the build wrote

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, fill colour and stipple (0 solid, 1 clear)
LAYERS = [
    ("nwell", 64, 20, 0xb0c4de, 1),
    ("diff", 65, 20, 0x2e8b57, 0),
    ("tap", 65, 44, 0x6b8e23, 0),
    ("poly", 66, 20, 0xd22d2d, 0),
    ("res", 66, 13, 0xff8c00, 0),
    ("li1", 67, 20, 0x9370db, 0),
    ("met1", 68, 20, 0x4169e1, 0),
    ("met2", 69, 20, 0xff69b4, 0),
    ("met3", 70, 20, 0x20b2aa, 0),
    ("capm", 89, 44, 0x8b4513, 0),
    ("met4", 71, 20, 0xdaa520, 0),
]


def main(arguments):
    if len(arguments) not in (3, 4):
        sys.exit("usage: render_layout.py GDS CELL PNG [width_px]")
    gds, cell, png = Path(arguments[0]), arguments[1], Path(arguments[2])
    width = int(arguments[3]) if len(arguments) == 4 else 1200
    if not gds.is_file():
        sys.exit(f"render_layout: no GDS file {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"render_layout: {gds} has no cell {cell}")
    view.cellview(index).cell = top
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}, {width} x {height} px, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
