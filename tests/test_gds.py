"""The GDS that Magic writes from a generator's Tcl: its top cell and its port labels."""

import os
import shutil

import klayout.db as kdb
import pytest

from euclay.build import build
from euclay.cells import PRIMITIVES


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for tool in ("magic",):
        assert shutil.which(tool), f"{tool} is missing: the GDS test cannot run"
    assert os.environ.get("PDK_ROOT") or os.path.isdir("/opt/pdk"), "no PDK_ROOT"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    out = tmp_path_factory.mktemp("build")
    build(["inverter_array_a", "guard_ring_a", "cmim_array_b"], out)
    return out


@pytest.mark.parametrize("name", ["inverter_array_a", "guard_ring_a", "cmim_array_b"])
def test_gds_has_top_cell_and_port_labels(built, name):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [name]
    top = layout.cell(name)
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            texts.add(shape.text.string)
    assert set(PRIMITIVES[name]().ports) <= texts, texts
    assert (built / "netlist" / f"{name}.spice").read_text().startswith("*")


def test_build_refuses_unknown_cell(tmp_path):
    from euclay.build import main
    with pytest.raises(SystemExit, match="unknown cell: nokit_cell"):
        main(["--only", "nokit_cell", "--out", str(tmp_path)])
