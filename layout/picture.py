import os

import pya

# cell is given on the command line with -rd cell=NAME
layout_file = f"build/layout/{cell}.gds"
picture_file = f"doc/plots/layout_{cell}.png"
longest_side = 800

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(layout_file, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
scale = longest_side / max(box.width(), box.height())
view.save_image(picture_file, round(box.width() * scale), round(box.height() * scale))
