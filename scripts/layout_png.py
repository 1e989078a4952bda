# Layout picture
#
# Writes doc/prescaler_layout.png, a generated file, from build/layout/prescaler.gds:
#   make layout
#   klayout -zz -r scripts/layout_png.py
# Override the files with -rd gds=... -rd png=...

import os

import pya

gds = globals().get("gds", "build/layout/prescaler.gds")
png = globals().get("png", "doc/prescaler_layout.png")
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 800

if not os.path.isfile(gds):
    raise SystemExit(f"layout_png: no {gds}, run make layout first")

# Load the layout with the kit's colours
print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Show the active layers and the routing only
shown = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing", "li1.drawing",
         "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing", "met1.label", "met2.label"}
for layer in view.each_layer():
    layer.visible = (layer.name or "").split(" - ")[0] in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"layout_png: wrote {png} ({width} x {height}, {os.path.getsize(png)} bytes)")
