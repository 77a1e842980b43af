# ------------------------------------------------------------------------------
# plot_layout.py    Core layout from the GDS to PNG
# ------------------------------------------------------------------------------
# usage: plot_layout.py GDS PNG [WIDTH]

import os
import sys

import klayout.lay as lay

gds_path, png_path = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds_path, True)
view.load_layer_props(colours)
view.max_hier()

# drawn layers only, with a solid fill, because the kit's stipples turn to
# grey noise at this scale
SHOWN = {"Activ", "GatPoly", "NWell", "nBuLay", "Metal1", "Metal2", "Metal3", "Metal4",
         "Metal5", "TopMetal1", "MIM", "PolyRes"}
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current().dup()
    name, _, purpose = properties.name.partition(".")
    properties.visible = name in SHOWN and purpose == "drawing"
    properties.dither_pattern = 0
    properties.transparent = False
    view.set_layer_properties(entry, properties)
    entry.next()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png_path, width, height, 1, 1, 0, box, False)
