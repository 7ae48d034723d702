# PNG of a GDS layout, 800 px wide, for the documents
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(source, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
width = 800
height = max(200, int(width * box.height() / box.width()))
view.save_image(picture, width, height)
print(f"{picture}: {width} x {height} px")
