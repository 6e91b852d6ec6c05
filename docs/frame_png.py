# Render a layout to PNG with the kit's layer colours (KLayout, batch):
#   klayout -b -r docs/frame_png.py -rd gds=<gds> -rd out=<png> [-rd w=600 -rd h=900]
import os, pya
w = int(globals().get("w", 600)); h = int(globals().get("h", 900))
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.max_hier()
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
lv.load_layer_props(lyp)
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
lv.save_image(out, w, h)
