# block/signoff/png.py -- picture of the routed block (KLayout, batch):
#   klayout -zz -rd gds=<6_final.gds> -rd lyp=<layer properties> -rd out=<png> -rd top=acc8 -r block/signoff/png.py
# Draws all layers of the merged GDS, cells flattened, at about 20 px/um (max 1600 px wide).
import pya, sys
for k in ("gds", "lyp", "out", "top"):
    if k not in globals():
        print(f"FAIL png bad input: -rd {k}=... missing"); sys.exit(2)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
cv = view.active_cellview()
ly = cv.layout()
if not ly.has_cell(top):
    print(f"FAIL png bad input: cell {top} not in {gds}"); sys.exit(2)
cv.cell = ly.cell(top)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bb = cv.cell.dbbox()
w = min(1600, int(bb.width() * 20)); h = int(w * bb.height() / bb.width())
view.zoom_box(bb)
view.save_image(out, w, h)
print(f"PNG {out} {w}x{h}")
