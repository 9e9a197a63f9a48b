"""Render the top cell of a GDS to a PNG for reviews and documents."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from hohgrid.tech.sky130 import LAYERS

# KLayout's built-in stipples
SOLID = 0
DOTTED = 2
LEFT_HATCHED = 4
LIGHT_LEFT_HATCHED = 5
LIGHT_RIGHT_HATCHED = 9
LIGHT_CROSS_HATCHED = 13

# name, fill colour, stipple, drawn transparent
STYLES = [
    ("nwell", 0xA5D6A7, DOTTED, False),
    ("diff", 0x43A047, SOLID, False),
    ("tap", 0x00897B, LIGHT_CROSS_HATCHED, False),
    ("poly", 0xEF9A9A, SOLID, False),
    ("li1", 0x8E24AA, LIGHT_LEFT_HATCHED, True),
    ("met1", 0x1E88E5, LIGHT_RIGHT_HATCHED, True),
    ("met2", 0xFB8C00, LIGHT_LEFT_HATCHED, True),
    ("met3", 0xD81B60, LIGHT_RIGHT_HATCHED, True),
    ("capm", 0x6D4C41, LIGHT_CROSS_HATCHED, True),
    ("met4", 0x00ACC1, LIGHT_LEFT_HATCHED, True),
    ("capm2", 0x6D4C41, LIGHT_CROSS_HATCHED, True),
    ("via4", 0x424242, SOLID, True),
    ("met5", 0x7CB342, LIGHT_RIGHT_HATCHED, True),
]
LABELLED = ["met1", "met2", "met3", "met4", "met5"]
TEXT_COLOUR = 0x000000
BACKGROUND = 0xFFFFFF


class PictureError(Exception):
    pass


def layer_properties(name, purpose, colour, stipple, transparent):
    number, datatype = LAYERS[(name, purpose)]
    properties = lay.LayerProperties()
    properties.name = f"{name}.{purpose}"
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = transparent
    return properties


def load(view, gds):
    path = Path(gds)
    if not path.is_file():
        raise PictureError(f"{gds}: no such file")
    try:
        index = view.load_layout(str(path), False)
    except RuntimeError as error:
        raise PictureError(f"{gds}: unreadable GDS ({error})") from error

    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells {tops}, expected exactly one")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"{gds}: top cell {tops[0]} has no drawn area")
    return box


def render(gds, png, width=1200, labels=False):
    """Write PNG and return its size in pixels."""
    if width < 1:
        raise PictureError(f"width must be a positive number of pixels, not {width}")
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.set_config("text-color", f"#{TEXT_COLOUR:06x}")
    box = load(view, gds)

    # layer list
    view.clear_layers()
    for name, colour, stipple, transparent in STYLES:
        if (name, "drawing") in LAYERS:
            view.insert_layer(view.end_layers(),
                              layer_properties(name, "drawing", colour, stipple, transparent))
    if labels:
        for name in LABELLED:
            if (name, "label") in LAYERS:
                view.insert_layer(view.end_layers(),
                                  layer_properties(name, "label", TEXT_COLOUR, SOLID, False))

    # framing
    view.max_hier()
    view.zoom_fit()
    height = max(1, round(width * box.height() / box.width()))

    # The view applies configuration changes on its timer, which never runs
    # without an event loop, so we run it once by hand before saving.
    view.timer()

    # Remove an old picture first, so the check below only passes on this run's file.
    output = Path(png)
    try:
        output.unlink(missing_ok=True)
        view.save_image_with_options(str(output), width, height, 0, 2, 0, kdb.DBox(), False)
    except (RuntimeError, OSError) as error:
        raise PictureError(f"{png}: not written ({error})") from error
    if not output.is_file() or output.stat().st_size == 0:
        raise PictureError(f"{png}: not written")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.views.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--labels", action="store_true", help="show the metal label texts")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.width, args.labels)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
