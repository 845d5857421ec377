# Picture of a drawn cell for the documents, run as
# klayout -zz -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png -r layout/picture.py
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, "sg13g2")
view.max_hier()
view.zoom_fit()

# text and heat-marker layers off, the rest as the kit's layer properties draw them
hidden = {(63, 0), (51, 0), (52, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(png, 900, 700)
