# ============================================================================
# plot_layout.py    draws a block's layout PNG from its built GDS
# ============================================================================
# The PNGs in doc/ are generated; rerun with `make layout-plot`. Optional
# width and height in pixels follow the two paths.

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# GDS layer, fill colour, frame colour and dither, drawn from the bottom up
LAYERS = [
    ((1, 0),   0x40a040, 0x40a040, 2),    # Activ
    ((5, 0),   0xd04040, 0xd04040, 2),    # GatPoly
    ((8, 0),   0x4060ff, 0x4060ff, 3),    # Metal1
    ((10, 0),  0xe0a000, 0xe0a000, 3),    # Metal2
    ((30, 0),  0x40c0c0, 0x40c0c0, 3),    # Metal3
    ((50, 0),  0xc040c0, 0xc040c0, 3),    # Metal4
    ((67, 0),  0x808080, 0x606060, 5),    # Metal5
    ((36, 0),  0xff8080, 0xff8080, 1),    # MIM
    ((126, 0), 0x2040a0, 0x2040a0, 9),    # TopMetal1
    ((134, 0), 0xa02020, 0xa02020, 9),    # TopMetal2
]


def main(gds, png, width=900, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(size) for size in sys.argv[3:5]))
