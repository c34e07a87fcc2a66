# Picture of the routed controller: klayout -zz -r flow/layout_plot.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/ihp-sg13g2/sg13g2.lyp")

# diffusion, poly, Metal1 to Metal5, TopMetal1 and TopMetal2, and the vias between them
SHOWN = {(1, 0), (5, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)}


def fail(message):
    print(f"layout_plot: {message}", file=sys.stderr)
    sys.exit(1)


gds_path = globals().get("gds")
png_path = globals().get("png")
if not gds_path or not png_path:
    fail("give -rd gds=GDS -rd png=PNG")
if not os.path.isfile(gds_path):
    fail(f"no GDS at {gds_path}")
if not os.path.isfile(LAYER_PROPERTIES):
    fail(f"no layer properties at {LAYER_PROPERTIES}")

view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

layout = view.cellview(0).layout()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    index = node.layer_index()
    info = layout.get_info(index) if index >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png_path, 800, 800)
