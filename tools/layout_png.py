import os
import sys

import pya

gds, png = os.environ["LAYOUT_GDS"], os.environ["LAYOUT_PNG"]
if not os.path.exists(gds):
    sys.exit(f"layout_png.py: no layout {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
width, height = os.environ.get("LAYOUT_SIZE", "900x1200").split("x")
view.save_image(png, int(width), int(height))
