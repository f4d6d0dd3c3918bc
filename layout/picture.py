# Library picture

import os
import sys

import pya

# Read the script's variables from klayout -rd
folder = globals().get("gds_folder")
names = (globals().get("cells") or "").split()
picture = globals().get("picture")
if not folder or not names or not picture:
    print("picture: FAIL give -rd gds_folder=FOLDER -rd cells='CELL ...' -rd picture=FILE")
    sys.exit(1)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.exists(properties):
    print(f"picture: FAIL no layer properties {properties}")
    sys.exit(1)

# Read every cell into one layout
layout = pya.Layout()
for name in names:
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.exists(path):
        print(f"picture: FAIL no layout {path}")
        sys.exit(1)
    layout.read(path)
    if layout.cell(name) is None:
        print(f"picture: FAIL {path} holds no cell {name}")
        sys.exit(1)

# Place the cells side by side, 1 um apart, each with its name below it
label_layer = layout.layer(255, 0)
top = layout.create_cell("burnish_library")
text = pya.TextGenerator.default_generator()
gap = int(round(1.0 / layout.dbu))
x = 0
for name in names:
    cell = layout.cell(name)
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, 0)))
    label = text.text(name.replace("burnish__", ""), layout.dbu, 0.5)
    label_box = label.bbox()
    top.shapes(label_layer).insert(label.moved(x - label_box.left, -int(round(1.2 / layout.dbu))))
    x += max(box.width(), label_box.width()) + gap

# Show the cells with the kit's colours and the names in black
view = pya.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(properties)
node = pya.LayerPropertiesNode()
node.source = "255/0"
node.fill_color = 0x000000
node.frame_color = 0x000000
node.dither_pattern = 0
view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Write a wide picture of the whole library
box = top.bbox()
width = 1800
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image(picture, width, height)
print(f"picture: wrote {picture} with {len(names)} cells")
