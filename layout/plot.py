"""Picture of a built GDS for the datasheet, drawn with KLayout's layout view."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, name
LAYERS = [
    (31, 0, 0x8fbc8f, "NWell"),
    (1, 0, 0x2e8b57, "Activ"),
    (5, 0, 0xd2352a, "GatPoly"),
    (128, 0, 0xffa500, "PolyRes"),
    (8, 0, 0x3b6fd8, "Metal1"),
    (10, 0, 0xb05ad8, "Metal2"),
    (30, 0, 0xd8b43b, "Metal3"),
    (50, 0, 0x3bd8c9, "Metal4"),
    (67, 0, 0x8a8a8a, "Metal5"),
    (36, 0, 0xe07ad0, "MIM"),
    (126, 0, 0x6b4f2a, "TopMetal1"),
]


def draw(source, target, width=900, height=700):
    if not Path(source).is_file():
        raise SystemExit(f"{source} is missing: build the layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(source), True)
    layout = view.cellview(index).layout()
    for layer, datatype, colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds IMAGE.png")
    draw(sys.argv[1], sys.argv[2])
