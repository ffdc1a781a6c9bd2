# ----------------------------------------------------------------------------
# render.py: PNG picture of a GDS layout
# ----------------------------------------------------------------------------
"""Draw the top cell of a GDS file into a PNG, one colour a layer.

Usage: render.py LAYOUT.gds PICTURE.png [WIDTH_PIXELS]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layer (GDS number, datatype), fill colour, drawn from the bottom up
LAYERS = [
    ((64, 20), 0xC0C0C0),   # nwell
    ((65, 20), 0x30A030),   # diffusion
    ((66, 20), 0xD03030),   # poly
    ((67, 20), 0x8060C0),   # local interconnect
    ((68, 20), 0x3070E0),   # met1
    ((69, 20), 0xE0A020),   # met2
    ((70, 20), 0x20B0B0),   # met3
    ((71, 20), 0xB04090),   # met4
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    width = int(argv[3]) if len(argv) == 4 else 1600
    render(argv[1], argv[2], width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
