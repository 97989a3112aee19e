"""Render the drawn jarnic_core to a PNG (klayout -zz -r layout/render.py)."""
import os
import sys

import pya

gds = os.environ.get("GDS", "build/layout/jarnic_core.gds")
png = os.environ.get("PNG", "doc/layout_jarnic_core.png")
size = int(os.environ.get("SIZE", "1200"))
window = os.environ.get("WINDOW")

colours = {
    (64, 20): 0x6fb35a, (65, 20): 0x3a8f2e, (66, 20): 0xd94040, (67, 20): 0x8a7fd6,
    (68, 20): 0x3f7fd0, (69, 20): 0xd08a2f, (70, 20): 0x2fb8c0, (71, 20): 0xb03fc0,
    (68, 44): 0x000000, (69, 44): 0xff0000, (70, 44): 0x00a000,
}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layout = view.active_cellview().layout()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    top = layout.top_cell()
    x1, y1, x2, y2 = (v * layout.dbu for v in (top.bbox().left, top.bbox().bottom, top.bbox().right, top.bbox().top))
height = max(1, int(size * (y2 - y1) / (x2 - x1)))
view.save_image_with_options(png, size, height, 0, 0, 0, pya.DBox(x1, y1, x2, y2), False)
print(f"{png}: {size} x {height}")
sys.exit(0)
