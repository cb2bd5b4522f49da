# Layout picture: renders a GDS with the kit's layer colours
import sys

import klayout.lay as lay

gds, lyp, out = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 600, 1000)
