"""The layout picture: frame, legend, shapes at their pixels, metadata, and the inputs it refuses."""

import os
import pathlib
import random
import struct
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
import zlib

import klayout.db as kdb
import klayout.lay as klay
import pytest

from euclay import picture
from euclay.picture import LAYERS, main, nice_length, render

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLOURS = {row[0]: row[3] for row in LAYERS}
NUMBERS = {row[0]: (row[1], row[2]) for row in LAYERS}
KIT_LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def write_gds(path, shapes, cell="tiny", more_cells=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*NUMBERS[name])).insert(kdb.DBox(*box))
    for name in more_cells:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position, found = 8, []
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        crc, = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body)
        found.append((kind, body))
        position += 12 + length
    return found


def metadata(path):
    texts = {}
    for kind, body in chunks(path):
        if kind == b"tEXt":
            key, value = body.split(b"\0", 1)
            texts[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"iTXt":
            key, rest = body.split(b"\0", 1)
            texts[key.decode("latin-1")] = rest[4:].decode("utf-8")
    return texts


def colour_boxes(path, region=None):
    """{colour: (x min, y min, x max, y max)} of the pixels in region (x0, y0, x1, y1), white left out."""
    image = klay.PixelBuffer.read_png(str(path))
    x0, y0, x1, y1 = region or (0, 0, image.width(), image.height())
    boxes = {}
    for y in range(y0, y1):
        for x in range(x0, x1):
            colour = image.pixel(x, y) & 0xffffff
            if colour == 0xffffff:
                continue
            old = boxes.get(colour, (x, y, x, y))
            boxes[colour] = (min(old[0], x), min(old[1], y), max(old[2], x), max(old[3], y))
    return boxes


def size(path):
    image = klay.PixelBuffer.read_png(str(path))
    return image.width(), image.height()


def near(found, expected, slack=1):
    return all(abs(a - b) <= slack for a, b in zip(found, expected))


# a frame of 20 px, a legend column of 140 px: 600 px across and 720 px down for the drawing

def test_tiny_layout_picture(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds", [("Metal1", (0, 0, 10, 4)), ("Activ", (12, 6, 20, 8))])
    out = tmp_path / "tiny.png"
    names = render(gds, "tiny", out)

    assert names == ["Activ", "Metal1"]
    # 20 um by 8 um at 30 px/um: 800 px by 20 + 240 + 40 + 20 px
    assert size(out) == (800, 320)
    assert metadata(out) == {"Software": "euclay.picture", "Source": str(gds), "Cell": "tiny",
                             "Layers": "Activ, Metal1"}

    # drawing: x = 20 + 30 x, y = 20 + 30 (8 - y)
    drawing = colour_boxes(out, (0, 0, 630, 320))
    assert near(drawing[COLOURS["Metal1"]], (20, 140, 320, 260)), drawing
    assert near(drawing[COLOURS["Activ"]], (380, 20, 620, 80)), drawing

    # legend from x = 640, one 20 px row per layer, a 24 x 12 px swatch centred in its row
    legend = colour_boxes(out, (630, 0, 800, 320))
    assert near(legend[COLOURS["Activ"]], (640, 24, 664, 36)), legend
    assert near(legend[COLOURS["Metal1"]], (640, 44, 664, 56)), legend
    shown = {colour for colour in list(drawing) + list(legend)} & set(COLOURS.values())
    assert shown == {COLOURS["Activ"], COLOURS["Metal1"]}

    # scale bar: 5 um, 150 px from x = 20, 4 px high and centred 20 px under the drawing
    bar = colour_boxes(out, (0, 270, 175, 290))
    assert near(bar[0x000000], (20, 278, 170, 281)), bar


@pytest.mark.parametrize("width, height, expected", [
    (2, 20, (272, 800)),        # 36 px/um
    (10, 11.9, (800, 794)),     # 60 px/um, across sets the scale
    (10, 12.1, (796, 800)),     # 720 / 12.1 px/um, down sets the scale
])
def test_long_side_is_800(tmp_path, width, height, expected):
    gds = write_gds(tmp_path / "one.gds", [("Metal2", (0, 0, width, height))])
    out = tmp_path / "one.png"
    render(gds, "tiny", out)
    assert size(out) == expected


def test_tall_layout_position(tmp_path):
    gds = write_gds(tmp_path / "tall.gds", [("Metal2", (0, 0, 2, 20)), ("GatPoly", (0.5, 0.5, 1.5, 1.5))])
    out = tmp_path / "tall.png"
    assert render(gds, "tiny", out) == ["GatPoly", "Metal2"]
    # 36 px/um: the drawing 72 px by 720 px, the legend from x = 112
    drawing = colour_boxes(out, (0, 0, 100, 800))
    assert near(drawing[COLOURS["Metal2"]], (20, 20, 92, 740)), drawing
    assert near(drawing[COLOURS["GatPoly"]], (38, 686, 74, 722)), drawing


@pytest.mark.parametrize("layers, height", [
    (["Metal1", "Metal2"], 83),             # drawing: 20 + 3 + 40 + 20 px
    (["Metal1", "Metal2", "Metal3"], 100),  # legend: 20 + 3 x 20 + 20 px
])
def test_legend_can_set_the_height(tmp_path, layers, height):
    gds = write_gds(tmp_path / "strip.gds", [(name, (0, 0, 100, 0.5)) for name in layers])
    out = tmp_path / "strip.png"
    assert render(gds, "tiny", out, layers=["all"]) == layers
    assert size(out) == (800, height)


def test_layers_option(tmp_path, capsys):
    gds = write_gds(tmp_path / "cont.gds", [("Cont", (0, 0, 0.16, 0.16))])
    out = tmp_path / "cont.png"
    assert main([str(gds), "tiny", str(out)]) == 1
    assert "draws nothing" in capsys.readouterr().err
    assert not out.exists()

    assert main([str(gds), "tiny", str(out), "--layers", "Cont,Metal1"]) == 0
    assert metadata(out)["Layers"] == "Cont"

    assert main([str(gds), "tiny", str(out), "--layers", "Metal9"]) == 1
    assert "unknown layer Metal9" in capsys.readouterr().err


def garbled(path):
    rng = random.Random(1)
    path.write_bytes(bytes(rng.randrange(256) for _ in range(2000)))


def header_then_garbage(path):
    rng = random.Random(2)
    path.write_bytes(b"\x00\x06\x00\x02" + bytes(rng.randrange(256) for _ in range(2000)))


def truncated(path):
    write_gds(path, [("Metal1", (0, 0, 10, 4))])
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def good(path):
    write_gds(path, [("Metal1", (0, 0, 10, 4))], more_cells=["blank"])


@pytest.mark.parametrize("make, cell, message", [
    (None, "tiny", "no such file"),
    (lambda path: path.write_bytes(b""), "tiny", "empty file"),
    (garbled, "tiny", "not a GDS file"),
    (header_then_garbage, "tiny", "unreadable GDS"),
    (truncated, "tiny", "unreadable GDS"),
    (good, "nokit_cell", "no cell nokit_cell"),
    (good, "blank", "draws nothing"),
])
def test_refused_inputs_write_no_png(tmp_path, capsys, make, cell, message):
    gds = tmp_path / "in.gds"
    if make:
        make(gds)
    out = tmp_path / "out.png"
    assert main([str(gds), cell, str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("euclay.picture: ") and message in err and err.count("\n") == 1, err
    assert sorted(path.name for path in tmp_path.iterdir()) == (["in.gds"] if make else [])


def test_failure_keeps_an_older_png(tmp_path):
    out = tmp_path / "out.png"
    out.write_bytes(b"older")
    assert main([str(tmp_path / "missing.gds"), "tiny", str(out)]) == 1
    assert out.read_bytes() == b"older"


def test_missing_output_folder(tmp_path, capsys):
    gds = write_gds(tmp_path / "tiny.gds", [("Metal1", (0, 0, 10, 4))])
    assert main([str(gds), "tiny", str(tmp_path / "nofolder" / "out.png")]) == 1
    assert "cannot write" in capsys.readouterr().err


def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds", [("Metal1", (0, 0, 10, 4))])
    out = tmp_path / "tiny.png"
    command = [sys.executable, "-m", "euclay.picture", str(gds), "tiny", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and out.exists(), done.stderr

    command[-2] = "nokit_cell"
    out.unlink()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and not out.exists()
    assert done.stderr.count("\n") == 1 and "no cell nokit_cell" in done.stderr, done.stderr


def test_source_outside_latin1(tmp_path):
    gds = write_gds(tmp_path / "filtre_ζ.gds", [("Metal1", (0, 0, 10, 4))])
    out = tmp_path / "tiny.png"
    render(gds, "tiny", out)
    assert metadata(out)["Source"] == str(gds)
    assert (b"iTXt" in [kind for kind, _ in chunks(out)])


@pytest.mark.parametrize("span, length", [(20, 5), (19.99, 2), (8, 2), (7.99, 1), (4, 1), (3.99, 0.5), (4000, 1000)])
def test_scale_bar_length(span, length):
    assert nice_length(span) == pytest.approx(length)


def test_table_matches_the_kit():
    assert KIT_LYP.is_file(), f"{KIT_LYP} is missing: the layer table cannot be checked"
    kit = {}
    for node in ElementTree.parse(KIT_LYP).getroot().iter("properties"):
        kit[node.findtext("name")] = node.findtext("source")
    for name, layer, datatype, _, _ in LAYERS:
        assert kit.get(f"{name}.drawing") == f"{layer}/{datatype}", name


def test_colours_are_distinct():
    colours = [row[3] for row in LAYERS]
    assert len(set(colours)) == len(colours)
    assert picture.INK not in colours and picture.BACKGROUND not in colours
    assert set(picture.DEFAULT_LAYERS) <= set(COLOURS)
