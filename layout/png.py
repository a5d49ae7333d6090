# klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd lyp=sg13g2.lyp -rd w=1600 -r layout/png.py
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
opt = pya.SaveImageOptions() if hasattr(pya, "SaveImageOptions") else None
W = int(globals().get("w", 1600))
bb = view.active_cellview().cell.dbbox()
H = max(200, int(W * bb.height() / max(bb.width(), 1e-3)))
view.save_image(png, W, H)
