import os
import sys

import klayout.db as db
import klayout.lay as lay

# writes doc/integrator_layout.png from the drawn integrator's GDS

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# the thick-oxide, implant and boundary layers hide the devices, so they are not drawn
hidden = {(44, 0), (14, 0), (189, 4), (111, 0), (28, 0), (52, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
view.save_image_with_options(png, 1400, 700, 0, 0, 0, db.DBox(), False)
