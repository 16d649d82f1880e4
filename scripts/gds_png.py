# KLayout script (klayout -zz -r scripts/gds_png.py -rd gds=... -rd png=... -rd lyp=...):
# a PNG of a layout with the kit's layer colours, for people to look at.
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
w = int(width) if "width" in globals() else 1600
h = max(200, int(w * box.height() / max(box.width(), 1e-3)))
view.zoom_box(box.enlarged(0.2, 0.2))
view.save_image(png, w, h)
