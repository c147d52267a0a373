# Draws one block's layout picture in doc/ from the GDS that `make layout` writes.
import sys

import klayout.db as db
import klayout.lay as lay

gds, layers, png = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# DRAWN LAYERS ONLY
shown = {"nwell", "dnwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
         "met3", "via3", "met4", "capm", "rpm"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    base, _, purpose = properties.name.split(" ")[0].partition(".")
    properties.visible = base in shown and purpose == "drawing"
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 960)
