# Run with: klayout -zz -r scripts/plot_layout.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
png = os.path.join(root, "doc", "plots", "core_layout.png")

# LEAVES
# The core stands on the left, the comparator and the bias generator stacked to its right.
CORE = "mdac_core"
BESIDE = ["comparator", "bias"]
SPACE = 20.0  # um between leaves

layout = pya.Layout()
for name in [CORE] + BESIDE:
    layout.read(os.path.join(root, "build", "gds", name + ".gds"))
plot = layout.create_cell("plot")


def place(name, x, y):
    cell = layout.cell(name)
    box = cell.dbbox()
    plot.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.bottom)))
    return box


core = place(CORE, 0.0, 0.0)
y = core.height()
for name in BESIDE:
    height = layout.cell(name).dbbox().height()
    y -= height
    place(name, core.width() + SPACE, y)
    y -= SPACE

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = plot
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1100, 1100)
