"""The cap_cmim unit array and its capacitance function."""

import itertools
import math

import pytest

from euclay import tech
from euclay.blocks.lpf4.netlist import mim_c, mim_grid, mim_side_um
from euclay.cells import PRIMITIVES
from euclay.measure import cmim_ac
from euclay.measure.values import FigureError
from euclay.primitive import RuleError
from euclay.prims.cmim_array import cmim_array, cmim_c, cmim_side_um

R = tech.rule


def boxes(prim, layer):
    return [b for lay, b in prim.shapes if lay == layer]


def gap(a, b):
    """Euclidean distance between two boxes (0 if they touch or overlap)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def inside(a, b, margin=0):
    """Box a inside box b by margin on every side."""
    return a[0] >= b[0] + margin and a[1] >= b[1] + margin and a[2] <= b[2] - margin and a[3] <= b[3] - margin


# refusals

@pytest.mark.parametrize("args, words", [
    ((1.135, 2.0, 1, 1), "w_um = 1.135 um is under 1.14 um"),             # one grid step under MIM.a
    ((2.0, 1.135, 1, 1), "l_um = 1.135 um is under 1.14 um"),
    ((1.14, 1.14, 1, 1), "unit area 1.2996 um2 is under 1.3 um2"),        # MIM.f: 1.2996 < 1.30
    ((75.005, 75.0, 1, 1), "unit area 5625.38 um2 is over 5625 um2"),     # MIM.g
    ((2.0001, 2.0, 1, 1), "w_um = 2.0001 um is off the 5 nm grid"),
    ((2.0, 2.003, 1, 1), "l_um = 2.003 um is off the 5 nm grid"),
    ((2.0, 2.0, 0, 1), "rows = 0"),
    ((2.0, 2.0, -1, 1), "rows = -1"),
    ((2.0, 2.0, 1, 0), "cols = 0"),
    ((2.0, 2.0, 1.0, 1), "rows = 1.0"),
    ((2.0, 2.0, 1, 2.5), "cols = 2.5"),
    ((2.0, 2.0, True, 1), "rows = True"),
    ((2.0, 2.0, 1, "2"), "cols = '2'"),
    ((float("nan"), 2.0, 1, 1), "w_um = nan is not a finite number"),
    ((2.0, float("inf"), 1, 1), "l_um = inf is not a finite number"),
    (("2", 2.0, 1, 1), "w_um = '2' is not a finite number"),
    ((None, 2.0, 1, 1), "w_um = None is not a finite number"),
])
def test_refuses(args, words):
    with pytest.raises(RuleError, match=words.replace("(", r"\(")):
        cmim_array("t", *args)


def test_refuses_a_dummy_ring_flag_that_is_no_bool():
    with pytest.raises(RuleError, match="dummy_ring = 1 is not True or False"):
        cmim_array("t", 5.0, 5.0, 1, 1, dummy_ring=1)


@pytest.mark.parametrize("args, words", [
    ((2.675, 2.675, 1, 1), "cols: the active TopMetal1 sheet, 1.635 um, is under TM1.a"),   # one step under 2.68
    ((2.68, 2.675, 1, 1), "rows: the active TopMetal1 sheet, 1.635 um, is under TM1.a"),
    ((2.175, 5.0, 2, 2), "w_um = 2.175 um leaves a mimcc under 1.14 um"),                   # one step under 2.18
])
def test_refuses_units_too_small_for_a_dummy_ring(args, words):
    with pytest.raises(RuleError, match=words):
        cmim_array("t", *args, dummy_ring=True)


@pytest.mark.parametrize("args, ring", [
    ((1.14, 1.145, 1, 1), False),     # MIM.a and just over MIM.f (1.3053 um2)
    ((75.0, 75.0, 1, 1), False),      # MIM.g: 5625 um2 exactly
    ((2.68, 2.68, 1, 1), True),       # a lone unit with a ring: the TopMetal1 sheet is TM1.a wide
    ((2.18, 2.18, 2, 2), True),       # mimcc just 1.14 um inside the TM1.b insets
])
def test_just_at_the_limits(args, ring):
    prim = cmim_array("t", *args, dummy_ring=ring)
    for box in boxes(prim, tech.MIMCC):
        assert box[2] - box[0] >= R("mimcc_w") and box[3] - box[1] >= R("mimcc_w")
    sheet = prim.labels[0][2]
    assert sheet[2] - sheet[0] >= R("tm1_w") and sheet[3] - sheet[1] >= R("tm1_w")


# the capacitance function

def test_cmim_c_by_hand():
    """C = 1.5e-15 w l + 40e-18 * 2 (w + l), w and l in um (the kit's cmim_core, cap_carea of the
    typical corner): 12.96 x 12.96 um gives 251.9424 + 2.0736 = 254.016 fF; 5 x 3 um gives
    22.5 + 0.64 = 23.14 fF, and at wcs (1.1 x cap_carea) 24.75 + 0.64 = 25.39 fF, at bcs (0.9 x)
    20.25 + 0.64 = 20.89 fF."""
    assert cmim_c(12.96, 12.96) == pytest.approx(254.016e-15, rel=1e-9)
    assert cmim_c(5, 3) == pytest.approx(23.14e-15, rel=1e-9)
    assert cmim_c(3, 5) == pytest.approx(23.14e-15, rel=1e-9)
    assert cmim_c(5, 3, "wcs") == pytest.approx(25.39e-15, rel=1e-9)
    assert cmim_c(5, 3, "bcs") == pytest.approx(20.89e-15, rel=1e-9)


def test_cmim_side_is_the_inverse_on_the_grid():
    assert cmim_side_um(254.016e-15) == 12.96
    assert cmim_side_um(254.0e-15) == 12.96                 # 12.9596 um rounds to the 5 nm grid
    assert cmim_side_um(cmim_c(7.5, 7.5, "wcs"), "wcs") == 7.5


@pytest.mark.parametrize("call, words", [
    (lambda: cmim_c(0, 2), "positive size"),
    (lambda: cmim_c(2, -1), "positive size"),
    (lambda: cmim_c(float("nan"), 2), "not a finite number"),
    (lambda: cmim_c(2, 2, "tt"), "cap corners are typ, bcs, wcs"),
    (lambda: cmim_side_um(0.0), "not a positive capacitance"),
    (lambda: cmim_side_um(-1e-15), "not a positive capacitance"),
    (lambda: cmim_side_um(float("inf")), "not a finite number"),
    (lambda: cmim_side_um("1e-13"), "not a finite number"),
    (lambda: cmim_side_um(1e-13, "slow"), "cap corners"),
])
def test_capacitance_function_refuses(call, words):
    with pytest.raises(RuleError, match=words):
        call()


def test_lpf4_sizing_uses_the_one_function():
    """The filter's sizing (mim_c, mim_side_um of its netlist module) is this function, not a copy."""
    for side in (4.0, 12.96, 19.555):
        assert mim_c(side) == cmim_c(side, side)
        assert mim_c(side, 3) == 9 * cmim_c(side, side)
        assert mim_side_um(cmim_c(side, side)) == side


@pytest.mark.parametrize("c_f, unit_um, units", [
    (254e-15, 3.25, 4),      # 12.96 um whole: 3.99 units of 3.25 um
    (577e-15, 3.25, 6),      # 19.56 um whole: 6.02 units
    (254e-15, 6.0, 2),
    (254e-15, 30.0, 1),      # never fewer than one unit
])
def test_mim_grid_by_hand(c_f, unit_um, units):
    n, side = mim_grid(c_f, unit_um)
    assert n == units
    assert mim_c(side, n) == pytest.approx(c_f, rel=2e-3)     # the unit side on the 5 nm grid


# against the kit's model

@pytest.mark.parametrize("corner, w, l", [("tt", 12.96, 12.96), ("tt", 2.0, 2.0), ("ss", 5.0, 3.0), ("ff", 12.96, 12.96)])
def test_ac_of_the_kits_cap_cmim(tmp_path, corner, w, l):
    """C = Im(I)/(2 pi f V) of the kit's cap_cmim (benches/cmim/cmim_ac.sp, one ngspice run) equals
    cmim_c at the corner's cap section within 0.5 %. At 12.96 um, half or twice the function, or the
    area term alone (the perimeter is 2.07 of 254.02 fF, 0.82 %), would be past the limit."""
    cap = cmim_ac.runner().corners[corner][2]
    c_sim = cmim_ac.simulate(tmp_path, w, l, corner)
    model = cmim_c(w, l, cap)
    assert abs(cmim_ac.check(c_sim, model)) <= cmim_ac.LIMIT
    area_only = {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}[cap] * w * l
    for wrong in (2 * model, model / 2, area_only):
        with pytest.raises(FigureError, match="against"):
            cmim_ac.check(c_sim, wrong)


def test_ac_check_limit():
    assert cmim_ac.check(100e-15, 100.49e-15) == pytest.approx(0.0049)
    assert cmim_ac.check(100e-15, 99.51e-15) == pytest.approx(-0.0049)
    with pytest.raises(FigureError, match=r"\+0.510 % against"):
        cmim_ac.check(100e-15, 100.51e-15)
    with pytest.raises(FigureError, match=r"-0.510 % against"):
        cmim_ac.check(100e-15, 99.49e-15)


@pytest.mark.parametrize("c_sim", [None, float("nan"), float("inf"), 0.0, -1e-15, "2.5e-13", True])
def test_ac_check_refuses_garbled_figures(c_sim):
    with pytest.raises(FigureError, match="is not a (finite number|positive capacitance)"):
        cmim_ac.check(c_sim, 254e-15)


def test_ac_run_fails_on_a_missing_figure(tmp_path, monkeypatch):
    """A run whose figures hold no c_ff fails (the ngspice runner stubbed to return another figure)."""
    monkeypatch.setattr(cmim_ac.runner(), "run", lambda *a, **k: {"other": 1.0})
    with pytest.raises(FigureError, match="not printed: c_ff"):
        cmim_ac.simulate(tmp_path, 12.96, 12.96)


# manifest, subcircuit, geometry

KEYS = {"kind", "rows", "cols", "dummy_ring", "unit_nm", "pitch_nm", "mim_count", "c_f", "extent"}


@pytest.mark.parametrize("rows, cols, ring, mims", [(1, 2, False, 2), (2, 3, False, 6), (2, 3, True, 20),
                                                     (1, 1, True, 9), (3, 1, True, 15)])
def test_manifest_counts(rows, cols, ring, mims):
    prim = cmim_array("t", 5.0, 3.0, rows, cols, dummy_ring=ring)
    m = prim.manifest
    assert set(m) == KEYS
    assert (m["kind"], m["rows"], m["cols"], m["dummy_ring"]) == ("cmim_array", rows, cols, ring)
    assert m["unit_nm"] == [5000, 3000] and m["pitch_nm"] == [5600, 3600]
    assert m["mim_count"] == mims == len(boxes(prim, tech.MIMCAP))
    assert m["c_f"] == pytest.approx(rows * cols * 23.14e-15, rel=1e-12)
    assert tuple(m["extent"]) == prim.bbox


@pytest.mark.parametrize("ring", [False, True])
def test_subcircuit_lists_active_units_only(ring):
    prim = cmim_array("t", 5.0, 3.0, 2, 3, dummy_ring=ring)
    assert prim.ports == ["top", "bot"] and [lab[0] for lab in prim.labels] == ["top", "bot"]
    assert [lab[1] for lab in prim.labels] == [tech.M6, tech.M5]
    lines = prim.spice.splitlines()
    assert lines[0].startswith("* t: 2 x 3 cap_cmim units of 5 x 3 um") and "138.840 fF at typ" in lines[0]
    assert lines[1] == ".subckt t top bot" and lines[-1] == ".ends t"
    units = [ln for ln in lines if ln.startswith("X")]
    assert units == [f"XC{r}_{c} top bot cap_cmim w=5u l=3u" for r in range(2) for c in range(3)]


@pytest.mark.parametrize("args, ring", [((5.0, 3.0, 2, 3), True), ((2.0, 2.0, 1, 2), False), ((2.205, 3.335, 2, 2), True),
                                        ((1.14, 1.145, 1, 1), False), ((12.96, 12.96, 1, 1), True)])
def test_geometry(args, ring):
    """On the 5 nm grid; MIMs exactly MIM.b apart (closest pair) and MIM.c inside Metal5; each mimcc
    in one MIM, TM1.a wide or more; TopMetal1 of the two nets TM1.b apart and each MIM.e from the
    other net's MIMs; via5 outside every MIM and the mimcc-to-via5 space from every mimcc."""
    prim = cmim_array("t", *args, dummy_ring=ring)
    for layer, box in prim.shapes:
        assert all(v % tech.GRID == 0 for v in box), (layer, box)
        assert box[2] > box[0] and box[3] > box[1]
    mims = boxes(prim, tech.MIMCAP)
    plate, = boxes(prim, tech.M5)
    assert min(gap(a, b) for a, b in itertools.combinations(mims, 2)) == R("mim_s") if len(mims) > 1 else True
    assert all(inside(m, plate, R("mim_m5_enc")) for m in mims)
    for cc in boxes(prim, tech.MIMCC):
        assert sum(inside(cc, m) for m in mims) == 1
        assert min(cc[2] - cc[0], cc[3] - cc[1]) >= R("mimcc_w")
    sheet = prim.labels[0][2]
    tops = [m for m in mims if any(inside(cc, m) and inside(cc, sheet) for cc in boxes(prim, tech.MIMCC))]
    assert len(tops) == prim.manifest["rows"] * prim.manifest["cols"]
    others = [b for b in boxes(prim, tech.M6) if b != sheet]
    assert len(others) == (4 if ring else 0)
    for b in others:
        assert gap(b, sheet) >= R("tm1_s")
        assert all(gap(b, m) >= R("mim_tm1_s") for m in tops)
        assert min(b[2] - b[0], b[3] - b[1]) >= R("tm1_w")
    assert all(gap(sheet, m) >= R("mim_tm1_s") for m in mims if m not in tops)
    if ring:   # the frame: bottom, top, left, right; its hole and its outer edge
        bottom, top, left, right = others
        hole = (left[2], bottom[3], right[0], top[1])
        outer = (bottom[0], bottom[1], top[2], top[3])
    for v in boxes(prim, tech.VIA5):
        assert all(gap(v, m) > 0 for m in mims)
        assert all(gap(v, cc) >= R("mimcc_via5_s") for cc in boxes(prim, tech.MIMCC))
        assert inside(v, outer, R("tv1_tm1_enc") - R("tv1_m5_enc")) and gap(v, hole) > 0
        assert inside(v, plate)
    assert bool(boxes(prim, tech.VIA5)) == ring


def test_the_three_sets():
    a, b, c = (PRIMITIVES[f"cmim_array_{k}"]() for k in "abc")
    assert (a.manifest["rows"], a.manifest["cols"], a.manifest["dummy_ring"], a.manifest["mim_count"]) == (1, 2, False, 2)
    assert (b.manifest["rows"], b.manifest["cols"], b.manifest["dummy_ring"], b.manifest["mim_count"]) == (2, 3, True, 20)
    assert b.manifest["unit_nm"][0] != b.manifest["unit_nm"][1]
    side, units = 3.25, 4
    assert c.manifest["unit_nm"] == [round(side * 1000)] * 2 and c.manifest["mim_count"] == (units + 2) ** 2
    assert c.manifest["c_f"] == pytest.approx(mim_c(side, units))
