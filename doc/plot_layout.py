import sys

import klayout.db as db
import klayout.lay as lay

# layers drawn, bottom first, with their fill colours
LAYERS = [
    ((31, 0), 0x9fc5e8), ((1, 0), 0x6aa84f), ((5, 0), 0xcc0000), ((8, 0), 0x3d85c6),
    ((128, 0), 0x999999), ((10, 0), 0xb4a7d6), ((30, 0), 0xe69138), ((67, 0), 0x76a5af),
    ((36, 0), 0xf1c232), ((126, 0), 0xa64d79),
]

cell, image = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", False)
view.clear_layers()
for (number, datatype), colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 2
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(image, 900, 800)
