# ----------------------------------------------------------------------
# layout_png.py   picture of the drawn core for the docs
# ----------------------------------------------------------------------
# klayout -zz -rd gds=FILE -rd png=FILE -r tools/layout_png.py
import os

import pya

GDS = globals().get("gds", "build/layout/vtc_core.gds")
PNG = globals().get("png", "doc/vtc_core_layout.png")
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS = 640

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, PIXELS, PIXELS)
print(f"wrote {PNG}")
