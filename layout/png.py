"""Layout picture"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers worth showing, bottom to top, with fill colours
LAYERS = [
    ((64, 18), 0x8080ff, "dnwell"),
    ((64, 20), 0x40a0ff, "nwell"),
    ((65, 20), 0x00c000, "diff"),
    ((65, 44), 0x90e090, "tap"),
    ((66, 20), 0xff4040, "poly"),
    ((67, 20), 0x9060c0, "li1"),
    ((68, 20), 0x3060ff, "met1"),
    ((69, 20), 0xff60ff, "met2"),
    ((70, 20), 0x20c0c0, "met3"),
    ((89, 44), 0xffc000, "capm"),
    ((71, 20), 0xe08000, "met4"),
    ((72, 20), 0x808080, "met5"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout into a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args(argv)

    # load the layout
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds} holds no top cell")

    # show the chosen layers only
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)

    # render the whole cell at a fixed width
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} pixels, cell {top.name}, "
          f"{box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
