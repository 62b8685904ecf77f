# Writes a PNG of a GDS with the kit's layer colours.
# klayout -zz -r layout/picture.py -rd gds=build/gds/comparator.gds -rd png=doc/comparator_layout.png

import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
SIZE = int(globals().get("pixels", "900"))

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, SIZE, SIZE)
