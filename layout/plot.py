"""Draws a GDS file to a PNG with the PDK's KLayout layer colours."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1100)
