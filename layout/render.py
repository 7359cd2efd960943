#!/usr/bin/env python3
"""PNG of a GDS in the kit's layer colours: render.py IN.gds OUT.png."""

import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (79, 20), (89, 44)}


def render(gds, png, pixels=1000):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    box = view.cellview(0).layout().top_cell().dbbox()
    width, height = (pixels, round(pixels * box.height() / box.width())) if box.width() >= box.height() \
        else (round(pixels * box.width() / box.height()), pixels)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(*sys.argv[1:3])
