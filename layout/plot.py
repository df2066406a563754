import os
import sys

import klayout.db as db
import klayout.lay as lay

# COLOURS
# layer, fill colour, frame colour, dither pattern
STYLE = [
    ((64, 20), 0xd0d0ff, 0x8080c0, 1),
    ((65, 20), 0x40c040, 0x208020, 0),
    ((65, 44), 0x80e080, 0x40a040, 0),
    ((66, 20), 0xe04040, 0xa02020, 0),
    ((86, 20), 0xffd080, 0xc09040, 1),
    ((67, 20), 0xc080ff, 0x8040c0, 2),
    ((68, 20), 0x4080ff, 0x2050c0, 2),
    ((69, 20), 0xff80c0, 0xc04080, 3),
    ((70, 20), 0x40c0c0, 0x208080, 3),
    ((89, 44), 0xffe040, 0xc0a020, 1),
    ((71, 20), 0xa0a040, 0x707020, 4),
]


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color, props.frame_color, props.dither_pattern = fill, frame, dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
    print(f"wrote {sys.argv[2]} ({os.path.getsize(sys.argv[2])} bytes)")
