"""Generates doc/tl_core.png, a small picture of the drawn core, from its GDS in KLayout batch mode."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour
LAYERS = [
    ((31, 0), 0x9fc5e8),   # NWell
    ((1, 0), 0x38761d),    # Activ
    ((5, 0), 0xcc0000),    # GatPoly
    ((8, 0), 0x3d85c6),    # Metal1
    ((10, 0), 0xe69138),   # Metal2
    ((30, 0), 0x8e7cc3),   # Metal3
    ((50, 0), 0x45818e),   # Metal4
]


def main(gds, png, size=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    view.save_image(png, round(box.width() * scale), round(box.height() * scale))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
