# Draw a block's or a cell's GDS into a PNG with the platform's layer colours.
# Usage: klayout -zz -rd gds=FILE.gds -rd png=FILE.png -rd lyp=LAYERS.lyp [-rd width=1600 -rd height=900] -r block/picture.py

import sys

import pya


def fail(message):
    # KLayout exits with 0 on sys.exit("text"), so the message is written and the code given.
    sys.stderr.write(f"picture.py: {message}\n")
    sys.exit(1)


for name in ("gds", "png", "lyp"):
    if name not in globals():
        fail(f"-rd {name}=... is missing")

# Image size in pixels
size = []
for name, default in (("width", "1600"), ("height", "900")):
    text = globals().get(name, default)
    if not text.isdigit() or int(text) == 0:
        fail(f"{name} {text} is not a whole number of pixels")
    size.append(int(text))

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, *size)
