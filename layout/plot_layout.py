"""Draw a layout as a small PNG with the PDK's layer colours."""
import os
import sys

import klayout.lay as lay

gds_path, png_path = sys.argv[1:3]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with every level of the hierarchy shown
view = lay.LayoutView()
view.load_layout(gds_path, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Hide the markers and fills that only clutter the picture
hidden = {"EXTBlock", "PolyRes", "TEXT", "Substrate", "pSD", "nSD", "SalBlock", "ThickGateOx"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(name in node.name for name in hidden):
        node.visible = False
    iterator.next()

view.save_image(png_path, 900, 900)
print(f"{png_path}: {os.path.getsize(png_path) // 1024} kB from {gds_path}")
