# Makes doc/input_stage_layout.png from build/gds/input_stage.gds
import os
import pya

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (10, 25)}

view = pya.LayoutView()
view.load_layout("build/gds/input_stage.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layers, properties)
    layers.next()

view.zoom_fit()
view.save_image("doc/input_stage_layout.png", 900, 880)
