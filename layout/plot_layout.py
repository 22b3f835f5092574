# plot of a drawn block for doc/, from its GDS in build/gds
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mustra_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/mustra_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# implants, npc and markers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
for layer in view.each_layer():
    info = view.cellview(0).layout().get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in hidden:
        layer.visible = False
view.max_hier()
view.zoom_fit()

# the image takes the block's own aspect, with a margin
box = view.cellview(0).layout().top_cell().dbbox()
width = 1200
height = max(200, min(1200, int(width * box.height() / box.width() * 1.05)))
view.save_image(png, width, height)
