"""Render the drawn core to a small PNG: $PYTHON_EXE doc/render_layout.py"""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/emedac_dac.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc/emedac_dac_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 240)
print(f"wrote {png}")
