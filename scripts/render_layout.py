# Layout picture from a GDS
#
# klayout -zz -rd gds_in=build/gds/CELL.gds -rd png_out=doc/images/CELL.png -r scripts/render_layout.py

import os
import sys

import pya

# read the arguments
try:
    gds_in = gds_in  # noqa: F821 (given by klayout -rd)
    png_out = png_out  # noqa: F821
except NameError:
    sys.exit("render_layout: give -rd gds_in=FILE -rd png_out=FILE")
width = int(globals().get("width", 900))
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                           "sky130A.lyp")
for path in (gds_in, layer_props):
    if not os.path.isfile(path):
        sys.exit(f"render_layout: no file {path}")

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds_in, True)
view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# write the picture with the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image(png_out, width, height)
if not os.path.isfile(png_out):
    sys.exit(f"render_layout: klayout wrote no {png_out}")
print(f"render_layout: wrote {png_out} ({width} x {height})")
