import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tia_core_layout.png"
longest = 700  # pixels on the longer side

# LAYERS SHOWN
# GDS layer, datatype, fill colour, dither pattern
layers = [
    (64, 20, 0x9cb0c8, 1),   # nwell
    (65, 20, 0x3fa34d, 1),   # diffusion
    (65, 44, 0x2f7f3a, 0),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (66, 13, 0x8a3aa8, 5),   # poly resistor marker
    (67, 20, 0x7a5c3a, 1),   # local interconnect
    (68, 20, 0x3a6fd8, 2),   # metal1
    (69, 20, 0xd89c2a, 3),   # metal2
    (70, 20, 0x2ab3b3, 4),   # metal3
    (71, 20, 0xb04a9c, 2),   # metal4
    (72, 20, 0xe07b39, 4),   # metal5
    (89, 44, 0xe0e0e0, 9),   # MIM top plate
    (83, 44, 0x000000, 0),   # text
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(gds, False)
view.max_hier()

for layer, datatype, colour, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
if box.height() > box.width():
    width, height = int(longest * box.width() / box.height()), longest
else:
    width, height = longest, int(longest * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
