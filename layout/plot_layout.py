# Makes doc/input_stage_layout.png from build/gds/input_stage.gds
import os
import pya

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (10, 25)}


def plot(gds, image, shown, width, height):
    """A PNG of the GDS with only the shown (layer, datatype) pairs visible."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layers, properties)
        layers.next()

    view.zoom_fit()
    view.save_image(image, width, height)


if __name__ == "__main__":
    plot("build/gds/input_stage.gds", "doc/input_stage_layout.png", SHOWN, 900, 880)
