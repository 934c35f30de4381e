import os
import pya

# LAYOUT PICTURE
# Called by doc/plots.tcl with GDS, LYP and PNG set; draws the top cell with its whole hierarchy.
view = pya.LayoutView()
view.load_layout(os.environ["GDS"], 0)
view.load_layer_props(os.environ["LYP"])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.environ["PNG"], 800, 800)
