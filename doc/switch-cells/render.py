"""Pictures of the compiled switches for doc/switch-cells.md.

    klayout -zz -r doc/switch-cells/render.py -rd cells=sw_in,sw_fb,sw_s3
reads build/compiler/CELL.gds and writes doc/switch-cells/CELL.png.
"""
import pya

COLOURS = {(64, 20): 0xe8e0a0, (65, 20): 0x3fae49, (65, 44): 0x1f6e29, (66, 20): 0xd03f3f,
           (67, 20): 0x8a5fd0, (68, 20): 0x2f7fd0, (69, 20): 0xd08a2f, (66, 44): 0x202020,
           (67, 44): 0x404040, (68, 44): 0x202020, (125, 44): 0xa0d0e8}

for cell in cells.split(","):
    view = pya.LayoutView()
    view.load_layout(f"build/compiler/{cell}.gds", True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in COLOURS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2 if (layer, datatype) in ((64, 20), (65, 20), (65, 44),
                                                         (125, 44)) else 5
        view.insert_layer(view.end_layers(), node)
    for label in ((68, 5), (69, 5)):
        if layout.find_layer(*label) is not None:
            node = pya.LayerPropertiesNode()
            node.source = f"{label[0]}/{label[1]}@1"
            node.frame_color = 0x000000
            view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.zoom_fit()
    view.save_image(f"doc/switch-cells/{cell}.png", 500, 1000)
