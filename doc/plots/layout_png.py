"""Draw a GDS cell as a PNG for the documents: layout_png.py BLOCK.gds OUT.png [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 drawing layers, bottom up, with fill colours
LAYERS = [
    ((1, 0), "Activ", 0x00c000),
    ((5, 0), "GatPoly", 0xd00000),
    ((128, 0), "PolyRes", 0xff8000),
    ((14, 0), "pSD", 0xc0c000),
    ((8, 0), "Metal1", 0x4060ff),
    ((10, 0), "Metal2", 0xc040c0),
    ((30, 0), "Metal3", 0x40c0c0),
    ((50, 0), "Metal4", 0xe0a000),
    ((67, 0), "Metal5", 0x808080),
    ((36, 0), "MIM", 0x00a0a0),
    ((126, 0), "TopMetal1", 0xa06030),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.clear_layers()

    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py BLOCK.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
