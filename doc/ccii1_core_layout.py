"""Generates doc/ccii1_core_layout.png, a plot of the drawn core from build/layout/ccii1_core.gds.

    klayout -zz -r doc/ccii1_core_layout.py [-rd gds=... -rd png=... -rd width=...]
"""

import pya

gds = globals().get("gds", "build/layout/ccii1_core.gds")
png = globals().get("png", "doc/ccii1_core_layout.png")
width = int(globals().get("width", 1600))

# GDS layer, colour, stipple (-1 for an outline only)
LAYERS = [
    ((64, 20), 0x80c0ff, 5, "nwell"),
    ((65, 20), 0x00a000, 1, "diff"),
    ((65, 44), 0xffb000, 1, "tap"),
    ((66, 20), 0xe00000, 1, "poly"),
    ((66, 13), 0xff8000, 1, "poly resistor"),
    ((67, 20), 0x9040d0, 2, "li"),
    ((68, 20), 0x2060ff, 3, "met1"),
    ((69, 20), 0xd000d0, 4, "met2"),
    ((70, 20), 0x00c0c0, 5, "met3"),
    ((89, 44), 0x806000, 6, "capm"),
    ((71, 20), 0x808080, 7, "met4"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, stipple, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
layout = view.cellview(index).layout()
box = layout.top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
