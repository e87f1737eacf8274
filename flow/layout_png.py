# flow/layout_png.py -- a picture of a cell for the datasheet.
#   klayout -zz -r flow/layout_png.py -rd gds=x.gds -rd png=x.png -rd cell=latch
# Optional: -rd width=900 -rd height=600, -rd lyp=<layer properties file>
# (colours; without one KLayout assigns its own), -rd rotate=auto|0|90.
# A cell much taller than the picture is turned by 90 degrees (rotate=auto)
# so it fills a landscape image; the script prints what it did.
import sys
import pya


def var(name, default=None):
    value = globals().get(name)
    return default if value in (None, "") else value


gds = var("gds")
png = var("png")
cell = var("cell")
if not gds or not png or not cell:
    sys.stderr.write("layout_png: need -rd gds=... -rd png=... -rd cell=...\n")
    sys.exit(1)
width = int(var("width", 900))
height = int(var("height", 600))
lyp = var("lyp")
rotate = var("rotate", "auto")

layout = pya.Layout()
layout.read(gds)
if not layout.has_cell(cell):
    sys.stderr.write("layout_png: no cell %s in %s\n" % (cell, gds))
    sys.exit(1)
top = layout.cell(cell)
# Only the named cell: drop any other top cells from the picture.
for other in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
    other.delete()

box = top.dbbox()
turn = rotate == "90" or (rotate == "auto" and box.height() > box.width()
                          and box.height() / box.width() > 1.5 * height / width)
if turn:
    top.flatten(True)
    top.transform(pya.Trans(pya.Trans.R90))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# Net labels off: on a routed cell they pile up over the devices.
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview_index = index
view.select_cell(top.cell_index(), index)
if lyp:
    view.load_layer_props(lyp)
else:
    view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print("layout_png: %s (%s, %.2f x %.2f um%s)" % (png, cell, box.width(), box.height(),
                                                  ", turned 90 deg" if turn else ""))
