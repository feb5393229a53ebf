"""Draw the DCO core's GDS into doc/plots/dco_core_layout.png."""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/dco_core.gds"
PNG = "doc/plots/dco_core_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# drawing layers kept in the picture: diffusion, poly, local interconnect, metals, MIM, poly resistor
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (66, 13)}

view = lay.LayoutView()
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, LAYERS, True)
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
height = 1600
width = int(height * box.width() / box.height())
view.save_image(PNG, width, height)
print(f"{PNG}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
