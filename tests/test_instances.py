"""Instances with named ports, and gm_cell built from them."""

import math
import os
import shutil

import klayout.db as kdb
import pytest

from euclay import tech
from euclay.primitive import Builder, Instance, OverlapError, PortError, RuleError
from euclay.prims.guard_ring import guard_ring
from euclay.prims.inverter_array import inverter_array
from euclay.spice import flatten


def arr(name="a"):
    return inverter_array(name, 0.13, 0.30, 0.60, [2])


def nets_of(cell):
    return {p: p for p in cell.ports}


def test_port_by_name_and_unknown_name_fails():
    a = arr()
    block = Builder("blk")
    use = block.place(a, "u1", 1000, 2000, nets_of(a))
    layer, b = use.port("in1")
    (text, lay0, b0), = [lab for lab in a.labels if lab[0] == "in1"]
    assert layer == lay0 and b == (b0[0] + 1000, b0[1] + 2000, b0[2] + 1000, b0[3] + 2000)
    with pytest.raises(PortError, match="no port 'nokit_port'"):
        use.port("nokit_port")
    with pytest.raises(PortError, match="no port 'in1' .*|has no label on metal4"):
        use.port("in1", tech.M4)


def test_unknown_or_missing_port_in_nets_fails():
    a = arr()
    with pytest.raises(PortError, match="no port in9"):
        Builder("blk").place(a, "u1", 0, 0, nets_of(a) | {"in9": "x"})
    nets = nets_of(a)
    del nets["vss"]
    with pytest.raises(PortError, match="port vss is not connected"):
        Builder("blk").place(a, "u1", 0, 0, nets)


def test_pin_on_the_wrong_net_fails():
    a = arr()
    block = Builder("blk")
    use = block.place(a, "u1", 0, 0, nets_of(a) | {"in1": "sig"})
    with pytest.raises(PortError, match="is on net sig, not in1"):
        block.pin("in1", use, "in1")


@pytest.mark.parametrize("first, second", [((0, 0), (1000, 0)), ((1000, 0), (0, 0))])
def test_overlapping_instances_fail(first, second):
    a = arr()
    block = Builder("blk")
    block.place(a, "u1", *first, nets_of(a))
    with pytest.raises(OverlapError, match="overlaps instance u1"):
        block.place(a, "u2", *second, nets_of(a))


def test_touching_instances_pass_and_one_grid_step_of_overlap_fails():
    a = arr()
    x0, _, x1, _ = a.bbox
    block = Builder("blk")
    block.place(a, "u1", 0, 0, nets_of(a))
    block.place(a, "u2", x1 - x0, 0, nets_of(a))              # abutting: shares an edge, no area
    with pytest.raises(OverlapError):
        block.place(a, "u3", 2 * (x1 - x0) - tech.GRID, 0, nets_of(a))


def test_ring_around_a_cell_is_no_overlap_but_a_shape_inside_it_is():
    """A ring's bounding box holds the inside cell; only drawn shapes count."""
    a = arr()
    x0, y0, x1, y1 = a.bbox
    ring = guard_ring("r", "ptap", (x1 - x0 + 2000) / 1000, (y1 - y0 + 2000) / 1000, 0.3)
    block = Builder("blk")
    block.place(ring, "ring", 0, 0, {"vss": "vss"})
    block.place(a, "core", 1000 - x0, 1000 - y0, nets_of(a))
    with pytest.raises(OverlapError):
        block.place(a, "core2", -x0 - 100, 1000 - y0, nets_of(a))   # onto the ring's left side


def test_duplicate_names_and_non_identifiers_fail():
    a = arr()
    block = Builder("blk")
    block.place(a, "u1", 0, 0, nets_of(a))
    with pytest.raises(RuleError, match="two instances are named u1"):
        block.place(a, "u1", 20000, 0, nets_of(a))
    for bad in ("1cell", "a b", "x-y", "", "cell;rm"):
        with pytest.raises(RuleError, match="not a plain identifier"):
            Builder(bad)
        with pytest.raises(RuleError, match="not a plain identifier"):
            inverter_array(bad, 0.13, 0.30, 0.60, [2])
    with pytest.raises(RuleError, match="off the 5 nm grid"):
        Instance("u9", a, 3, 0, nets_of(a))


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_non_finite_values_fail(value):
    with pytest.raises(RuleError, match="not a finite number"):
        tech.um_to_nm(value, "l_um")
    with pytest.raises(RuleError, match="not a finite number"):
        inverter_array("t", value, 0.30, 0.60, [2])
    with pytest.raises(RuleError, match="not a finite number"):
        guard_ring("t", "ptap", value, 5, 0.3)


def test_two_different_cells_of_one_name_fail():
    block = Builder("blk")
    a, b = arr("same"), inverter_array("same", 0.20, 0.30, 0.60, [2])
    block.place(a, "u1", 0, 0, nets_of(a))
    block.place(b, "u2", 20000, 0, nets_of(b))
    prim = block.primitive("test", {}, [], {}, block.spice([]))
    with pytest.raises(RuleError, match="two different cells are named same"):
        prim.cells()


def test_spice_x_lines_in_port_order_and_children_once():
    a = arr()
    block = Builder("blk")
    block.place(a, "u1", 0, 0, nets_of(a) | {"in1": "x", "out1": "y"})
    block.place(a, "u2", 20000, 0, nets_of(a) | {"in1": "y", "out1": "z"})
    text = block.spice(["x", "z", "vt", "vsl", "vss"])
    assert text.count(".subckt a ") == 1
    assert "Xu1 x y vt vsl vss a" in text and "Xu2 y z vt vsl vss a" in text
    flat = flatten(text, "blk")
    assert sorted((p, n) for p, _, n, _ in flat) == [
        ("Xu1/XMN1", ("y", "x", "vsl", "vss")), ("Xu1/XMP1", ("y", "x", "vt", "vt")),
        ("Xu2/XMN1", ("z", "y", "vsl", "vss")), ("Xu2/XMP1", ("z", "y", "vt", "vt"))]


def test_flatten_refuses_bad_netlists():
    a = arr()
    with pytest.raises(ValueError, match="no .subckt nokit_cell"):
        flatten(a.spice, "nokit_cell")
    with pytest.raises(ValueError, match="has no .ends"):
        flatten(a.spice.replace(".ends a", ""), "a")
    text = ".subckt top x\nXu x y a\n.ends top\n" + a.spice
    with pytest.raises(ValueError, match="2 nets for a's 5 ports"):
        flatten(text, "top")


# the GDS Magic writes

LAYERS = {tech.M1: (8, 0), tech.M2: (10, 0), tech.M3: (30, 0), tech.M4: (50, 0), tech.M5: (67, 0)}


@pytest.fixture(scope="module")
def gm_built(tmp_path_factory):
    assert shutil.which("magic"), "magic is missing: the GDS test cannot run"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    from euclay.build import build
    out = tmp_path_factory.mktemp("build")
    build(["gm_cell"], out)
    return out


def test_gm_cell_gds_is_two_levels_deep(gm_built):
    layout = kdb.Layout()
    layout.read(str(gm_built / "gds" / "gm_cell.gds"))
    top = layout.cell("gm_cell")
    uses = {inst.cell.name: inst for inst in top.each_inst()}
    assert set(uses) == {"gm_cell_core", "gm_cell_ring"}
    core = {inst.cell.name: str(inst.trans).split()[0] for inst in uses["gm_cell_core"].cell.each_inst()}
    assert core == {"gm_cell_core_arrl": "r0", "gm_cell_core_arrr": "m90"}   # the right array mirrored


def test_gm_cell_flat_metal_equals_the_model(gm_built):
    """Magic's placement (offsets and the mirror) equals the instances' own: the flattened GDS's
    metal, layer by layer, is the merged region of prim.flat_shapes()."""
    from euclay.blocks.gm_cell import gm_cell
    prim = gm_cell()
    layout = kdb.Layout()
    layout.read(str(gm_built / "gds" / "gm_cell.gds"))
    top = layout.cell("gm_cell")
    for layer, (num, dt) in LAYERS.items():
        index = layout.find_layer(num, dt)
        assert index is not None, layer
        drawn = kdb.Region(top.begin_shapes_rec(index))
        model = kdb.Region()
        for lay, (x0, y0, x1, y1) in prim.flat_shapes():
            if lay == layer:
                model.insert(kdb.Box(x0, y0, x1, y1))
        assert (drawn ^ model).is_empty(), (layer, (drawn ^ model).area())
