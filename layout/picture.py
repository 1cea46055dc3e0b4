# ==============================================================================
# picture.py  --  small PNG of the drawn core for the docs
# ==============================================================================
# Run as: klayout -zz -rd input=GDS -rd output=PNG -r layout/picture.py

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 900, 700

view = pya.LayoutView()
view.load_layout(input, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(output, WIDTH, HEIGHT)
