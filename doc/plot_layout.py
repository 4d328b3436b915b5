# =============================================================================
# plot_layout.py  layout plot of a GDS cell
# =============================================================================

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(120, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
