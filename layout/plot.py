"""Draw a layout's GDS to a PNG: plot.py CELL.gds OUT.png [WIDTH]"""
import sys

import klayout.lay as lay

# metals and the layers under them, in the kit's GDS numbers
LAYERS = [
    ((1, 0), "#80c080", "Activ"),
    ((31, 0), "#c0c0ff", "NWell"),
    ((5, 0), "#e04040", "GatPoly"),
    ((8, 0), "#4060ff", "Metal1"),
    ((10, 0), "#d0a000", "Metal2"),
    ((30, 0), "#30c0c0", "Metal3"),
    ((50, 0), "#c040c0", "Metal4"),
    ((67, 0), "#808080", "Metal5"),
    ((36, 0), "#ff8000", "MIM"),
    ((126, 0), "#606060", "TopMetal1"),
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.load_layout(source, False)
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_fit()
view.save_image(target, width, height)
