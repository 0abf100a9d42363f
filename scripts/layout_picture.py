"""Render a GDS layout to a small PNG for the design notes."""

import sys

import klayout.lay as lay

# LAYERS SHOWN (GDS layer, datatype, colour)
LAYERS = [
    (64, 20, 0x8080ff, "nwell"),
    (65, 20, 0x40c040, "diff"),
    (66, 20, 0xff4040, "poly"),
    (67, 20, 0xa0a0a0, "li1"),
    (68, 20, 0x4060ff, "met1"),
    (69, 20, 0xe080e0, "met2"),
    (70, 20, 0x40e0e0, "met3"),
    (71, 20, 0xe0c040, "met4"),
    (72, 20, 0x808080, "met5"),
    (89, 44, 0xff8000, "capm"),
]


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(width * box.height() / box.width() * 1.1)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
