"""Layout picture, run inside KLayout."""

import os

import pya

WIDTH, HEIGHT = 800, 560

properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"no layer properties at {properties}")

# Load the layout and show every level
# KLayout sets gds and png from its -rd options.
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write the picture
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
