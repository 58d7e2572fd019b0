import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integ1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/integ1-layout.png"
width = 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Implants, oxide, markers and vias clutter the picture at this scale
hidden = {(7, 0), (14, 0), (28, 0), (44, 0), (52, 0), (111, 0), (128, 0), (189, 0), (189, 4),
          (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0)}
layout = view.cellview(0).layout()
for layer in view.each_layer():
    if layer.layer_index() < 0:
        continue
    info = layout.get_info(layer.layer_index())
    if (info.layer, info.datatype) in hidden:
        layer.visible = False

box = layout.top_cell().dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
