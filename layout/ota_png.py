# ----------------------------------------------------------------------------
# ota_png.py  generates layout/ota.png from the built ota GDS
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "layout/ota.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1000, 1000)
