# ==========================================================================
# vcro_pair_plot.py   PNG of the drawn ring pair for the datasheet
# ==========================================================================
import os

import pya

# ---- view --------------------------------------------------------------------
layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 13)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_file)
view.max_hier()

# Wells, diffusion, poly and metals up to met4; the rest would hide the wiring
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# ---- image -------------------------------------------------------------------
view.save_image(png, 1400, 480)
