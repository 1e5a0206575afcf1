# Layout plot of lna_core

import klayout.lay as lay

# Keep the picture small enough for the repository
size = 800

# Load the GDS with the kit's layer colours, every level of the hierarchy shown
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# Hide the cut layers, whose arrays hide the plates and devices at this scale
cuts = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (133, 0)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if (props.source_layer, props.source_datatype) in cuts:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

# Draw the whole cell on a white ground and write the PNG
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, size, size)
print(f"plot_layout: wrote {png}")
