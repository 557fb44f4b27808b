"""Writes the GDS cases of tests/test_kit_rules.py into this folder (or the folder given), one small
top cell each, in nm on a 1 nm database unit."""

import pathlib
import random
import sys

import klayout.db as kdb

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))
from euclay.kit_rules import LAYERS  # noqa: E402

TIE = [("Activ", (0, 0, 1000, 1000)), ("pSD", (-100, -100, 1100, 1100))]


def nplus(left, right):
    return ("Activ", (left, 0, right, 1000))


def pair(layer, wide, narrow, gap, length=1100, offset=0):
    """A line wide nm wide and a line narrow nm wide gap nm to its right, offset nm higher."""
    return [(layer, (0, 0, wide, length)),
            (layer, (wide + gap, offset, wide + gap + narrow, offset + length))]


CASES = {
    # latch-up tie distance: the farthest edge (or corner, on the diagonal) of the N+ area from the tie
    "lu_19p9": TIE + [nplus(19900, 20900)],
    "lu_20p1": TIE + [nplus(20100, 21100)],
    "lu_diag_19p9": TIE + [("Activ", (12000, 14870, 13000, 16870))],
    "lu_diag_20p1": TIE + [("Activ", (12000, 15125, 13000, 17125))],
    "lu_nwell": TIE + [nplus(30000, 31000), ("NWell", (29000, -1000, 32000, 2000))],
    "lu_no_tie": [nplus(0, 1000)],
    "lu_part": TIE + [nplus(10000, 25000)],
    "lu_two_a": TIE + [nplus(25000, 26000), nplus(-30000, -29000)],
    "lu_two_b": TIE + [nplus(30000, 31000), nplus(-25000, -24000)],

    # spacing beside wide lines
    "m1e_0p215": pair("Metal1", 310, 160, 215),
    "m1e_0p225": pair("Metal1", 310, 160, 225),
    "m1e_run_0p9": pair("Metal1", 310, 160, 215, offset=200),
    "m1e_width_0p29": pair("Metal1", 290, 160, 215),
    "m1e_both_wide": pair("Metal1", 310, 310, 215),
    "m1f_0p59": pair("Metal1", 10100, 160, 590, length=10100),
    "m1f_0p61": pair("Metal1", 10100, 160, 610, length=10100),
    "m2e_0p235": pair("Metal2", 400, 200, 235),
    "m2e_0p245": pair("Metal2", 400, 200, 245),
    "m2e_two_a": pair("Metal2", 400, 200, 215) + [("Metal2", (-430, 0, -230, 1100))],
    "m2e_two_b": pair("Metal2", 400, 200, 230) + [("Metal2", (-415, 0, -215, 1100))],
    "m3f_0p59": pair("Metal3", 10100, 200, 590, length=10100),
    "m3f_0p61": pair("Metal3", 10100, 200, 610, length=10100),
    "tm2_4p9": pair("TopMetal2", 5100, 2000, 4900, length=51000),
    "tm2_5p1": pair("TopMetal2", 5100, 2000, 5100, length=51000),
    "tm2_ind": pair("TopMetal2", 5100, 2000, 4900, length=51000) + [("IND", (-1000, -1000, 6100, 52000))],

    # one of each for the comparison with the kit's deck
    "planted": TIE + [nplus(30000, 31000)] + [("Metal2", (0, 5000, 400, 7000)), ("Metal2", (620, 5000, 820, 7000))],
}


def write(layout, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def draw(name, shapes, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Box(*box))
    write(layout, path)


def main(folder):
    folder = pathlib.Path(folder)
    for name, shapes in CASES.items():
        draw(name, shapes, folder / f"{name}.gds")

    # inputs the check must refuse
    (folder / "empty.gds").write_bytes(b"")
    layout = kdb.Layout()
    write(layout, folder / "no_cell.gds")
    layout.create_cell("blank_top")
    write(layout, folder / "blank_top.gds")
    layout = kdb.Layout()
    for name in ("top_a", "top_b"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    write(layout, folder / "two_tops.gds")

    # a real header and library name, then noise
    head = (folder / "lu_19p9.gds").read_bytes()[:40]
    noise = random.Random(14).randbytes(200)
    (folder / "garbled.gds").write_bytes(head + noise)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent)
