# ==============================================================================
# plot.py    picture of the column slice layout
# ==============================================================================
# Run with klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/plot.py.

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# drawing layers only, to keep the picture readable
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    properties.visible = properties.source.split("@")[0] in SHOWN
    view.set_layer_properties(node, properties)
    node.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 300, 1400)
