import sys

import klayout.lay as lay

source, target, *size = sys.argv[1:]
width, height = map(int, size) if size else (900, 340)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.max_hier()

# Metal4 and above would hide the devices, so only the capacitor's plate shows above Metal3.
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (32, 0), (36, 0), (14, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(target, width, height)
