# integ1 picture

import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Show the main drawn layers over the whole cell
colours = {
    (64, 20): 0x9fc5e8, (65, 20): 0x6aa84f, (66, 20): 0xcc0000, (67, 20): 0xb4a7d6,
    (68, 20): 0x3d85c6, (69, 20): 0xe69138, (70, 20): 0x8e7cc3, (89, 44): 0xf1c232,
    (71, 20): 0x45818e,
}
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
print(f"drawing {gds}")
for layer, colour in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer[0]}/{layer[1]}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 800, 760)
print(f"wrote {png}")
