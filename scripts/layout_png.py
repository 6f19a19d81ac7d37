"""Generates doc/frontend_layout.png, a picture of the frontend GDS, with KLayout."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, hatch: drawn bottom up
LAYERS = [
    ((64, 20), 0x8fd18f, 1),   # nwell
    ((65, 20), 0x2e8b57, 0),   # diffusion
    ((66, 20), 0xd03030, 0),   # poly
    ((67, 20), 0x9370db, 0),   # local interconnect
    ((68, 20), 0x4169e1, 0),   # metal 1
    ((69, 20), 0xff8c00, 0),   # metal 2
    ((70, 20), 0x20b2aa, 0),   # metal 3
    ((89, 44), 0x808080, 2),   # MIM
    ((71, 20), 0xdaa520, 0),   # metal 4
    ((72, 20), 0xc71585, 0),   # metal 5
]


def render(gds, png, width=1600):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, hatch in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = hatch
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
