# Picture of a built cell for the design notes: klayout -zz -r layout/snapshot.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

LAYERS_FILE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)  # noqa: F821, set by -rd
view.load_layer_props(LAYERS_FILE)
view.max_hier()

# implants and markers hide the devices, so only drawn conductors and cuts are shown
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (36, 0), (128, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.zoom_fit()
view.save_image_with_options(png, 1000, 700, 0, 0, 0, pya.DBox(), False)  # noqa: F821
