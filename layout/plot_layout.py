"""Draw a drawn cell's GDS as a small PNG with the klayout module."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers in order: GDS layer, colour, name
LAYERS = [
    ((31, 0), 0x9fc5e8, "NWell"),
    ((1, 0), 0x6aa84f, "Activ"),
    ((5, 0), 0xcc0000, "GatPoly"),
    ((128, 0), 0xe06666, "PolyRes"),
    ((8, 0), 0x3d85c6, "Metal1"),
    ((10, 0), 0xe69138, "Metal2"),
    ((30, 0), 0x8e7cc3, "Metal3"),
    ((50, 0), 0x45818e, "Metal4"),
    ((67, 0), 0xbf9000, "Metal5"),
    ((36, 0), 0xc27ba0, "MIM"),
    ((126, 0), 0x999999, "TopMetal1"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(args.gds, False)
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {args.gds}: {error}")
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"plot_layout: {args.gds} has no top cell")

    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = 0xff000000 | colour
        properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
