import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (70, 16), (70, 5)}
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = (node.source_layer, node.source_datatype) not in hidden
    properties.next()
view.zoom_fit()
view.save_image(png, 1400, 900)
