# doc/layout.png: the drawn blocks side by side, from their GDS
import os

import pya

WIDTH = 1200
HEIGHT = 460
SPACE = 10.0

# the paths and out come from klayout's -rd options
paths = {"bias_ref": bias_ref, "bias_mirror": bias_mirror, "filter": filter}  # noqa: F821
for path in paths.values():
    if not os.path.exists(path):
        raise SystemExit(f"{path} missing")

layout = pya.Layout()
layout.dbu = 0.001
picture = layout.create_cell("picture")
x = 0.0
for name, path in paths.items():
    source = pya.Layout()
    source.read(path)
    top = source.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    box = cell.dbbox()
    shift = pya.DTrans(x - box.left, -box.bottom)
    picture.insert(pya.DCellInstArray(cell.cell_index(), shift))
    x += box.width() + SPACE

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("picture")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)  # noqa: F821
