"""Draws a block's picture for the documents, doc/BLOCK_layout.png from build/layout/BLOCK.gds; `make picture` writes them."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "ihp-sg13g2"))

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 980)
