# ---------------------------------------------------------------------------
# plot.py : PNG of the routed remcdr_ctrl
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r flow/plot.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya

WIDTH_PX = 800

# Routing metals and the power grid only. Metal1 and the fill shapes
# (datatype 22) are left out because they hide the wiring.
SHOWN = {(10, 0): "#1f77b4", (30, 0): "#d62728", (50, 0): "#2ca02c",
         (67, 0): "#9467bd", (126, 0): "#ff7f0e", (134, 0): "#8c564b"}

names = globals()
if "gds" not in names or "png" not in names:
    sys.exit("plot.py needs -rd gds=... -rd png=...")
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout {gds}")

view = pya.LayoutView()
view.load_layout(gds, False)
layout = view.active_cellview().layout()
view.clear_layers()

for (layer, datatype), colour in SHOWN.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        sys.exit(f"plot.py: layer {layer}/{datatype} is not in {gds}")
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height_px = max(200, round(WIDTH_PX * box.height() / box.width()))
view.save_image(png, WIDTH_PX, height_px)
print(f"wrote {png} ({WIDTH_PX} x {height_px})")
