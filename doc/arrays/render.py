"""Floor plan pictures of the compiled arrays for doc/arrays.md.

    klayout -zz -r doc/arrays/render.py -rd cells=scia_caps,cmfb_caps
reads build/compiler/CELL.gds and writes doc/arrays/CELL.png.
"""
import pya

COLOURS = {(70, 20): 0x2f7fd0, (89, 44): 0xd08a2f, (71, 20): 0x3fae49, (69, 20): 0xb03fae,
           (68, 20): 0x7a7a7a, (72, 20): 0xd0d02f, (70, 44): 0x202020, (69, 44): 0x202020}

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
        node.dither_pattern = 5 if (layer, datatype) != (89, 44) else 2
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(f"doc/arrays/{cell}.png", 1600, 800)
