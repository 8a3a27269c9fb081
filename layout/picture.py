# ------------------------------------------------------------------------------
# picture.py  PNG of the drawn zero-current core cells
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/picture.py -rd gds=build/gds -rd png=OUT.png
import os

import pya

folder = globals().get("gds", "build/gds")
output = globals().get("png", "doc/zcs_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                          "klayout", "tech", "sky130A.lyp")

# the four cells stacked, from the rail switch at the bottom
layout = pya.Layout()
top = layout.create_cell("zcs_core_view")
y = 0.0
width = 0.0
for name in ("rail_switch", "sample_latch", "zero_current_comparator", "trim_dac"):
    part = pya.Layout()
    part.read(os.path.join(folder, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(),
                                  pya.DTrans(pya.DVector(-box.left, y - box.bottom))))
    y += box.height() + 10.0
    width = max(width, box.width())

view = pya.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = "zcs_core_view"
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(output, 1600, int(1600*y/width))
