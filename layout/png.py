# Writes doc/vga1_layout.png, a generated picture of build/layout/vga1.gds; do not edit the PNG.
# Run from the project's root after make layout: klayout -zz -r layout/png.py
import os
import pya

GDS = "build/layout/vga1.gds"
PNG = "doc/vga1_layout.png"
WIDTH = 800

# active, poly, Metal1 to Metal5, TopMetal1 and MIM
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(GDS, False)
box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(PNG, WIDTH, height)
