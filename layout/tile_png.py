# Generator of doc/sigtag_tile.png: draws build/layout/sigtag_tile.gds with KLayout (make tile-png)
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Implants, well outlines and marker layers hide the devices at this size.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.zoom_fit()
view.save_image_with_options(png, 900, 840, 0, 0, 0, db.DBox(), False)
