# Picture of a built GDS for the documentation
#
# klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/picture.py

import os
import sys

import pya

HEIGHT = 1000
# Drawn layers only, because the kit's marker layers (HeatTrans, Substrate, nBuLay) hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0), (14, 0)}

source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    sys.exit("picture: give -rd gds=IN.gds -rd png=OUT.png")
if not os.path.exists(source):
    sys.exit(f"picture: {source} is missing")

view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
layout = view.cellview(0).layout()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = layout.top_cell().bbox()
width = max(200, int(HEIGHT * box.width() / box.height()) + 40)
view.save_image(target, width, HEIGHT)
print(f"picture: {target} from {source}")
