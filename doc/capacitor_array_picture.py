# ======================================================================
# capacitor_array_picture.py  PNG of the drawn capacitor array
# ======================================================================
"""Renders the array's GDS with the kit's layer colours.

Usage: capacitor_array_picture.py LAYOUT.gds PICTURE.png
Run with the Python that carries the klayout module ($PYTHON_EXE).
"""

import os
import sys

import klayout.lay as lay

source, picture = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# labels and pins would hide the units at this scale
for layer in view.each_layer():
    if layer.source_datatype in (5, 16):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(picture, 900, 1300)
