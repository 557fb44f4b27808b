"""The build's own guards: the kit's magicrc, stale outputs and a missing or empty GDS."""

import os
import pathlib

import pytest

from euclay import build as b
from euclay.primitive import RuleError


def test_wrong_pdk_root_fails_before_drawing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="no magicrc at .*nokit"):
        b.build(["inverter_array_a"], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        b.build(["inverter_array_a"], tmp_path / "out")


def test_magicrc_of_another_technology_fails(tmp_path, monkeypatch):
    rc = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("tech load nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="does not load the ihp-sg13g2 technology"):
        b.magicrc()


def stale(out, name):
    for sub, ext in (("gds", "gds"), ("netlist", "spice"), ("manifest", "json"), ("tcl", "tcl")):
        (out / sub).mkdir(parents=True, exist_ok=True)
        (out / sub / f"{name}.{ext}").write_text("stale")


def test_refused_generator_leaves_no_old_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    out = tmp_path / "out"
    stale(out, "inverter_array_a")

    def refuse():
        raise RuleError("l_um = 0.1 um is under 0.13 um")
    monkeypatch.setattr(b, "all_cells", lambda: {"inverter_array_a": refuse})
    with pytest.raises(SystemExit, match="failed: inverter_array_a"):
        b.build(["inverter_array_a"], out)
    assert not list(out.rglob("inverter_array_a.*")), list(out.rglob("*"))


@pytest.mark.parametrize("content, words", [(b"", "empty"), (b"not a gds at all", "cannot be read"), (None, "no GDS")])
def test_empty_or_missing_gds_fails(tmp_path, monkeypatch, content, words):
    """Magic exits 0 but writes an empty, garbled or no GDS: the build fails and keeps none."""
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    out = tmp_path / "out"
    stale(out, "inverter_array_a")

    def fake_magic(tcl, log):
        gds = pathlib.Path(next(l for l in pathlib.Path(tcl).read_text().splitlines() if l.startswith("gds write")).split()[-1])
        if content is not None:
            gds.write_bytes(content)
        pathlib.Path(log).write_text("fake magic\n")
        return 0, ""
    monkeypatch.setattr(b, "magic", fake_magic)
    with pytest.raises(SystemExit, match="failed: inverter_array_a"):
        b.build(["inverter_array_a"], out)
    assert not (out / "gds" / "inverter_array_a.gds").exists()
    assert not (out / "manifest" / "inverter_array_a.json").exists()
    assert b.gds_problem(out / "gds" / "inverter_array_a.gds", "inverter_array_a") == "no GDS was written"


def test_gds_of_another_cell_fails(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    cell = layout.create_cell("nokit_cell")
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "x.gds"))
    assert "not ['inverter_array_a']" in b.gds_problem(tmp_path / "x.gds", "inverter_array_a")
    empty = kdb.Layout()
    empty.create_cell("inverter_array_a")
    empty.write(str(tmp_path / "y.gds"))
    assert b.gds_problem(tmp_path / "y.gds", "inverter_array_a") == "the GDS's top cell draws nothing"
