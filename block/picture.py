# Draw a block's GDS into a PNG with the platform's layer colours.
# Usage: klayout -zz -rd gds=BLOCK.gds -rd png=BLOCK.png -rd lyp=LAYERS.lyp -r block/picture.py

import sys

import pya

for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.exit(f"picture.py: -rd {name}=... is missing")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 900)
