"""stage1 layout plot"""

import sys

import klayout.db as db
import klayout.lay as lay

# layers drawn, bottom up: (layer, datatype), colour, dither pattern
LAYERS = [
    ((64, 20), 0xb0b0ff, 2),   # nwell
    ((65, 20), 0x20a020, 0),   # diffusion
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x8080ff, 3),   # local interconnect
    ((68, 20), 0x2040ff, 0),   # metal1
    ((69, 20), 0xe040e0, 0),   # metal2
    ((70, 20), 0x20c0c0, 5),   # metal3
    ((89, 44), 0x808080, 9),   # MIM
    ((71, 20), 0xe0a020, 5),   # metal4
]


def main(gds, png, pixels=420):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    height = int(pixels * box.height() / box.width())
    view.save_image(png, pixels, height)
    print(f"wrote {png}, {pixels} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
