# KLayout batch script (pya): render one GDS cell to a PNG.
# Run by knit_regs.views.render:  klayout -zz -r render_png.py -rd gds=.. -rd top=.. -rd png=.. -rd lyp=.. -rd width=.. [-rd box=x1,y1,x2,y2]
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.1")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)
ly = view.cellview(idx).layout()
cell = ly.cell(top)
if cell is None:
    raise RuntimeError("no cell %r in %s" % (top, gds))
view.select_cell(cell.cell_index(), idx)
view.max_hier_levels = 99
view.min_hier_levels = 0
view.expand_layer_properties()
bbox = cell.dbbox()
try:
    box  # optional window "x1,y1,x2,y2" in um
except NameError:
    box = ""
if box:
    bbox = pya.DBox(*[float(v) for v in box.split(",")])
    view.zoom_box(bbox)
else:
    view.zoom_fit()
w = int(width)
h = max(1, int(round(w * bbox.height() / bbox.width() * 1.05))) if bbox.width() > 0 else w
view.save_image(png, w, h)
