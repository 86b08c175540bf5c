"""Render a drawn cell to a small PNG: $PYTHON_EXE doc/render_layout.py [CELL or GDS [PNG]] [--size W H]

A cell name reads build/layout/CELL.gds and writes doc/CELL_layout.png. Without
arguments it renders the DAC core. The pixel is square:
$PYTHON_EXE doc/render_layout.py emedac_pixel --size 600 600
"""

import argparse
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
parser = argparse.ArgumentParser()
parser.add_argument("source", nargs="?", default="emedac_dac")
parser.add_argument("png", nargs="?")
parser.add_argument("--size", nargs=2, type=int, default=(1200, 240), metavar=("WIDTH", "HEIGHT"))
args = parser.parse_args()

if args.source.endswith(".gds"):
    gds = args.source
    png = args.png or os.path.join(root, "doc/emedac_dac_layout.png")
else:
    gds = os.path.join(root, f"build/layout/{args.source}.gds")
    png = args.png or os.path.join(root, f"doc/{args.source}_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, *args.size)
print(f"wrote {png}")
