# -----------------------------------------------------------------------------
# picture.py  PNG of the routed controller, run in KLayout batch
# -----------------------------------------------------------------------------

# klayout -zz -r flow/picture.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

import pya

WIDTH = 720
HEIGHT = 720

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Only the routing layers and the cell boundary are drawn, so that the
# picture shows the routing and stays small.
SHOWN = {"prBoundary.boundary", "met1.drawing", "via.drawing", "met2.drawing", "via2.drawing",
         "met3.drawing", "via3.drawing", "met4.drawing", "via4.drawing", "met5.drawing"}
for layer in view.each_layer():
    layer.visible = (layer.name or "").split(" ")[0] in SHOWN
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
