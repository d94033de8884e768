import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# labels and the MIM's via array only clutter a picture this small
for layer in view.each_layer():
    if layer.source_layer in (63, 129) or layer.source_datatype == 25:
        layer.visible = False

view.save_image(png, 900, 900)
