"""The primitive generators: refusals, manifests and the grid."""

import re

import pytest

from euclay import tech
from euclay.cells import PRIMITIVES, ringed
from euclay.primitive import RuleError
from euclay.prims.guard_ring import guard_ring
from euclay.prims.inverter_array import inverter_array

GOOD = dict(l_um=0.20, wn_um=0.50, wp_um=1.00, fingers=[2, 4])


def array(**change):
    args = GOOD | change
    return inverter_array("t", args["l_um"], args["wn_um"], args["wp_um"], args["fingers"])


@pytest.mark.parametrize("change, words", [
    ({"l_um": 0.2023}, "off the 5 nm grid"),
    ({"l_um": 0.125}, "under 0.13"),
    ({"wn_um": 0.5001}, "off the 5 nm grid"),
    ({"wn_um": 0.295}, "wn_um = 0.295 um is under 0.3"),
    ({"wp_um": 0.295}, "wp_um = 0.295 um is under 0.3"),
    ({"wp_um": 1.0004}, "off the 5 nm grid"),
    ({"fingers": [3]}, "even finger count"),
    ({"fingers": [2, 0]}, "even finger count"),
    ({"fingers": []}, "is empty"),
    ({"fingers": [2.0]}, "even finger count"),
])
def test_inverter_array_refuses(change, words):
    with pytest.raises(RuleError, match=words):
        array(**change)


def test_inverter_array_limits_pass():
    """Just at each limit the generator draws."""
    array(l_um=0.13, wn_um=0.30, wp_um=0.30, fingers=[2])


@pytest.mark.parametrize("args, words", [
    (("xtap", 5, 5), "'ptap' or 'ntap'"),
    (("ptap", 5.0001, 5), "off the 5 nm grid"),
    (("ptap", 5, 1.995), "inner_h_um = 1.995 um is under 2.0"),
    (("ntap", 1.995, 5), "inner_w_um = 1.995 um is under 2.0"),
])
def test_guard_ring_refuses(args, words):
    with pytest.raises(RuleError, match=words):
        guard_ring("t", *args)


def test_guard_ring_refuses_thin_ring():
    with pytest.raises(RuleError, match="width_um = 0.295 is under 0.3"):
        guard_ring("t", "ptap", 5, 5, width_um=0.295)


def test_guard_ring_just_at_limits():
    guard_ring("t", "ntap", 2.0, 2.0, width_um=0.30)


def test_guard_ring_is_closed():
    """Four sides whose union has no gap: every corner square is covered twice."""
    ring = guard_ring("t", "ptap", 4, 3, width_um=0.4)
    x0, y0, x1, y1 = ring.manifest["outer"]
    sides = [b for layer, b in ring.shapes if layer == tech.PTAP]
    assert len(sides) == 4
    for cx, cy in ((x0 + 1, y0 + 1), (x1 - 1, y0 + 1), (x0 + 1, y1 - 1), (x1 - 1, y1 - 1)):
        assert sum(b[0] <= cx <= b[2] and b[1] <= cy <= b[3] for b in sides) == 2
    conts = [b for layer, b in ring.shapes if layer == tech.PTAPC]
    assert len(conts) == 4


def test_inverter_array_manifest_dummies_and_ports():
    prim = array(fingers=[2, 4, 6])
    assert prim.manifest["dummies_per_row"] == [2, 2]
    assert prim.manifest["dummy_gates"] == 4
    assert prim.ports == ["in1", "in2", "in3", "out1", "out2", "out3", "vt", "vsl", "vss"]
    assert [lab[0] for lab in prim.labels] == prim.ports
    assert "ng=6" in prim.spice and "w=3u" in prim.spice


def test_dummy_gates_at_both_ends_of_each_row():
    """Poly over ndiff (and pdiff) nearest each end belongs to a dummy whose pad is outside the row."""
    prim = array(fingers=[2, 2])
    polys = sorted(b for layer, b in prim.shapes if layer == tech.POLY and b[2] - b[0] == 200)
    ndiff = [b for layer, b in prim.shapes if layer == tech.NDIFF][0]
    over = [b for b in polys if b[1] < ndiff[3] and b[3] > ndiff[1]]
    # the two outermost gates over the N row stop at the row's own pad side (not shared with PMOS)
    assert over[0][3] < prim.manifest["pins"]["middle_y"] and over[-1][3] < prim.manifest["pins"]["middle_y"]


@pytest.mark.parametrize("name", sorted(PRIMITIVES))
def test_every_primitive_on_grid(name):
    prim = PRIMITIVES[name]()
    for layer, box in prim.flat_shapes():
        assert all(v % tech.GRID == 0 for v in box), (layer, box)
        assert box[2] > box[0] and box[3] > box[1]


def test_three_sets_each():
    """Three sets a primitive; the inverter array a fourth with mixed gate lengths (inverter_array_d)."""
    kinds = {}
    for name in PRIMITIVES:
        kinds.setdefault(PRIMITIVES[name]().kind, []).append(name)
    assert {kind: len(names) for kind, names in kinds.items()} == {"inverter_array": 4, "guard_ring": 3, "cmim_array": 3}
    assert PRIMITIVES["inverter_array_d"]().manifest["gate_l_nm"] == [130, 200, 130]


def test_ringed_strap_needs_a_metal1_port():
    with pytest.raises(ValueError):
        ringed("t", "ntap", 0.5, array(), strap="in1")   # in1 is a Metal2 pin


def test_gm_cell_layout_netlist_equals_xschem_sizes():
    """The layout generator's own subcircuit (used by the window study's variants) has the
    devices, sizes and nets that the xschem schematic's checker demands of the unit cell's sizes
    (design/lpf4_sizes.toml [cells.gm]), with l_self_um and l_cross_um as in the design and
    changed, unequal, in both orders: exactly the devices of a kind whose length differs are named."""
    import sys
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1] / "xschem"))
    from check_sizes import compare
    from euclay.blocks.gm_cell import gm_cell_spice, load_sizes
    size = load_sizes()
    assert compare(gm_cell_spice(size), size) == []
    half = gm_cell_spice(dict(size, wp_um=round(size["wp_um"] / 2 / 0.005) * 0.005))   # about half, on the grid
    assert compare(half, size)
    kinds = {"l_self_um": (3, 6), "l_cross_um": (4, 5)}
    for l_self, l_cross in ((0.16, 0.3), (0.3, 0.16)):
        mixed = dict(size, l_self_um=l_self, l_cross_um=l_cross)
        assert compare(gm_cell_spice(mixed), mixed) == []
        errs = compare(gm_cell_spice(size), mixed)   # every self and cross device at the design's length
        assert sorted(e.split(":")[0] for e in errs) == sorted(f"XM{t}{k}" for k in (3, 4, 5, 6) for t in "NP"), errs
        for e in errs:
            key = next(key for key, invs in kinds.items() if int(e.split(":")[0][-1]) in invs)
            assert "l=" in e and key in e, e


def test_gm_cell_sizes_refuse_missing_and_garbled(tmp_path):
    """The loader's refusals in full are in test_gm_sizes.py; here the alias sizes() keeps them."""
    from euclay.blocks.gm_cell import sizes
    with pytest.raises(RuleError, match="no such file"):
        sizes(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[cells.gm]\nl_um = 0.2\nwn_um = \n")
    with pytest.raises(RuleError, match="not valid TOML"):
        sizes(bad)
    bad.write_text("[cells.gm]\nl_um = 0.2\n")
    with pytest.raises(RuleError, match="lacks nf_signal .*, wn_um "):
        sizes(bad)
    bad.write_text("[gm_cell]\nl_um = 0.2\n")
    with pytest.raises(RuleError, match=r"no \[cells.gm\] table"):
        sizes(bad)


@pytest.mark.parametrize("kwargs, words", [
    ({"inner_h_um": 5.0001}, "inner_h_um = 5.0001 um is off the 5 nm grid"),
    ({"width_um": 0.3002}, "width_um = 0.3002 um is off the 5 nm grid"),
    ({"inner_w_um": "5"}, "is not a finite number"),
])
def test_guard_ring_refuses_more(kwargs, words):
    args = {"kind": "ptap", "inner_w_um": 5, "inner_h_um": 5, "width_um": 0.3} | kwargs
    with pytest.raises(RuleError, match=words):
        guard_ring("t", **args)


def test_inverter_array_refuses_width_list_of_wrong_length():
    with pytest.raises(RuleError, match="wn_um has 1 widths for 2 inverters"):
        array(wn_um=[0.5])


def test_inverter_array_refuses_under_rule_width_in_a_list():
    with pytest.raises(RuleError, match=re.escape("wp_um[2] = 0.29 um is under 0.3")):
        array(wp_um=[1.0, 0.29])


# one gate length per inverter

@pytest.mark.parametrize("l_um, words", [
    ([0.2], "l_um has 1 lengths for 2 inverters"),
    ([0.2, 0.2, 0.2], "l_um has 3 lengths for 2 inverters"),
    ([0.2, 0.125], "l_um[2] = 0.125 um is under 0.13"),      # one grid step under Gat.a1
    ([0.125, 0.2], "l_um[1] = 0.125 um is under 0.13"),
    ([0.2023, 0.2], "l_um[1] = 0.2023 um is off the 5 nm grid"),
    ([0.2, True], "l_um[2] = True is not a finite number"),
    ([0.2, "0.2"], "l_um[2] = '0.2' is not a finite number"),
])
def test_inverter_array_refuses_bad_length_list(l_um, words):
    with pytest.raises(RuleError, match=re.escape(words)):
        array(l_um=l_um)


def test_inverter_array_length_list_at_limit():
    array(l_um=[0.13, 0.13], wn_um=[0.30, 0.30], wp_um=0.30)


def gate_polys(prim):
    """The poly stripes that cross the middle of the NMOS row, left to right: (x0, x1)."""
    ndiff = [b for layer, b in prim.shapes if layer == tech.NDIFF]
    y = (max(b[1] for b in ndiff) + min(b[3] for b in ndiff)) // 2
    return sorted((b[0], b[2]) for layer, b in prim.shapes if layer == tech.POLY and b[1] < y < b[3])


@pytest.mark.parametrize("lengths", [[0.13, 0.20], [0.20, 0.13], [0.16, 0.30, 0.13], [0.135, 0.165]])
def test_each_gate_at_its_inverters_length(lengths):
    """Every gate of inverter k has length k, each dummy its neighbour's: unequal lengths in both
    orders, so that neither the shortest nor the longest stands for all."""
    fingers = [2, 4, 2][:len(lengths)]
    prim = array(l_um=lengths, fingers=fingers)
    want_nm = [round(v * 1000) for v in lengths]
    got = [x1 - x0 for x0, x1 in gate_polys(prim)]
    want = [want_nm[0]] + [L for L, nf in zip(want_nm, fingers) for _ in range(nf)] + [want_nm[-1]]
    assert got == want
    assert prim.manifest["gate_l_nm"] == want_nm
    assert prim.manifest["dummy_l_nm"] == [want_nm[0], want_nm[-1]]
    for k, L in enumerate(lengths, start=1):
        for t in "NP":
            line = next(ln for ln in prim.spice.splitlines() if ln.startswith(f"XM{t}{k} "))
            assert f"l={L:g}u" in line.split(), line


@pytest.mark.parametrize("lengths", [[0.13, 0.20], [0.20, 0.13], [0.135, 0.165], [0.145, 0.145], [0.33, 0.13]])
def test_mixed_lengths_keep_grid_and_rules(lengths):
    """Shapes on the 5 nm grid (odd multiples of 5 nm too), every diffusion contact Cnt.f from
    every gate, poly stripes Gat.b apart, every poly contact enclosed by Cnt.d in its pad."""
    prim = array(l_um=lengths)
    for layer, box in prim.shapes:
        assert all(v % tech.GRID == 0 for v in box), (layer, box)
    gates = gate_polys(prim)
    for (a0, a1), (b0, b1) in zip(gates, gates[1:]):
        assert b0 - a1 >= tech.rule("poly_s"), (a0, a1, b0, b1)
    for c in (b for layer, b in prim.shapes if layer == tech.NDIFFC):
        for g0, g1 in gates:
            assert c[2] <= g0 - tech.rule("cont_gate_s") or c[0] >= g1 + tech.rule("cont_gate_s"), (c, g0, g1)
    polys = [b for layer, b in prim.shapes if layer == tech.POLY]
    enc = tech.rule("cont_poly_enc")
    for c in (b for layer, b in prim.shapes if layer == tech.POLYC):
        assert c[2] - c[0] == tech.rule("cont") and c[3] - c[1] == tech.rule("cont"), c
        assert any(p[0] <= c[0] - enc and p[2] >= c[2] + enc and p[1] <= c[1] - enc and p[3] >= c[3] + enc
                   for p in polys), c


def test_ringed_refuses_off_grid_margin():
    with pytest.raises(RuleError, match="margin_um"):
        ringed("t", "ptap", 0.3, array(), margin_um=1.0001)
