# Picture of a built GDS with the kit's layer colours.
# klayout -zz -r layout/png.py -rd gds=build/gds/bias.gds -rd png=doc/img/bias_layout.png [-rd width=900]
import os

import pya

width = int(globals().get("width", "900"))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# labels and markers only clutter a small picture
for props in view.each_layer():
    if props.source_datatype not in (0,) or props.source_layer in (63, 51, 40, 52, 128, 111, 26):
        props.visible = False

view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
