import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"

source, target = sys.argv[1], sys.argv[2]
height = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(KIT + "/tech/sg13g2.lyp")
view.max_hier()
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")

# Fill and implant layers hide the devices at this scale
for layer in view.each_layer():
    if layer.source_layer in (7, 14, 44, 28, 40) or layer.source_datatype not in (0,):
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
width = int(height * box.width() / box.height())
view.save_image_with_options(target, width, height, 0, 2, 0, box, False)
