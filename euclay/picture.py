"""A picture of a layout for the datasheet, drawn with KLayout's own renderer (klayout.lay)."""

import argparse
import math
import os
import pathlib
import struct
import sys
import tempfile
import zlib

import klayout.db as kdb
import klayout.lay as klay

# the kit's drawing layers as sg13g2.lyp names and numbers them, bottom to top, each with the
# colour and KLayout dither pattern of the picture
LAYERS = [
    # name, GDS layer, datatype, colour, pattern
    ("NWell", 31, 0, 0x999999, 3),
    ("PWell", 46, 0, 0xdbdb8d, 1),
    ("nBuLay", 32, 0, 0xc7c7c7, 3),
    ("ThickGateOx", 44, 0, 0xffbb78, 1),
    ("Activ", 1, 0, 0x2ca02c, 9),
    ("pSD", 14, 0, 0xc5b0d5, 17),
    ("nSD", 7, 0, 0x98df8a, 17),
    ("SalBlock", 28, 0, 0xf7b6d2, 22),
    ("GatPoly", 5, 0, 0xd62728, 5),
    ("PolyRes", 128, 0, 0xff9896, 12),
    ("Cont", 6, 0, 0x333333, 0),
    ("Metal1", 8, 0, 0x1f77b4, 8),
    ("Via1", 19, 0, 0x393b79, 0),
    ("Metal2", 10, 0, 0x9467bd, 4),
    ("Via2", 29, 0, 0x843c39, 0),
    ("Metal3", 30, 0, 0xff7f0e, 8),
    ("Via3", 49, 0, 0x637939, 0),
    ("Metal4", 50, 0, 0x17becf, 4),
    ("Via4", 66, 0, 0x7b4173, 0),
    ("Metal5", 67, 0, 0x8c564b, 8),
    ("MIM", 36, 0, 0xe377c2, 13),
    ("Vmim", 129, 0, 0xad494a, 0),
    ("TopVia1", 125, 0, 0x8c6d31, 0),
    ("TopMetal1", 126, 0, 0xbcbd22, 24),
    ("TopVia2", 133, 0, 0x3182bd, 0),
    ("TopMetal2", 134, 0, 0x000080, 26),
    ("Passiv", 9, 0, 0x9edae5, 1),
    ("prBoundary", 189, 0, 0x555555, 1),
]
DEFAULT_LAYERS = ("NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM",
                  "TopMetal1", "TopMetal2")

# frame in pixels
LONG_SIDE = 800
MARGIN = 20
LEGEND_WIDTH = 140
SCALE_BAND = 40
ROW = 20
SWATCH = (24, 12)
BAR_HEIGHT = 4
INK = 0x000000
BACKGROUND = 0xffffff

GDS_HEADER = b"\x00\x06\x00\x02"


class PictureError(Exception):
    """A GDS, cell or layer choice that gives no picture."""


def pick_layers(names):
    """The table rows of names, in stacking order; 'all' picks every row."""
    if list(names) == ["all"]:
        return list(LAYERS)
    known = {row[0] for row in LAYERS}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise PictureError(f"unknown layer {', '.join(unknown)} (known: {', '.join(row[0] for row in LAYERS)})")
    return [row for row in LAYERS if row[0] in set(names)]


def read_cell(gds, cell):
    gds = pathlib.Path(gds)
    if not gds.exists():
        raise PictureError(f"{gds}: no such file")
    if not gds.is_file():
        raise PictureError(f"{gds}: not a file")
    try:
        with open(gds, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise PictureError(f"{gds}: cannot read ({error.strerror})") from None
    if not head:
        raise PictureError(f"{gds}: empty file")
    if head != GDS_HEADER:
        raise PictureError(f"{gds}: not a GDS file (no HEADER record at the start)")

    # the reader's warnings go to stderr on their own, so they are turned off and its error is reported
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0
    layout = kdb.Layout()
    try:
        layout.read(str(gds), options)
    except RuntimeError as error:
        message = " ".join(str(error).split()).split(", in file:")[0]
        raise PictureError(f"{gds}: unreadable GDS ({message})") from None
    if not layout.has_cell(cell):
        raise PictureError(f"{gds}: no cell {cell}")
    return layout, layout.cell(cell)


def nice_length(span):
    """The scale bar length in um: the largest 1, 2 or 5 times a power of ten up to a quarter of span."""
    target = span / 4
    power = 10.0 ** math.floor(math.log10(target))
    return next((step * power for step in (5, 2, 1) if step * power <= target), power)


def frame(box, rows):
    """(px per um, image width, image height) for a drawing of box (um) and a legend of rows."""
    across = LONG_SIDE - 3 * MARGIN - LEGEND_WIDTH
    down = LONG_SIDE - 2 * MARGIN - SCALE_BAND
    scale = min(across / box.width(), down / box.height())
    width = math.ceil(3 * MARGIN + LEGEND_WIDTH + scale * box.width() - 1e-6)
    height = math.ceil(2 * MARGIN + SCALE_BAND + scale * box.height() - 1e-6)
    return scale, width, max(height, 2 * MARGIN + rows * ROW)


def text_chunk(key, value):
    """A PNG tEXt chunk, or an iTXt chunk for a value outside Latin-1."""
    try:
        kind, body = b"tEXt", key.encode("latin-1") + b"\0" + value.encode("latin-1")
    except UnicodeEncodeError:
        kind, body = b"iTXt", key.encode("latin-1") + b"\0\0\0\0\0" + value.encode("utf-8")
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def with_text(png, texts):
    """png with the text chunks inserted after IHDR (8 bytes of signature, 25 of IHDR)."""
    cut = 8 + 25
    if png[12:16] != b"IHDR":
        raise PictureError("KLayout wrote no PNG")
    return png[:cut] + b"".join(text_chunk(key, value) for key, value in texts.items()) + png[cut:]


def render(gds, cell, out, layers=DEFAULT_LAYERS):
    """Draw cell of gds into the PNG out and return the names in its legend."""
    rows = pick_layers(layers)
    layout, top = read_cell(gds, cell)

    # shapes of every chosen layer, flat and merged
    drawn = []
    for row in rows:
        index = layout.find_layer(row[1], row[2])
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            drawn.append((row, region))
    if not drawn:
        raise PictureError(f"cell {cell} draws nothing on {', '.join(row[0] for row in rows)}")

    dbu = layout.dbu
    box = kdb.Box()
    for _, region in drawn:
        box += region.bbox()
    box = box.to_dtype(dbu)
    scale, width, height = frame(box, len(drawn))
    left = box.left - MARGIN / scale
    top_edge = box.top + MARGIN / scale

    def at(x, y):
        return kdb.DPoint(left + x / scale, top_edge - y / scale)

    # the picture's own flat layout
    picture = kdb.Layout()
    picture.dbu = dbu
    sheet = picture.create_cell(cell)
    ink = picture.layer(0, 0)
    labels = picture.layer(0, 1)
    for row, region in drawn:
        sheet.shapes(picture.layer(row[1], row[2])).insert(region)

    # legend, bottom layer first
    column = MARGIN * 2 + scale * box.width()
    for number, (row, _) in enumerate(drawn):
        y = MARGIN + number * ROW
        swatch_top = y + (ROW - SWATCH[1]) / 2
        sheet.shapes(picture.layer(row[1], row[2])).insert(
            kdb.DBox(at(column, swatch_top + SWATCH[1]), at(column + SWATCH[0], swatch_top)))
        label = kdb.DText(row[0], kdb.DTrans(at(column + SWATCH[0] + 8, y + ROW / 2).to_v()))
        label.valign = kdb.VAlign.VAlignCenter
        sheet.shapes(labels).insert(label)

    # scale bar under the drawing
    length = nice_length(box.width())
    bar_top = MARGIN + scale * box.height() + SCALE_BAND / 2 - BAR_HEIGHT / 2
    bar_end = MARGIN + length * scale
    sheet.shapes(ink).insert(kdb.DBox(at(MARGIN, bar_top + BAR_HEIGHT), at(bar_end, bar_top)))
    caption = kdb.DText(f"{length:g} µm", kdb.DTrans(at(bar_end + 8, bar_top + BAR_HEIGHT / 2).to_v()))
    caption.valign = kdb.VAlign.VAlignCenter
    sheet.shapes(labels).insert(caption)

    # render
    view = klay.LayoutView()
    for key, value in (("background-color", f"#{BACKGROUND:06x}"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("default-font-size", "1"), ("text-color", f"#{INK:06x}"), ("drawing-workers", "0")):
        view.set_config(key, value)
    # the view takes its layer list when the layout is shown, so every shape is in place by then
    # and the default list it makes is replaced
    cellview = view.show_layout(picture, False)
    view.clear_layers()
    # KLayout marks a text's origin with a dot in the frame colour, so the labels' frame is the background
    extra = [("ink", 0, 0, INK, 0), ("labels", 0, 1, BACKGROUND, 1)]
    for name, layer, datatype, colour, pattern in [row for row, _ in drawn] + extra:
        node = klay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@{cellview + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    target = kdb.DBox(at(0, height), at(width, 0))
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, target)

    names = [row[0] for row, _ in drawn]
    png = with_text(pixels.to_png_data(), {
        "Software": "euclay.picture",
        "Source": str(gds),
        "Cell": cell,
        "Layers": ", ".join(names),
    })
    write_whole(out, png)
    return names


def write_whole(out, data):
    """Write data to out through a temporary file beside it, so out is either whole or untouched."""
    out = pathlib.Path(out)
    try:
        handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".tmp")
    except OSError as error:
        raise PictureError(f"{out}: cannot write ({error.strerror})") from None
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except OSError as error:
        os.unlink(temporary)
        raise PictureError(f"{out}: cannot write ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m euclay.picture",
                                     description="Draw a cell of a GDS into a PNG for the datasheet.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--layers", default=",".join(DEFAULT_LAYERS),
                        help="comma-separated layer names, or 'all' (default: %(default)s)")
    args = parser.parse_args(argv)
    layers = [name.strip() for name in args.layers.split(",") if name.strip()]
    try:
        names = render(args.gds, args.cell, args.out, layers)
    except PictureError as error:
        print(f"euclay.picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.cell} with {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
