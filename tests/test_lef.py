"""lpf4's LEF writer: the Tcl it hands Magic, and the outputs it refuses."""

import os
import pathlib
import shutil

import klayout.db as kdb
import pytest

from euclay import build
from euclay import lef
from euclay.blocks.lpf4.netlist import PORTS

GOOD = """VERSION 5.7 ;
MACRO tiny
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.000 BY 2.000 ;
  PIN a
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.000 0.300 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.000 0.000 4.000 0.300 ;
    END
  END b
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.500 4.000 2.000 ;
  END
END tiny
END LIBRARY
"""
TINY = {"a": ("input", "analog"), "b": ("inout", "ground")}


def write_gds(path, cell="tiny"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, box), text in zip([((8, 0), (0, 0, 1, 0.3)), ((10, 0), (3, 0, 4, 0.3))], TINY):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        top.shapes(layout.layer(layer[0], 25)).insert(kdb.DText(text, kdb.DTrans(box[0] + 0.5, 0.15)))
    top.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, 0.5, 4, 2))
    layout.write(str(path))
    return path


# the script

def test_script_names_every_port_once_in_order():
    tcl = lef.lef_tcl("lpf4", "/gds/lpf4.gds", "/lef/lpf4.lef", lef.PINS)
    numbered = [line.split()[1:] for line in tcl.splitlines() if line.startswith("port ") and " index " in line]
    assert numbered == [[port, "index", str(index)] for index, port in enumerate(PORTS, start=1)]
    for port in PORTS:
        assert sum(line.split()[1] == port for line in tcl.splitlines() if line.startswith("port ")) == 3
    assert "gds read {/gds/lpf4.gds}" in tcl
    assert "lef write {/lef/lpf4.lef} -hide" in tcl


def test_supplies_are_power_and_ground():
    assert lef.PINS["vdd"] == ("inout", "power")
    assert lef.PINS["vtune"] == ("inout", "power")
    assert lef.PINS["vss"] == ("inout", "ground")
    assert list(lef.PINS) == PORTS


# refused inputs and outputs

def test_missing_gds_fails_clearly(tmp_path):
    out = tmp_path / "lpf4.lef"
    out.write_text(GOOD)
    with pytest.raises(SystemExit, match=r"nothere\.gds: no such GDS"):
        lef.write_lef(tmp_path / "nothere.gds", out)
    assert not out.exists()


def test_gds_of_another_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"top cells are \['tiny'\], not \['lpf4'\]"):
        lef.write_lef(write_gds(tmp_path / "tiny.gds"), tmp_path / "lpf4.lef")


def test_whole_lef_reads():
    assert lef.lef_problem(GOOD, "tiny", TINY) is None


@pytest.mark.parametrize("text, says", [
    ("", "END LIBRARY"),
    (GOOD[:len(GOOD) // 2], "END LIBRARY"),
    ("\x00\x17garbage\nEND LIBRARY\n", "no whole MACRO tiny"),
    (GOOD.replace("MACRO tiny", "MACRO other").replace("END tiny", "END other"), "no whole MACRO tiny"),
    (GOOD.replace("SIZE 4.000 BY 2.000", "SIZE 0 BY 2.000"), "no SIZE"),
    (GOOD.replace("SIZE 4.000 BY", "SIZE 4.0.0 BY"), "SIZE cannot be read"),
    (GOOD.replace("PIN b", "PIN c").replace("END b", "END c"), "pins are a c"),
    (GOOD.replace("USE GROUND", "USE SIGNAL"), "PIN b is not USE GROUND"),
    (GOOD.replace("DIRECTION INPUT", "DIRECTION OUTPUT"), "PIN a is not DIRECTION INPUT"),
    (GOOD.replace("LAYER Metal2", "LAYER GatPoly"), "PIN b has no shape on metal"),
    (GOOD.replace("RECT 3.000 0.000 4.000 0.300", "RECT 3.000 0.0x0 4.000"), "PIN b has no shape on metal"),
    (GOOD.replace("  OBS\n      LAYER Metal1 ;\n        RECT 0.000 0.500 4.000 2.000 ;\n  END\n", ""), "no obstruction"),
])
def test_broken_lef_is_refused(text, says):
    assert says in lef.lef_problem(text, "tiny", TINY)


@pytest.mark.parametrize("written, says", [(None, "Magic wrote no LEF"), ("MACRO tiny\n  SIZE 4", "END LIBRARY")])
def test_failed_magic_leaves_no_lef(tmp_path, monkeypatch, written, says):
    gds = write_gds(tmp_path / "tiny.gds")
    out = tmp_path / "lef" / "tiny.lef"
    out.parent.mkdir()
    out.write_text(GOOD)

    def fake_magic(tcl, log):
        if written is not None:
            (out.parent / "tiny.magic.lef").write_text(written)
        pathlib.Path(log).write_text("fake magic\n")
        return 0, ""

    monkeypatch.setattr(build, "magicrc", lambda: None)
    monkeypatch.setattr(build, "magic", fake_magic)
    with pytest.raises(SystemExit, match=says):
        lef.write_lef(gds, out, "tiny", TINY)
    assert not out.exists()
    assert not (out.parent / "tiny.magic.lef").exists()


# Magic itself

def test_magic_writes_the_pins_in_order(tmp_path, monkeypatch):
    assert shutil.which("magic"), "magic is missing: the LEF test cannot run"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    out = lef.write_lef(write_gds(tmp_path / "tiny.gds"), tmp_path / "tiny.lef", "tiny", TINY)
    text = out.read_text()
    assert lef.lef_problem(text, "tiny", TINY) is None
    assert text.index("PIN a") < text.index("PIN b")
