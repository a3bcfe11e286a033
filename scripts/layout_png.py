# klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pair.gds -rd png=doc/layout_pair.png
import os

import klayout.db as db
import klayout.lay as lay

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
scale = 900 / max(box.width(), box.height())
width = max(100, int(scale * box.width()))
height = max(100, int(scale * box.height()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
