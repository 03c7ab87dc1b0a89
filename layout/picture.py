import os

import klayout.lay as lay

source = globals().get("source", "build/multiplier.gds")
output = globals().get("output", "doc/multiplier_layout.png")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# no text, cell frames or grid, so the drawing reads at this size
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")

# 900 pixels wide, as tall as the block's shape asks within 200 to 900
box = view.cellview(0).layout().top_cell().dbbox()
height = int(min(max(900 * box.height() / box.width(), 200), 900))
view.save_image(output, 900, height)
