# ------------------------------------------------------------------------------
# layout_picture.py  datasheet picture of the drawn core
# ------------------------------------------------------------------------------
# klayout -zz -r scripts/layout_picture.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 624)
