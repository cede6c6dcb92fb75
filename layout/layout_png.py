# Renders the four drawn blocks side by side for the datasheet; run by `make layout_png` as
# klayout -zz -r layout/layout_png.py -rd png=doc/layout.png -rd gds="A.gds B.gds ..."
import os
import pya

GAP_UM = 20.0
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# BLOCKS IN A ROW
layout = pya.Layout()
top = layout.create_cell("javal_blocks")
x = 0.0
for path in gds.split():
    block = pya.Layout()
    block.read(path)
    source = block.top_cell()
    target = layout.create_cell(source.name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

# IMAGE
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 500)
