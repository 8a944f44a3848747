# Layout picture, run inside KLayout
#
#   klayout -zz -r daylight_sense_cells/views/picture_klayout.py \
#     -rd gds=build/gds/CELL.gds -rd png=doc/images/CELL.png
#
# KLayout sets gds and png from the -rd options. The layer colours are the
# kit's layer properties, so the picture looks as the cell does in KLayout
# with the SG13G2 technology.

import os

import pya

WIDTH, HEIGHT = 800, 560

properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"no layer properties at {properties}")

# Load the layout and show every level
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
