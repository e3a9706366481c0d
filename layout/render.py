"""Render a drawn core's GDS to a PNG with the kit's layer colours.

Usage: python3 layout/render.py build/layout/lna.gds doc/layout_lna.png
(any Python with the klayout module, such as $PYTHON_EXE)
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Keep the drawing layers that a reader follows; markers and fill hide them
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (14, 0), (128, 0)}
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in shown
view.update_content()

view.save_image(png, 900, 720)
