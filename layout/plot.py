# Picture of the drawn op-amp for the README
import pya

source = globals().get("source", "build/gds/opamp.gds")
output = globals().get("output", "doc/opamp_layout.png")

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(globals().get("layers", ""))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(output, 1000, 600, 0, 0, 0, pya.DBox(), False)
