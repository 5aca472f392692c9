# Generates doc/ug_shunt_layout.png from build/gds/ug_shunt.gds.
import os

import klayout.lay as lay

KLAYOUT = os.environ["KLAYOUT_PATH"]

view = lay.LayoutView()
view.load_layout("build/gds/ug_shunt.gds")
view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
view.max_hier()

# The MIM's no-extraction marker would hide the plates
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if node.source_datatype == 28:
        node.visible = False
    layer.next()

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("grid-visible", "false")
view.save_image("doc/ug_shunt_layout.png", 720, 800)
