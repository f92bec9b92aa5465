# Layout picture of one drawn block: klayout -zz -rd cell=ermlc_NAME -rd png=doc/NAME_layout.png -r layout/png.py
import os
import sys

import pya

try:
    CELL, PNG = cell, png  # noqa: F821, given by klayout -rd
except NameError:
    sys.exit("usage: klayout -zz -rd cell=ermlc_NAME -rd png=doc/NAME_layout.png -r layout/png.py")
GDS = f"build/layout/{CELL}.gds"
WIDTH = 640

# drawn layers shown, bottom first: name, layer, datatype, colour
LAYERS = [
    ("nwell", 64, 20, 0x8c8c8c),
    ("diff", 65, 20, 0x2ca02c),
    ("tap", 65, 44, 0x98df8a),
    ("poly", 66, 20, 0xd62728),
    ("li", 67, 20, 0x9467bd),
    ("met1", 68, 20, 0x1f77b4),
    ("met2", 69, 20, 0xff7f0e),
    ("met3", 70, 20, 0x17becf),
    ("capm", 89, 44, 0xe377c2),
    ("met4", 71, 20, 0xbcbd22),
]

if not os.path.exists(GDS):
    sys.exit(f"missing {GDS}: run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# draw the chosen layers only, half transparent
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(2.0, 2.0))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG}: {WIDTH} x {height} px, {os.path.getsize(PNG)} bytes")
