# ==========================================================================
#  plot.py   picture of the stage layout from its GDS
# ==========================================================================
"""Draws build/gds/stage.gds into a PNG with KLayout's layout view.

Run with the Python that has the klayout module, or with klayout -zz -r.
"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, drawn with this frame and stipple
STYLE = [
    ((64, 18), 0x808080, 0xffffff, 1),   # dnwell
    ((64, 20), 0xc0a060, 0xc0a060, 1),   # nwell
    ((65, 20), 0x00c000, 0x00c000, 0),   # diff
    ((65, 44), 0x008080, 0x008080, 0),   # tap
    ((66, 20), 0xff0000, 0xff0000, 0),   # poly
    ((67, 20), 0x9050ff, 0x9050ff, 1),   # li1
    ((68, 20), 0x2060ff, 0x2060ff, 1),   # met1
    ((69, 20), 0xff40c0, 0xff40c0, 1),   # met2
    ((70, 20), 0x00c0c0, 0x00c0c0, 1),   # met3
    ((89, 44), 0xa0a000, 0xa0a000, 1),   # capm
    ((71, 20), 0xffa000, 0xffa000, 1),   # met4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", default="build/gds/stage.gds")
    parser.add_argument("--out", default="doc/stage_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (layer, kind), fill, frame, stipple in STYLE:
        if layout.find_layer(layer, kind) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{kind}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
