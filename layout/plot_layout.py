# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sense_core_layout.png"
width = int(os.environ.get("PLOT_WIDTH", "540"))
region = os.environ.get("PLOT_REGION")

# Layers to show, GDS layer and datatype with a colour
shown = [
    ((64, 20), 0x9ec5ff, "nwell"),
    ((65, 20), 0x4caf50, "diff"),
    ((66, 20), 0xe53935, "poly"),
    ((67, 20), 0x8e24aa, "li1"),
    ((68, 20), 0x1e88e5, "met1"),
    ((69, 20), 0xfb8c00, "met2"),
    ((70, 20), 0x00897b, "met3"),
    ((71, 20), 0x6d4c41, "met4"),
    ((89, 44), 0xfdd835, "capm"),
]

print(f"plot: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in shown:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if name in ("nwell", "capm") else 5
    props.transparent = True
    props.name = name
    view.insert_layer(view.end_layers(), props)

top = view.cellview(index).layout().top_cell()
box = top.dbbox()
if region:
    x1, y1, x2, y2 = map(float, region.split(","))
    box = db.DBox(x1, y1, x2, y2)
height = int(width * box.height() / box.width())

# Save the picture
view.zoom_box(box)
view.save_image(png, width, height)
print(f"plot: wrote {png}, {width} x {height} px, {os.path.getsize(png)} bytes")
