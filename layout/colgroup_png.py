# Altsen column group picture
# Generates doc/colgroup_layout.png from the built GDS (make layout-png).
import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("COLGROUP_GDS", "build/layout/colgroup.gds")
PNG = os.environ.get("COLGROUP_PNG", "doc/colgroup_layout.png")

# Layers shown, drawing order and colour: (layer, datatype, colour, dither pattern)
SHOWN = [
    (31, 0, 0x9ec3a8, 1), (1, 0, 0x00a000, 0), (5, 0, 0xd02020, 0), (8, 0, 0x2040ff, 9),
    (10, 0, 0xb0a000, 5), (30, 0, 0xc000c0, 5), (50, 0, 0xff8000, 5), (67, 0, 0x008080, 5),
]

# Load the layout, and show a few layers only
view = lay.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for number, datatype, colour, pattern in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = properties.frame_color = 0xff000000 | colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a picture as wide as the block is long
box = view.active_cellview().layout().top_cell().dbbox()
width = 1600
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image_with_options(PNG, width, height, 0, 0, 0, db.DBox(), False)
print(f"colgroup_png: {PNG} ({width} x {height} px, {os.path.getsize(PNG) // 1024} KB)")
