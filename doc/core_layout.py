# Draws doc/core_layout.png from the GDS that make layout writes:
#   $PYTHON_EXE doc/core_layout.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cells = ["tafmon_comparator", "tafmon_bias"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# both cells side by side, 10 um apart, in one top cell
layout = db.Layout()
top = layout.create_cell("tafmon_core")
x = 0
for name in cells:
    path = os.path.join(root, "build", "layout", name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"core_layout: {path} is missing, run make layout first")
    part = db.Layout()
    part.read(path)
    source = part.cell(name)
    if source is None:
        sys.exit(f"core_layout: {path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    x += box.width() + 10

merged = os.path.join(root, "build", "layout", "tafmon_core.gds")
layout.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(merged, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "core_layout.png"), 800, 400)
print("core_layout: wrote doc/core_layout.png")
