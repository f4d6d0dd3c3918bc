# Routed block picture

import os
import sys

import pya

# Read the script's variables from klayout -rd
gds = globals().get("gds")
picture = globals().get("picture")
if not gds or not picture:
    print("picture: FAIL give -rd gds=FILE -rd picture=FILE")
    sys.exit(1)
if not os.path.exists(gds):
    print(f"picture: FAIL no layout {gds}")
    sys.exit(1)
properties = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp")

# Outline every instance of a library cell on a layer of its own
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
outline_layer = layout.layer(255, 1)
outlined = 0
for instance in top.each_inst():
    if instance.cell.name.startswith("burnish__"):
        box = instance.bbox()
        width = int(round(0.3 / layout.dbu))
        outer = pya.Region(box)
        top.shapes(outline_layer).insert(outer - outer.sized(-width))
        outlined += 1
if outlined == 0:
    print(f"picture: FAIL {gds} places no burnish cell at its top level")
    sys.exit(1)

# Show the cells with the platform's colours and the outlines in bright green.
# The routing above li1 is hidden, because its colours would hide the cells.
view = pya.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(properties)
routing = {68, 69, 70, 71, 72}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.source_layer in routing or (node.source_layer == 67 and node.source_datatype == 44):
        node.visible = False
    iterator.next()
node = pya.LayerPropertiesNode()
node.source = "255/1"
node.fill_color = 0x00ff00
node.frame_color = 0x00ff00
node.dither_pattern = 0
view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

# Write a square picture of the whole block
view.save_image(picture, 900, 900)
print(f"picture: wrote {picture} from {gds}, {outlined} burnish cells outlined")
