# ----------------------------------------------------------------------------
# layout_png.py   layout snapshot for the datasheets, klayout -zz
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -r doc/layout_png.py

import os

import pya

WIDTH  = 1600    # pixels
HEIGHT = 760

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
