# Generates doc/caparray.png from build/gds/caparray.gds; run after make layout
import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "caparray.gds")
png = os.path.join(root, "doc", "caparray.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 560)
print(f"wrote {png}")
