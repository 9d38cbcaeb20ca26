#!/usr/bin/env python3
import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# wells and implants hide the devices at this scale
hidden = ("nwell.", "pwell.", "nsdm.", "psdm.", "hvtp.", "lvtn.", "areaid.", "npc.", "licon1.")
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.name.startswith(hidden):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

if not view.save_image(png, 1400, 600):
    sys.exit("layout_plot: no image written")
