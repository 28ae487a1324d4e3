"""Picture of a layout's top cell: python3 layout/png.py GDS PNG [width_px]."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour; drawn in this order, metals last
LAYERS = [
    (31, 0, 0x4060c0, "NWell"),
    (1, 0, 0x30a030, "Activ"),
    (14, 0, 0xc0a000, "pSD"),
    (5, 0, 0xd02020, "GatPoly"),
    (128, 0, 0xa040a0, "PolyRes"),
    (8, 0, 0x2080ff, "Metal1"),
    (10, 0, 0xff8020, "Metal2"),
    (30, 0, 0x20c0c0, "Metal3"),
    (50, 0, 0xc040c0, "Metal4"),
    (67, 0, 0x8080ff, "Metal5"),
    (36, 0, 0xe0c060, "MIM"),
    (126, 0, 0x606060, "TopMetal1"),
    (134, 0, 0xb02060, "TopMetal2"),
]


def draw(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        raise RuntimeError(f"{gds}: no single top cell")
    for layer, datatype, colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer in (31, 14) else 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: png.py GDS PNG [width_px]")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"png: no layout {gds}")
    draw(gds, png, int(sys.argv[3]) if len(sys.argv) == 4 else 1000)
    print(f"{png}: {png.stat().st_size // 1024} kB")
