"""The drawn pa_core as a small PNG, in the kit's layer colours: png.py GDS PNG"""

import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 900)
