# Picture of a GDS for the docs, with the kit's layer colours:
#   klayout -b -r scripts/layout_png.py -rd gds=build/gds/vco_core.gds -rd png=doc/vco_core_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 1000)
