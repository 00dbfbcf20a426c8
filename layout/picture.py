import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 600

# gds layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = [
    (64, 20, 0xc8e6c9, 1),
    (65, 20, 0x43a047, 0),
    (65, 44, 0x43a047, 0),
    (66, 20, 0xe53935, 0),
    (67, 20, 0x8e24aa, 9),
    (68, 20, 0x1e88e5, 5),
    (69, 20, 0xfb8c00, 9),
    (70, 20, 0x00897b, 5),
    (89, 44, 0x6d4c41, 0),
    (71, 20, 0x546e7a, 9),
]


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 2, 0, box, False)


gds = Path(sys.argv[1])
render(gds, Path("doc") / f"{gds.stem}_layout.png")
