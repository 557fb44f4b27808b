"""Rail resistance from drawn straps and via cuts, against hand calculations, and its refusals."""

import json
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from euclay.measure import rail_r
from euclay.measure.rail_r import RailError, Sink

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_EXTRACT = PDK.joinpath(*rail_r.EXTRACT)
KIT_LAYERS = PDK / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

RS_M2, RS_TM1 = 0.088, 0.018


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(PDK))


def write_gds(path, boxes, labels=(), cell="rail"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box, *purpose in boxes:
        index = layout.layer(rail_r.GDS_LAYER[layer], purpose[0] if purpose else rail_r.DRAWING)
        top.shapes(index).insert(kdb.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(rail_r.GDS_LAYER[layer], rail_r.TEXT)).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


def cuts(layer, x0, y0, n, size=0.19, pitch=0.41):
    return [(layer, (x0 + k * pitch, y0, x0 + k * pitch + size, y0 + size)) for k in range(n)]


def sink(name, layer, box, current=1.0):
    return Sink(name, layer, box, current)


# straps against Rs L / W

def test_metal2_strap(tmp_path):
    """A Metal2 strap 1.1 um wide, off the grid, with 50 um between the source and sink boxes: 0.088 x 50 / 1.1 = 4.0 ohm."""
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0.13, 52, 1.23))])
    result = rail_r.measure(gds, "rail", [sink("end", "Metal2", (51, 0.13, 52, 1.23))],
                            source=("Metal2", (0, 0.13, 1, 1.23)))
    assert result.resistance[0] == pytest.approx(RS_M2 * 50 / 1.1, rel=0.02)


def test_metal2_strap_from_label(tmp_path):
    """The same strap fed at a pin box under the label vtune."""
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0.13, 52, 1.23)), ("Metal2", (0, 0.13, 1, 1.23), rail_r.PIN)],
                    labels=[("Metal2", "vtune", 0.5, 0.6)])
    result = rail_r.measure(gds, "rail", [sink("end", "Metal2", (51, 0.13, 52, 1.23))], net="vtune")
    assert result.resistance[0] == pytest.approx(RS_M2 * 50 / 1.1, rel=0.02)


def test_topmetal1_strap(tmp_path):
    """TopMetal1 1.8 um wide on the 0.5 um grid with 60 um between the boxes: 0.018 x 60 / 1.8 = 0.6 ohm."""
    gds = write_gds(tmp_path / "tm1.gds", [("TopMetal1", (0, 0.3, 64, 2.1))])
    result = rail_r.measure(gds, "rail", [sink("end", "TopMetal1", (62, 0.3, 64, 2.1))],
                            source=("TopMetal1", (0, 0.3, 2, 2.1)))
    assert result.steps["TopMetal1"] == pytest.approx(0.5)
    assert result.resistance[0] == pytest.approx(RS_TM1 * 60 / 1.8, rel=0.02)


# via cuts in parallel against R_cut / n

@pytest.mark.parametrize("via, lower, upper, per_cut", [("Via2", "Metal2", "Metal3", 9.0), ("TopVia1", "Metal5", "TopMetal1", 2.2)])
@pytest.mark.parametrize("n", [1, 4, 7])
def test_cuts_in_parallel(tmp_path, via, lower, upper, per_cut, n):
    size, pitch = (0.42, 0.84) if via == "TopVia1" else (0.19, 0.41)
    pad = (0, 0, 8, 3)
    gds = write_gds(tmp_path / "via.gds", [(lower, pad), (upper, pad)] + cuts(via, 1.0, 1.0, n, size, pitch))
    result = rail_r.measure(gds, "rail", [sink("top", upper, pad)], source=(lower, pad), metals=[lower, upper])
    assert result.resistance[0] == pytest.approx(per_cut / n, rel=1e-9)


def test_via_stack_in_series(tmp_path):
    """Metal2 up to Metal4 through 2 Via2 and 3 Via3 with the Metal3 landing pad covered by neither
    box: 9/2 + 9/3 ohm, and the pad's own resistance under 1 %."""
    boxes = [("Metal2", (0, 0, 3, 2)), ("Metal3", (0, 0, 3, 2)), ("Metal4", (0, 0, 3, 2))]
    boxes += cuts("Via2", 0.5, 0.5, 2) + cuts("Via3", 0.5, 1.2, 3)
    gds = write_gds(tmp_path / "stack.gds", boxes)
    result = rail_r.measure(gds, "rail", [sink("top", "Metal4", (0, 0, 3, 2))], source=("Metal2", (0, 0, 3, 2)))
    assert result.resistance[0] == pytest.approx(9 / 2 + 9 / 3, rel=0.01)


# the worst sink

def strap_with_two_taps(tmp_path):
    return write_gds(tmp_path / "taps.gds", [("Metal2", (0, 0, 60, 2))])


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_far_sink_is_worst(tmp_path, order):
    """Taps at 19 and 49 um from the source box on a 2 um Metal2 strap, near drawing 5 mA and far 1 mA:
    R 0.836 and 2.156 ohm, drops 6 x 0.836 = 5.02 mV and 5.02 + 1 x 1.32 = 6.34 mV."""
    gds = strap_with_two_taps(tmp_path)
    taps = {"near": sink("near", "Metal2", (20, 0, 20.25, 2), 5.0), "far": sink("far", "Metal2", (50, 0, 50.25, 2), 1.0)}
    result = rail_r.measure(gds, "rail", [taps[name] for name in order], source=("Metal2", (0, 0, 1, 2)))
    ohm = dict(zip(order, result.resistance))
    volt = dict(zip(order, result.drop))
    near, far = RS_M2 * 19 / 2, RS_M2 * 49 / 2
    assert ohm["near"] == pytest.approx(near, rel=0.02)
    assert ohm["far"] == pytest.approx(far, rel=0.02)
    assert volt["near"] == pytest.approx(6e-3 * near, rel=0.02)
    assert volt["far"] == pytest.approx(6e-3 * near + 1e-3 * (far - near), rel=0.02)
    assert result.worst(result.resistance)[0] == "far"
    assert result.worst(result.drop)[0] == "far"
    assert "| worst | | 2.1" in result.table() and "(far) |" in result.table()


# sinks off the net

def test_sink_on_another_net_fails(tmp_path):
    gds = write_gds(tmp_path / "two.gds", [("Metal2", (0, 0, 20, 1)), ("Metal2", (0, 3, 20, 4))])
    with pytest.raises(RailError, match="sink other is not connected to the source box on Metal2"):
        rail_r.measure(gds, "rail", [sink("other", "Metal2", (19, 3, 20, 4))], source=("Metal2", (0, 0, 1, 1)))


def test_sink_off_the_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [("Metal2", (0, 0, 20, 1))])
    with pytest.raises(RailError, match="sink air does not touch the net: no Metal2 metal"):
        rail_r.measure(gds, "rail", [sink("air", "Metal2", (19, 3, 20, 4))], source=("Metal2", (0, 0, 1, 1)))


def test_via_without_a_landing_fails(tmp_path):
    """Metal3 over the strap with no Via2 between them is another net."""
    gds = write_gds(tmp_path / "float.gds", [("Metal2", (0, 0, 20, 1)), ("Metal3", (15, 0, 20, 1))])
    with pytest.raises(RailError, match="sink up is not connected"):
        rail_r.measure(gds, "rail", [sink("up", "Metal3", (19, 0, 20, 1))], source=("Metal2", (0, 0, 1, 1)))


def test_corner_touch_fails_on_the_grid(tmp_path):
    """Two straps meeting at a corner on a grid line are one polygon to KLayout but no current can cross."""
    gds = write_gds(tmp_path / "corner.gds", [("Metal2", (0, 0, 10, 1)), ("Metal2", (10, 1, 20, 2))])
    with pytest.raises(RailError, match="sink far is not connected to the source box on Metal2 on the grid"):
        rail_r.measure(gds, "rail", [sink("far", "Metal2", (19, 1, 20, 2))], source=("Metal2", (0, 0, 1, 1)))


def test_left_out_layer_breaks_the_stack(tmp_path):
    """Without Metal3 the Via2 and Via3 cuts join nothing, so Metal4 is another net."""
    boxes = [("Metal2", (0, 0, 3, 2)), ("Metal3", (0, 0, 3, 2)), ("Metal4", (0, 0, 3, 2))]
    boxes += cuts("Via2", 0.5, 0.5, 2) + cuts("Via3", 0.5, 1.2, 3)
    gds = write_gds(tmp_path / "stack.gds", boxes)
    with pytest.raises(RailError, match="sink top is not connected"):
        rail_r.measure(gds, "rail", [sink("top", "Metal4", (0, 0, 3, 2))], source=("Metal2", (0, 0, 3, 2)),
                       metals=["Metal2", "Metal4"])


def test_slanted_metal_covers_its_area():
    """A 45 degree strap and a triangle, off the grid: the cells' metal adds up to the drawn area."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    region = kdb.Region()
    region.insert(kdb.Polygon([kdb.Point(130, 70), kdb.Point(1130, 70), kdb.Point(9130, 8070), kdb.Point(8130, 8070)]))
    region.insert(kdb.Polygon([kdb.Point(20000, 0), kdb.Point(26010, 0), kdb.Point(20000, 3370)]))
    grid = rail_r.Grid("Metal2", region.merged(), 250, 0)
    assert grid.cover.sum() * 250 ** 2 == pytest.approx(region.area(), rel=1e-9)
    assert grid.cover.max() <= 1.0


# missing and garbled inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(RailError, match="is missing"):
        rail_r.measure(tmp_path / "none.gds", "rail", [sink("a", "Metal2", (0, 0, 1, 1))], source=("Metal2", (0, 0, 1, 1)))


def test_empty_gds_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(RailError, match="is empty"):
        rail_r.measure(tmp_path / "empty.gds", "rail", [sink("a", "Metal2", (0, 0, 1, 1))], source=("Metal2", (0, 0, 1, 1)))


def test_garbled_gds_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", [("Metal2", (0, 0, 20, 1))]).read_bytes()
    (tmp_path / "bad.gds").write_bytes(good[:len(good) // 2] + b"\x00\x07\xff" * 20)
    with pytest.raises(RailError, match="is garbled"):
        rail_r.measure(tmp_path / "bad.gds", "rail", [sink("a", "Metal2", (0, 0, 1, 1))], source=("Metal2", (0, 0, 1, 1)))


def test_gds_without_the_layers_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("rail").shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "activ.gds"))
    with pytest.raises(RailError, match="no shapes on Metal1"):
        rail_r.measure(tmp_path / "activ.gds", "rail", [sink("a", "Metal2", (0, 0, 1, 1))], source=("Metal2", (0, 0, 1, 1)))


def test_unknown_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0, 20, 1))])
    with pytest.raises(RailError, match="has no cell nokit_cell"):
        rail_r.measure(gds, "nokit_cell", [sink("a", "Metal2", (19, 0, 20, 1))], source=("Metal2", (0, 0, 1, 1)))


def test_label_not_found_fails(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0, 20, 1))], labels=[("Metal2", "vsl", 0.5, 0.5)])
    with pytest.raises(RailError, match="no label vtune"):
        rail_r.measure(gds, "rail", [sink("a", "Metal2", (19, 0, 20, 1))], net="vtune")


def test_label_off_its_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0, 20, 1))], labels=[("Metal2", "vtune", 0.5, 5.0)])
    with pytest.raises(RailError, match="is not on Metal2 metal"):
        rail_r.measure(gds, "rail", [sink("a", "Metal2", (19, 0, 20, 1))], net="vtune")


@pytest.mark.parametrize("net, source, reason", [(None, None, "no source"), ("vtune", ("Metal2", (0, 0, 1, 1)), "not both")])
def test_source_given_once(tmp_path, net, source, reason):
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0, 20, 1))], labels=[("Metal2", "vtune", 0.5, 0.5)])
    with pytest.raises(RailError, match=reason):
        rail_r.measure(gds, "rail", [sink("a", "Metal2", (19, 0, 20, 1))], net=net, source=source)


# the kit's figures

def test_kit_resistances():
    values = rail_r.kit_resistances()
    assert values == pytest.approx({"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                                    "TopMetal1": 0.018, "TopMetal2": 0.011, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0,
                                    "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1})


def test_layer_table_matches_the_kit():
    text = KIT_LAYERS.read_text()
    table = dict(re.findall(r"<name>(\w+\.\w+)</name>\s*<source>(\d+/\d+)</source>", text))
    for name, number, _ in rail_r.STACK:
        assert table[f"{name}.drawing"] == f"{number}/{rail_r.DRAWING}"
        if name in rail_r.METALS:
            assert table[f"{name}.pin"] == f"{number}/{rail_r.PIN}"
            assert table[f"{name}.text"] == f"{number}/{rail_r.TEXT}"
            assert table[f"{name}.label"] == f"{number}/{rail_r.LABEL}"


def edited_rules(tmp_path, old, new):
    text = KIT_EXTRACT.read_text()
    assert re.search(old, text, re.M)
    path = tmp_path / "extract.tech"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


@pytest.mark.parametrize("old, missing", [(r"^ resist \(allm6\)/metal6 .*\n", "metal6 \\(TopMetal1\\)"),
                                          (r"^ contact via5 .*\n", "via5 \\(TopVia1\\)")])
def test_rules_missing_a_resistance_fail(tmp_path, old, missing):
    path = edited_rules(tmp_path, old, "")
    with pytest.raises(RailError, match=f"no typical resist or contact rule for {missing}"):
        rail_r.kit_resistances(path)


def test_rules_with_a_garbled_value_fail(tmp_path):
    path = edited_rules(tmp_path, r"^( resist \(allm2\)/metal2 +)88", r"\g<1>8x8")
    with pytest.raises(RailError, match="cannot read the value"):
        rail_r.kit_resistances(path)


def test_rules_without_an_extract_section_fail(tmp_path):
    path = edited_rules(tmp_path, r"^extract\n", "")
    with pytest.raises(RailError, match="no extract section"):
        rail_r.kit_resistances(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RailError, match="nokit.*cannot read"):
        rail_r.kit_resistances()


def test_a_strap_measured_with_edited_rules(tmp_path):
    """Metal2 at 176 mohm/sq in place of 88 doubles the strap's resistance."""
    path = edited_rules(tmp_path, r"^( resist \(allm2\)/metal2 +)88", r"\g<1>176")
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0, 22, 1))])
    result = rail_r.measure(gds, "rail", [sink("end", "Metal2", (21, 0, 22, 1))], source=("Metal2", (0, 0, 1, 1)), extract=path)
    assert result.resistance[0] == pytest.approx(2 * RS_M2 * 20, rel=0.02)


# the sinks file

def write_sinks(path, text):
    path.write_text(text)
    return path


def test_sinks_file(tmp_path):
    path = write_sinks(tmp_path / "s.toml", 'current_ma = 2.0\n\n[[sink]]\nname = "a"\nlayer = "Metal2"\n'
                                            'box_um = [1, 2, 3, 4]\n\n[[sink]]\nname = "b"\nlayer = "TopMetal1"\n'
                                            'box_um = [5, 6, 7, 8]\ncurrent_ma = 0.5\n')
    sinks = rail_r.read_sinks(path)
    assert [(s.name, s.layer, s.box_um, s.current_ma) for s in sinks] == [
        ("a", "Metal2", (1, 2, 3, 4), 2.0), ("b", "TopMetal1", (5, 6, 7, 8), 0.5)]


@pytest.mark.parametrize("text, reason", [
    ('[[sink]]\nname = "a"\nlayer = "Metal2"\nbox_um = [1, 2, 3, 4]\n', "no current_ma"),
    ('current_ma = 1\n[[sink]]\nname = "a"\nlayer = "Metal9"\nbox_um = [1, 2, 3, 4]\n', "not one of"),
    ('current_ma = 1\n[[sink]]\nname = "a"\nlayer = "Metal2"\nbox_um = [3, 2, 1, 4]\n', "x1 < x2"),
    ('current_ma = 1\n[[sink]]\nname = "a"\nlayer = "Metal2"\nbox_um = [1, 2, 3]\n', "is not \\[x1"),
    ('current_ma = 1\n[[sink]]\nname = "a"\nlayer = "Metal2"\nbox_um = [1, 2, 3, 4]\n'
     '[[sink]]\nname = "a"\nlayer = "Metal2"\nbox_um = [5, 2, 6, 4]\n', "more than once"),
    ('current_ma = 1\n', "lacks sink"),
    ('current_ma = 1\n[[sink]]\nname = "a"\nlayer = "Metal2"\nbox_um = [1, 2, 3, 4', "no end of line"),
])
def test_bad_sinks_file_fails(tmp_path, text, reason):
    with pytest.raises(RailError, match=reason):
        rail_r.read_sinks(write_sinks(tmp_path / "s.toml", text))


# command line

def strap_files(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", [("Metal2", (0, 0, 22, 1)), ("Metal2", (0, 0, 1, 1), rail_r.PIN)],
                    labels=[("Metal2", "vtune", 0.5, 0.5)])
    sinks = write_sinks(tmp_path / "s.toml", 'current_ma = 1.5\n\n[[sink]]\nname = "end"\nlayer = "Metal2"\nbox_um = [21, 0, 22, 1]\n')
    return gds, sinks


def test_command_line(tmp_path, capsys):
    gds, sinks = strap_files(tmp_path)
    assert rail_r.main([str(gds), "rail", "--net", "vtune", "--sinks", str(sinks), "--json", str(tmp_path / "r.json")]) == 0
    out = capsys.readouterr().out
    assert "| end | Metal2 | 1.7" in out and out.rstrip().endswith("rail_r rail vtune: done")
    record = json.loads((tmp_path / "r.json").read_text())
    assert record["worst_resistance"]["sink"] == "end"
    assert record["sinks"][0]["resistance_ohm"] == pytest.approx(RS_M2 * 20, rel=0.02)
    assert record["sinks"][0]["drop_mv"] == pytest.approx(1.5 * record["sinks"][0]["resistance_ohm"], rel=1e-9)


def test_limit_just_past(tmp_path, capsys):
    gds, sinks = strap_files(tmp_path)
    args = [str(gds), "rail", "--net", "vtune", "--sinks", str(sinks)]
    assert rail_r.main(args) == 0
    ohm = rail_r.measure(gds, "rail", rail_r.read_sinks(sinks), net="vtune").resistance[0]
    capsys.readouterr()
    assert rail_r.main(args + ["--max-ohm", f"{ohm * 1.001:.6f}"]) == 0
    assert rail_r.main(args + ["--max-ohm", f"{ohm * 0.999:.6f}"]) == 1
    assert "FAIL sink end at" in capsys.readouterr().out


def test_command_line_failure_is_one_plain_line(tmp_path):
    _, sinks = strap_files(tmp_path)
    run = subprocess.run([sys.executable, "-m", "euclay.measure.rail_r", str(tmp_path / "none.gds"), "rail",
                          "--net", "vtune", "--sinks", str(sinks)], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PDK_ROOT=str(PDK)))
    assert run.returncode == 1
    assert run.stdout.splitlines() == [f"rail_r rail vtune: FAIL GDS {tmp_path / 'none.gds'} is missing"]


# a block of the filter's size

def mesh_block(tmp_path):
    """200 x 150 um: five TopMetal1 straps 5 um wide up the block, three TopMetal2 straps across it
    joined by TopVia2 arrays, and at 20 cell feeds a via stack from TopMetal1 down to a Metal2 rail."""
    boxes, sinks = [], []
    for x in (10, 50, 90, 130, 170):
        boxes.append(("TopMetal1", (x, 0, x + 5, 150)))
        for y in (20, 75, 130):
            boxes.append(("TopMetal2", (0, y, 200, y + 5)))
            for row in range(3):
                boxes += cuts("TopVia2", x + 0.6, y + 0.6 + row * 1.8, 3, 0.9, 1.8)
        for y in (10, 45, 100, 140):
            stack = (x + 1, y, x + 4, y + 3)
            boxes += [(name, stack) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
            boxes += cuts("TopVia1", x + 1.1, y + 1.1, 3, 0.42, 0.84)
            for via in ("Via2", "Via3", "Via4"):
                for row in range(5):
                    boxes += cuts(via, x + 1.2, y + 0.3 + row * 0.5, 6)
            boxes.append(("Metal2", (0, y + 1, 200, y + 2)))
            sinks.append(sink(f"x{x}y{y}", "Metal2", (x + 1, y + 1, x + 4, y + 2), 0.2))
    gds = write_gds(tmp_path / "block.gds", boxes + [("TopMetal2", (0, 20, 4, 25), rail_r.PIN)],
                    labels=[("TopMetal2", "vtune", 2, 22.5)])
    return gds, sinks


def test_block_of_the_filter_size(tmp_path):
    """The feed farthest from the pin at the block's lower left is the worst in both figures."""
    gds, sinks = mesh_block(tmp_path)
    result = rail_r.measure(gds, "rail", sinks, net="vtune")
    assert result.nodes > 40000
    assert result.worst(result.resistance)[0] == result.worst(result.drop)[0] == "x170y140"
    assert all(0 < ohm < 2 for ohm in result.resistance)
