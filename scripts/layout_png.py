import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# HIDDEN LAYERS
# Implants, wells and markers cover the devices and tell nothing at this scale.
keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
        (89, 44), (75, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (64, 16)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in keep
    view.set_layer_properties(layer, properties)
    layer.next()

# image size in pixels, WIDTHxHEIGHT
width, height = (int(n) for n in globals().get("size", "1600x600").split("x"))
view.zoom_fit()
view.save_image(png, width, height)
