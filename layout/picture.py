# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Read the arguments
if len(sys.argv) != 3:
    sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
source, target = sys.argv[1:]
print(f"picture: reading {source}")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Hide the implant, marker and label layers that cover the devices
hidden = {(64, 20), (64, 5), (64, 16), (64, 59), (93, 44), (94, 20), (95, 20), (81, 4), (75, 20), (125, 20), (86, 20),
          (66, 13), (66, 15), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5), (235, 4), (236, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

# Save a small picture with the layout's own proportions
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
width = 900
height = int(width * box.height() / box.width()) + 40
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
print(f"picture: wrote {target} ({os.path.getsize(target)} bytes)")
