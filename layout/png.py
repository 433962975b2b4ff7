import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 900
view.save_image(png, width, int(width * box.height() / box.width()))
