# Run with: klayout -zz -r scripts/plot_layout.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "mdac_core.gds")
png = os.path.join(root, "doc", "plots", "core_layout.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1100)
