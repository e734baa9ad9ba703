# ---------------------------------------------------------------------------
# plot.py : PNG of a layout in the kit's layer colours
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG [-rd width=PX]
# [-rd layers=10,30,...] with KLAYOUT_PATH at the kit's klayout folder.
import os
import sys

import pya

# Metals, vias and the MIM only, because the device layers hide the wiring
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (19, 0), (29, 0),
         (49, 0), (66, 0), (36, 0)}

names = globals()
if "gds" not in names or "png" not in names:
    sys.exit("plot.py needs -rd gds=... -rd png=...")
try:
    WIDTH_PX = int(names.get("width", 2400))
    if "layers" in names:
        SHOWN = {(int(layer), 0) for layer in names["layers"].split(",")}
except ValueError:
    sys.exit("plot.py: width and layers must be whole numbers")
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"plot.py: no layer properties {properties}")
view.load_layer_props(properties)

# Hide what is not listed
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height_px = max(200, round(WIDTH_PX * box.height() / box.width()))
view.save_image(png, WIDTH_PX, height_px)
print(f"wrote {png} ({WIDTH_PX} x {height_px})")
