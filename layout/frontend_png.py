# Layout picture

import os
import sys

import pya

gds = os.environ.get("GDS", "build/gds/frontend.gds")
png = os.environ.get("PNG", "doc/frontend_layout.png")
size = int(os.environ.get("SIZE", "900"))
height = int(os.environ.get("HEIGHT", size))

# draw every layer with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

print(f"writing {png}")
view.save_image(png, size, height)
sys.exit(0)
