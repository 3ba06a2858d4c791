# Render a cell's GDS to a PNG with KLayout and the kit's layer colours.
#   $PYTHON_EXE doc/pictures/render.py build/gds/cccs.gds doc/pictures/cccs.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"render: no file {path}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Hide the implant, marker and text layers so that wells, diffusion, poly and metal read clearly
hidden = ("nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "text", "label", "pin", "boundary", "prBoundary", "hvi", "rpm", "urpm", "pwell", "dnwell")
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if any(word in props.name.lower() for word in hidden):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

view.save_image(png, 500, 1800)
