# Renders a GDS cell to PNG with the kit's layer colours: layout.py GDS LYP PNG
import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 1300)
