# ----------------------------------------------------------------------------
# plot.py                  PNG of a GDS with the kit's layer colours
# ----------------------------------------------------------------------------

# Run as klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG -rd lyp=LYP

import pya

WIDTH = 1200

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(index).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
view.resize(WIDTH, height)
view.zoom_box(box)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, WIDTH, height)
