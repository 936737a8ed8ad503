# Layout picture
# Run as: klayout -zz -rd gds=LAYOUT.gds -rd png=PICTURE.png -r scripts/plot_layout.py
import os

import pya

print(f"plot_layout: reading {gds}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)

# Use the kit's layer colours when they are there
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)

view.max_hier()
view.zoom_fit()
box = view.box()
width = 900
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}, {width} x {height} pixels")
