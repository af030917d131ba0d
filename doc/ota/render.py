"""Picture of the ota layout for doc/ota.md.

    klayout -zz -r doc/ota/render.py -rd gds=build/gds/ota.gds -rd png=doc/ota/ota.png
"""
import pya

# nwell, diff, tap, poly, li, met1, met2, met3
COLOURS = {(64, 20): 0xe8e0a0, (65, 20): 0x3fae49, (65, 44): 0x1f6e29, (66, 20): 0xd03f3f,
           (67, 20): 0x8a5fd0, (68, 20): 0x2f7fd0, (69, 20): 0xd08a2f, (70, 20): 0x30b0b0}
SOLID = {(64, 20), (65, 20), (65, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(0).layout()
for (layer, datatype), colour in COLOURS.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 2 if (layer, datatype) in SOLID else 5
    view.insert_layer(view.end_layers(), node)
for label in ((68, 5), (70, 5)):
    if layout.find_layer(*label) is not None:
        node = pya.LayerPropertiesNode()
        node.source = f"{label[0]}/{label[1]}@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.0")
view.zoom_fit()
view.save_image(png, 700, 1400)
