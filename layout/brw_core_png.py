# ----------------------------------------------------------------------------
# brw_core_png.py  picture of the core layout from its GDS
# ----------------------------------------------------------------------------

import os
import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
box = view.cellview(0).layout().top_cell().dbbox()
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
scale = 16  # pixels per um, so that the picture grows with the core
view.save_image(png, round(scale * box.width()), round(scale * box.height()))
