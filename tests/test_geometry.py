"""The geometry check on built cells, on edited copies of their GDS and on drawn cap_cmim arrays."""

import dataclasses
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from euclay import geometry
from euclay.geometry import CONT_GAP_MAX_NM, GeometryError, LAYERS, check_cell, load_expectations, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXPECT = ROOT / "tests" / "cases" / "geometry_expectations.toml"
EXPECT_CMIM = EXPECT   # the cap_cmim entries are part of the one expectations file
FAULTS = ROOT / "tests" / "faults"
PRIMS = ["inverter_array_a", "inverter_array_b", "inverter_array_c", "inverter_array_d",
         "guard_ring_a", "guard_ring_b", "guard_ring_c", "cmim_array_a", "cmim_array_b", "cmim_array_c", "gm_cell"]
LPF4 = ["gm_cell_gq1", "gm_cell_gq2", "gm_cell_damp", "gm_cell_vcm", "lpf4_footer", "lpf4_pdbuf", "lpf4_vcm_switch",
        "lpf4_hold", "vcm_keeper", "lpf4_c_s1a_mim", "lpf4_c_rep_mim", "lpf4_c_s2a_mim", "lpf4_c_s1b_mim",
        "lpf4_c_s2b_mim", "lpf4"]
BUILT = PRIMS + LPF4
PATCHES = ["geometry_ring_left_out", "geometry_ring_opened", "geometry_ring_contacts_dropped", "geometry_dummy_dropped",
           "geometry_mim_dummy_ring_dropped"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert shutil.which("magic"), "magic is missing: the geometry tests cannot run"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    from euclay.build import build
    out = tmp_path_factory.mktemp("build")
    build(BUILT, out)
    return out


@pytest.fixture(scope="module")
def exps():
    return load_expectations(EXPECT)


def copy_cell(built, tmp_path, name):
    """A build folder in tmp_path with the manifest and GDS of one built cell."""
    out = tmp_path / "build"
    for sub, ext in (("manifest", "json"), ("gds", "gds")):
        (out / sub).mkdir(parents=True, exist_ok=True)
        shutil.copy(built / sub / f"{name}.{ext}", out / sub / f"{name}.{ext}")
    return out


def edit_gds(path, change, cell=None):
    """Flatten the GDS at path (or only its cell of that name), let change(regions) edit
    {layer key: Region}, write it back."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell() if cell is None else layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    regions = {}
    for key, (layer, datatype) in LAYERS.items():
        index = layout.layer(layer, datatype)
        regions[key] = kdb.Region(top.shapes(index))
    change(regions)
    for key, (layer, datatype) in LAYERS.items():
        shapes = top.shapes(layout.layer(layer, datatype))
        shapes.clear()
        shapes.insert(regions[key])
    layout.write(str(path))


def taps(r, kind):
    return ((r["activ"] & r["psd"]) - r["nwell"]) if kind == "ptap" else ((r["activ"] & r["nwell"]) - r["psd"])


def ring_of(r, kind):
    """The tap polygon with a hole (the guard ring), found here without the check's code."""
    rings = [p for p in taps(r, kind).merged().each() if p.holes()]
    assert len(rings) == 1
    return rings[0]


def hole_box(ring):
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def reasons(build, name, exp):
    got, _ = check_cell(name, exp, build)
    return "; ".join(got)


# clean cells

@pytest.mark.parametrize("name", BUILT)
def test_clean_cell_passes(built, exps, name):
    got, facts = check_cell(name, exps[name], built)
    assert got == [], got
    if exps[name].kind == "cmim_array":
        rows, cols = exps[name].mim_grid
        ring = 2 if exps[name].dummy_ring else 0
        assert f"MIMs on a full {rows + ring} x {cols + ring} grid" in facts, facts
    else:
        assert "a dummy at each end" in facts


def test_cli_passes_clean_build_and_prints_a_line_a_cell(built, capsys):
    assert geometry.main(["--expect", str(EXPECT), "--build", str(built)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [line for line in lines if line.startswith("geometry ")]
    assert [line.split(":")[0] for line in lines] == [f"geometry {n}" for n in BUILT]
    assert all(line.split(": ", 1)[1].startswith("pass") for line in lines)


def test_hierarchical_gds_is_judged_flattened(built, exps, tmp_path):
    """The top cell (named as the cell) holds the drawing as two subcell instances, one of them
    shifted: the ring and its contacts in one subcell, the rest in the other."""
    name = "guard_ring_a"
    out = copy_cell(built, tmp_path, name)
    src = kdb.Layout()
    src.read(str(out / "gds" / f"{name}.gds"))
    flat = kdb.Layout()
    flat.dbu = src.dbu
    top = flat.create_cell(name)
    ring_cell, core_cell = flat.create_cell("ring_part"), flat.create_cell("core_part")
    r = {key: kdb.Region(src.top_cell().begin_shapes_rec(src.layer(*ld))) for key, ld in LAYERS.items()}
    ring = kdb.Region(ring_of(r, "ptap"))
    for key, ld in LAYERS.items():
        index = flat.layer(*ld)
        on_ring = r[key].interacting(ring) if key in ("activ", "cont", "psd") else kdb.Region()
        ring_cell.shapes(index).insert(on_ring.moved(1000, -2000))
        core_cell.shapes(index).insert((r[key] - on_ring).moved(1000, -2000))
    top.insert(kdb.CellInstArray(ring_cell.cell_index(), kdb.Trans(kdb.Vector(-1000, 2000))))
    top.insert(kdb.CellInstArray(core_cell.cell_index(), kdb.Trans(kdb.Vector(-1000, 2000))))
    flat.write(str(out / "gds" / f"{name}.gds"))
    assert [c.name for c in flat.top_cells()] == [name] and top.child_cells() == 2
    assert reasons(out, name, exps[name]) == ""


# the guard ring

def test_ring_left_out(built, exps, tmp_path):
    out = copy_cell(built, tmp_path, "guard_ring_a")

    def change(r):
        ring = kdb.Region(ring_of(r, "ptap"))
        r["cont"] = r["cont"] - r["cont"].inside(ring)
        r["activ"] = r["activ"] - ring
    edit_gds(out / "gds" / "guard_ring_a.gds", change)
    assert reasons(out, "guard_ring_a", exps["guard_ring_a"]) == "no ptap ring around the gates"


def slit(r, kind, side, width, short_by=0):
    """A slit `width` nm wide across the ring's `side`, between two of its contacts, cut out of
    Activ; short_by > 0 stops it that many nm short of the hole (a neck of tap stays)."""
    ring = ring_of(r, kind)
    o, h = ring.bbox(), hole_box(ring)
    conts = [c.bbox() for c in r["cont"].inside(kdb.Region(ring)).each()]
    if side in ("bottom", "top"):
        on = sorted(c for c in conts if (c.top <= h.bottom if side == "bottom" else c.bottom >= h.top))
        a, b = on[len(on) // 2 - 1], on[len(on) // 2]
        x = (a.right + b.left) // 2
        y0, y1 = (o.bottom - 10, h.bottom - short_by) if side == "bottom" else (h.top + short_by, o.top + 10)
        box = kdb.Box(x, y0, x + width, y1)
        assert b.left - a.right > width
    else:
        on = sorted((c for c in conts if (c.right <= h.left if side == "left" else c.left >= h.right)),
                    key=lambda c: c.bottom)
        a, b = on[len(on) // 2 - 1], on[len(on) // 2]
        y = (a.top + b.bottom) // 2
        x0, x1 = (o.left - 10, h.left - short_by) if side == "left" else (h.right + short_by, o.right + 10)
        box = kdb.Box(x0, y, x1, y + width)
    r["activ"] = r["activ"] - kdb.Region(box)


@pytest.mark.parametrize("name, kind, side", [("guard_ring_a", "ptap", "bottom"), ("guard_ring_a", "ptap", "right"),
                                              ("guard_ring_b", "ntap", "left"), ("guard_ring_c", "ptap", "top"),
                                              ("gm_cell", "ptap", "left")])
def test_ring_opened_by_one_grid_step(built, exps, tmp_path, name, kind, side):
    """A cut of 5 nm (one grid step) through one side opens the ring."""
    out = copy_cell(built, tmp_path, name)
    edit_gds(out / "gds" / f"{name}.gds", lambda r: slit(r, kind, side, 5))
    assert reasons(out, name, exps[name]) == f"{kind} ring around the gates is open (its tap has no hole)"


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_with_a_neck_of_one_grid_step_stays_closed(built, exps, tmp_path, side):
    """The same cut stopped 5 nm short of the hole leaves the ring closed: it passes."""
    out = copy_cell(built, tmp_path, "guard_ring_a")
    edit_gds(out / "gds" / "guard_ring_a.gds", lambda r: slit(r, "ptap", side, 5, short_by=5))
    assert reasons(out, "guard_ring_a", exps["guard_ring_a"]) == ""


def test_ring_contacts_dropped(built, exps, tmp_path):
    out = copy_cell(built, tmp_path, "guard_ring_b")

    def change(r):
        r["cont"] = r["cont"] - r["cont"].inside(kdb.Region(ring_of(r, "ntap")))
    edit_gds(out / "gds" / "guard_ring_b.gds", change)
    assert reasons(out, "guard_ring_b", exps["guard_ring_b"]) == \
        "ntap ring has no contacts along its bottom, top, left and right sides"


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_contacts_dropped_on_one_side(built, exps, tmp_path, side):
    out = copy_cell(built, tmp_path, "guard_ring_c")

    def change(r):
        ring = ring_of(r, "ptap")
        h = hole_box(ring)
        on = {"bottom": lambda c: c.top <= h.bottom, "top": lambda c: c.bottom >= h.top,
              "left": lambda c: c.right <= h.left, "right": lambda c: c.left >= h.right}[side]
        drop = [c for c in r["cont"].inside(kdb.Region(ring)).each() if on(c.bbox())]
        assert drop
        r["cont"] = r["cont"] - kdb.Region(drop)
    edit_gds(out / "gds" / "guard_ring_c.gds", change)
    assert reasons(out, "guard_ring_c", exps["guard_ring_c"]) == f"ptap ring has no contacts along its {side} side"


def test_gate_outside_the_ring(built, exps, tmp_path):
    """A device drawn outside the ring: the ring's hole leaves it out (and it is a third row)."""
    out = copy_cell(built, tmp_path, "guard_ring_a")

    def change(r):
        o = ring_of(r, "ptap").bbox()
        r["activ"] += kdb.Region(kdb.Box(o.right + 1000, 0, o.right + 2000, 500))
        r["gatpoly"] += kdb.Region(kdb.Box(o.right + 1400, -200, o.right + 1530, 700))
    edit_gds(out / "gds" / "guard_ring_a.gds", change)
    got = reasons(out, "guard_ring_a", exps["guard_ring_a"])
    assert "ptap ring's hole leaves out 1 of 9 gates" in got
    assert "3 diffusion rows with gates, expected 2" in got


def test_ring_of_the_other_tap(built, exps, tmp_path):
    """An expectation of an ntap ring against a ptap ring: both the manifest and the GDS fail."""
    exp = geometry.Expectation("guard_ring", "ntap", 2, (2, 2))
    got = reasons(copy_cell(built, tmp_path, "guard_ring_a"), "guard_ring_a", exp)
    assert got == "manifest declares ring ptap, expected ntap; no ntap ring around the gates"


def test_ring_expected_around_a_bare_array(built, tmp_path):
    exp = geometry.Expectation("inverter_array", "ptap", 2, (2, 2))
    got = reasons(copy_cell(built, tmp_path, "inverter_array_a"), "inverter_array_a", exp)
    assert got == "manifest declares ring none, expected ptap; no ptap ring around the gates"


def synthetic_ring(path, name, bottom_conts, side_conts=None):
    """A ptap ring (outer 0..10 um, 0.5 um wide; hole 500..9500 nm) around one row of three
    gates, with 160 nm contacts on the bottom side at the given x positions (left edges) and on
    the other sides at side_conts (default: every 340 nm)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    L = {key: layout.layer(*ld) for key, ld in LAYERS.items()}
    ring = kdb.Region(kdb.Box(0, 0, 10000, 10000)) - kdb.Region(kdb.Box(500, 500, 9500, 9500))
    top.shapes(L["activ"]).insert(ring)
    top.shapes(L["psd"]).insert(ring.sized(30))
    top.shapes(L["activ"]).insert(kdb.Box(3000, 4000, 6000, 4500))
    for x in (3400, 4400, 5400):
        top.shapes(L["gatpoly"]).insert(kdb.Box(x, 3800, x + 130, 4700))
    side_conts = side_conts if side_conts is not None else list(range(500, 9500 - 160 + 1, 340))
    for x in bottom_conts:
        top.shapes(L["cont"]).insert(kdb.Box(x, 170, x + 160, 330))
    for v in side_conts:
        top.shapes(L["cont"]).insert(kdb.Box(v, 9670, v + 160, 9830))        # top
        top.shapes(L["cont"]).insert(kdb.Box(170, v, 330, v + 160))          # left
        top.shapes(L["cont"]).insert(kdb.Box(9670, v, 9830, v + 160))        # right
    layout.write(str(path))


def contacts_with_gaps(gaps):
    """Left edges of 160 nm contacts along the hole's bottom edge (500..9500) with the given gaps
    between neighbours, then every 340 nm to the end."""
    xs, x = [500], 500
    for g in gaps:
        x += 160 + g
        xs.append(x)
    while x + 340 + 160 <= 9500:
        x += 340
        xs.append(x)
    return xs


@pytest.mark.parametrize("gaps, worst", [
    ([CONT_GAP_MAX_NM], None),                          # just at the bound: passes
    ([CONT_GAP_MAX_NM + 5], CONT_GAP_MAX_NM + 5),       # one grid step over
    ([CONT_GAP_MAX_NM + 5, 500], CONT_GAP_MAX_NM + 5),  # the longer gap first ...
    ([500, CONT_GAP_MAX_NM + 5], CONT_GAP_MAX_NM + 5),  # ... and last
    ([1200, 1100], 1200),
    ([1100, 1200], 1200),
])
def test_ring_contact_gap_bound(tmp_path, gaps, worst):
    path = tmp_path / "ring.gds"
    synthetic_ring(path, "ring", contacts_with_gaps(gaps))
    got = geometry.ring_faults(geometry.Gds(path, "ring"), "ptap")
    if worst is None:
        assert got == []
    else:
        assert got == [f"ptap ring's bottom side has {worst / 1000:g} um without a contact (over 1 um)"]


@pytest.mark.parametrize("first, last, worst", [
    (500 + CONT_GAP_MAX_NM, 9500 - 160, None),              # the hole's corner to the first contact: at the bound
    (505 + CONT_GAP_MAX_NM, 9500 - 160, CONT_GAP_MAX_NM + 5),
    (500, 9500 - 160 - CONT_GAP_MAX_NM - 5, CONT_GAP_MAX_NM + 5),   # after the last contact
])
def test_ring_contact_gap_at_the_ends(tmp_path, first, last, worst):
    xs = list(range(first, last + 1, 340))
    if xs[-1] != last:
        xs.append(last)
    path = tmp_path / "ring.gds"
    synthetic_ring(path, "ring", xs)
    got = geometry.ring_faults(geometry.Gds(path, "ring"), "ptap")
    assert got == ([] if worst is None else
                   [f"ptap ring's bottom side has {worst / 1000:g} um without a contact (over 1 um)"])


def add_ring(path, outer, width, contacted):
    """A second square ptap ring (outer = (x0, y0, x1, y1)) in the synthetic GDS at path, with
    contacts every 340 nm along the middle of each side, or none."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    x0, y0, x1, y1 = outer
    ring = kdb.Region(kdb.Box(*outer)) - kdb.Region(kdb.Box(x0 + width, y0 + width, x1 - width, y1 - width))
    top.shapes(layout.layer(*LAYERS["activ"])).insert(ring)
    top.shapes(layout.layer(*LAYERS["psd"])).insert(ring.sized(30))
    if contacted:
        c = width // 2 - 80
        for v in range(x0 + width, x1 - width - 160 + 1, 340):
            for box in (kdb.Box(v, y0 + c, v + 160, y0 + c + 160), kdb.Box(v, y1 - c - 160, v + 160, y1 - c),
                        kdb.Box(x0 + c, v, x0 + c + 160, v + 160), kdb.Box(x1 - c - 160, v, x1 - c, v + 160)):
                top.shapes(layout.layer(*LAYERS["cont"])).insert(box)
    layout.write(str(path))


@pytest.mark.parametrize("where", [(-6000, 0, -3000, 3000), (13000, 0, 16000, 3000)])
def test_ring_beside_an_empty_ring(tmp_path, where):
    """A second, uncontacted ring that holds no gate, left or right of the guard ring (so before or
    after it in the check's order): the ring that holds the gates is judged, and passes."""
    path = tmp_path / "ring.gds"
    synthetic_ring(path, "ring", contacts_with_gaps([]))
    add_ring(path, where, 500, contacted=False)
    assert geometry.ring_faults(geometry.Gds(path, "ring"), "ptap") == []


@pytest.mark.parametrize("inner_contacted, outer_contacted, words", [
    (True, False, []),
    (False, True, ["ptap ring has no contacts along its bottom, top, left and right sides"]),
])
def test_double_ring_judges_the_inner_one(tmp_path, inner_contacted, outer_contacted, words):
    """Two closed rings around the same gates: the inner (smaller) one is the guard ring judged, in
    both orders of which one is contacted; an outer ring does not stand in for it."""
    path = tmp_path / "ring.gds"
    synthetic_ring(path, "ring", contacts_with_gaps([]) if inner_contacted else [],
                   side_conts=None if inner_contacted else [])
    add_ring(path, (-2000, -2000, 12000, 12000), 500, contacted=outer_contacted)
    assert geometry.ring_faults(geometry.Gds(path, "ring"), "ptap") == words


def test_ring_with_two_holes(tmp_path):
    """A bar of tap across the ring splits its hole: not one hole."""
    path = tmp_path / "ring.gds"
    synthetic_ring(path, "ring", contacts_with_gaps([]))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    bar = kdb.Box(500, 7000, 9500, 7300)
    top.shapes(layout.layer(*LAYERS["activ"])).insert(bar)
    top.shapes(layout.layer(*LAYERS["psd"])).insert(bar.enlarged(30, 30))
    layout.write(str(path))
    assert geometry.ring_faults(geometry.Gds(path, "ring"), "ptap") == ["ptap ring has 2 holes, not one"]


# dummy gates

def row_gates(r):
    """Rows (bottom first, then left first where two share a bottom) and their gates (left first),
    found here without the check's code."""
    act, gates = r["activ"].merged(), (r["activ"] & r["gatpoly"]).merged()
    rows = sorted(act.interacting(gates).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    return [(row, sorted((g.bbox() for g in (gates & kdb.Region(row)).each()), key=lambda b: b.left)) for row in rows]


@pytest.mark.parametrize("name, row, end", [("inverter_array_a", 0, "left"), ("inverter_array_a", 0, "right"),
                                            ("inverter_array_b", 1, "left"), ("inverter_array_d", 1, "right"),
                                            ("guard_ring_b", 0, "right"), ("gm_cell", 1, "left")])
def test_dummy_gate_dropped(built, exps, tmp_path, name, row, end):
    out = copy_cell(built, tmp_path, name)

    def change(r):
        _, gates = row_gates(r)[row]
        gate = gates[0] if end == "left" else gates[-1]
        poly = r["gatpoly"].merged()
        r["gatpoly"] = poly - poly.interacting(kdb.Region(gate))
    edit_gds(out / "gds" / f"{name}.gds", change)
    got = reasons(out, name, exps[name])
    rows = exps[name].rows
    assert got.startswith(f"diffusion row {row + 1} of {rows} has no dummy gate at its {end} end: "
                          "its outermost gate is joined on poly to "), got
    assert ";" not in got, got


@pytest.mark.parametrize("gap, joined", [(0, True), (5, False)])
def test_dummy_joined_on_poly(built, exps, tmp_path, gap, joined):
    """A poly bridge above the NMOS row from the left dummy to the next gate joins them; the same
    bridge stopped one grid step (5 nm) short of the next gate does not."""
    name = "inverter_array_c"
    out = copy_cell(built, tmp_path, name)

    def change(r):
        row, gates = row_gates(r)[0]
        top = row.bbox().top
        right = gates[1].left + 20 if joined else gates[1].left - gap
        r["gatpoly"] += kdb.Region(kdb.Box(gates[0].left, top + 40, right, top + 140))
    edit_gds(out / "gds" / f"{name}.gds", change)
    got = reasons(out, name, exps[name])
    if joined:
        # the next gate is the first of inverter 1's 8 fingers, joined to all of them in both rows
        assert got == "diffusion row 1 of 2 has no dummy gate at its left end: " \
                      "its outermost gate is joined on poly to 16 other gates"
    else:
        assert got == ""


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_without_contact_beyond(built, exps, tmp_path, end):
    name = "inverter_array_b"
    out = copy_cell(built, tmp_path, name)

    def change(r):
        row, gates = row_gates(r)[1]
        rb = row.bbox()
        beyond = kdb.Box(rb.left, rb.bottom, gates[0].left, rb.top) if end == "left" else \
            kdb.Box(gates[-1].right, rb.bottom, rb.right, rb.top)
        drop = r["cont"].inside(kdb.Region(beyond))
        assert not drop.is_empty()
        r["cont"] = r["cont"] - drop
    edit_gds(out / "gds" / f"{name}.gds", change)
    assert reasons(out, name, exps[name]) == \
        f"diffusion row 2 of 2 has no dummy gate at its {end} end: the diffusion beyond its outermost gate has no contact"


def test_dummy_with_no_diffusion_beyond(built, exps, tmp_path):
    name = "inverter_array_a"
    out = copy_cell(built, tmp_path, name)

    def change(r):
        row, gates = row_gates(r)[0]
        rb = row.bbox()
        cut = kdb.Region(kdb.Box(rb.left, rb.bottom, gates[0].left, rb.top))
        r["activ"] = r["activ"] - cut
        r["cont"] = r["cont"] - r["cont"].interacting(cut)
    edit_gds(out / "gds" / f"{name}.gds", change)
    assert reasons(out, name, exps[name]) == \
        "diffusion row 1 of 2 has no dummy gate at its left end: its outermost gate has no diffusion beyond it"


def test_row_missing(built, exps, tmp_path):
    """The PMOS row's gates removed: one row left, expected two."""
    name = "inverter_array_a"
    out = copy_cell(built, tmp_path, name)

    def change(r):
        row, _ = row_gates(r)[1]
        r["activ"] = r["activ"] - kdb.Region(row)
    edit_gds(out / "gds" / f"{name}.gds", change)
    assert reasons(out, name, exps[name]) == "1 diffusion row with gates, expected 2"


# manifests

@pytest.mark.parametrize("name, text, words", [
    ("inverter_array_a", None, "is missing"),
    ("inverter_array_a", "", "is empty"),
    ("inverter_array_a", " \n", "is empty"),
    ("inverter_array_a", '{"kind": "inverter_array", "rows": 2,', "is garbled (not JSON"),
    ("inverter_array_a", '[2, [2, 2], null]', "is garbled (a JSON list, not an object)"),
    ("inverter_array_a", '{"kind": "inverter_array", "rows": 2, "dummies_per_row": [2, 2]}', "lacks 'ring'"),
    ("inverter_array_a", '{"rows": 2, "dummies_per_row": [2, 2], "ring": null}', "lacks 'kind'"),
    ("inverter_array_a", '{"kind": "inverter_array", "rows": "2", "dummies_per_row": [2, 2], "ring": null}',
     "rows = '2' is not a count"),
    ("inverter_array_a", '{"kind": "inverter_array", "rows": true, "dummies_per_row": [2, 2], "ring": null}',
     "rows = True is not a count"),
    ("inverter_array_a", '{"kind": "inverter_array", "rows": 2, "dummies_per_row": [2, "2"], "ring": null}',
     "dummies_per_row = [2, '2'] is not a list of counts"),
    ("inverter_array_a", '{"kind": "inverter_array", "rows": 2, "dummies_per_row": [2, 2], "ring": "none"}',
     "ring = 'none' is not null, 'ptap' or 'ntap'"),
    ("inverter_array_a", '{"kind": "guard_ring", "rows": 2, "dummies_per_row": [2, 2], "ring": null}',
     "declares kind 'guard_ring', expected 'inverter_array'"),
    ("guard_ring_a", '{"kind": "guard_ring", "ring": "ptap", "closed": true, "rows": 0, "dummies_per_row": []}',
     "lacks 'inside'"),
    ("guard_ring_a", '{"kind": "guard_ring", "ring": "ptap", "closed": true, "inside": {"rows": 2}}',
     "(inside) lacks 'dummies_per_row'"),
    ("guard_ring_a", '{"kind": "guard_ring", "ring": "ptap", "closed": false, '
                     '"inside": {"rows": 2, "dummies_per_row": [2, 2]}}', "declares its ring not closed"),
])
def test_manifest_missing_empty_or_garbled_fails(built, exps, tmp_path, name, text, words):
    out = copy_cell(built, tmp_path, name)
    path = out / "manifest" / f"{name}.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    got = reasons(out, name, exps[name])
    assert words in got and got.startswith(f"manifest {path}"), got
    assert ";" not in got, got      # the GDS itself passes


@pytest.mark.parametrize("name, key, value, words", [
    ("inverter_array_a", "dummies_per_row", [0, 0], "manifest declares dummies_per_row [0, 0], expected [2, 2]"),
    ("inverter_array_b", "dummies_per_row", [1, 1], "manifest declares dummies_per_row [1, 1], expected [2, 2]"),
    ("inverter_array_c", "rows", 1, "manifest declares rows 1, expected 2"),
    ("inverter_array_d", "ring", "ptap", "manifest declares ring ptap, expected none"),
    ("gm_cell", "ring", None, "manifest declares ring none, expected ptap"),
    ("gm_cell", "dummies_per_row", [2, 2, 2, 0], "manifest declares dummies_per_row [2, 2, 2, 0], expected [2, 2, 2, 2]"),
    ("guard_ring_b", "ring", "ptap", "manifest declares ring ptap, expected ntap"),
    ("guard_ring_c", "inside.dummies_per_row", [], "manifest declares dummies_per_row [], expected [2, 2]"),
])
def test_manifest_contradicting_the_expectation_fails(built, exps, tmp_path, name, key, value, words):
    """The generator declares other than the hand-written expectation (e.g. no dummy): it fails
    though the GDS is right."""
    out = copy_cell(built, tmp_path, name)
    path = out / "manifest" / f"{name}.json"
    m = json.loads(path.read_text())
    holder = m
    *outer, last = key.split(".")
    for k in outer:
        holder = holder[k]
    holder[last] = value
    path.write_text(json.dumps(m))
    assert reasons(out, name, exps[name]) == words


def test_manifest_extra_keys_are_left_alone(built, exps, tmp_path):
    out = copy_cell(built, tmp_path, "gm_cell")
    path = out / "manifest" / "gm_cell.json"
    m = json.loads(path.read_text()) | {"instances": ["gm_cell_arr", "gm_cell_ring"], "note": None}
    path.write_text(json.dumps(m))
    assert reasons(out, "gm_cell", exps["gm_cell"]) == ""


# GDS that cannot be read

@pytest.mark.parametrize("damage, words", [
    ("missing", "is missing"),
    ("empty", "is empty"),
    ("garbage", "is garbled"),
    ("truncated", "is garbled"),
    ("renamed", "has top cell(s) ['other'], not the one top cell inverter_array_a"),
    ("two_tops", "not the one top cell inverter_array_a"),
    ("no_shapes", "has no shapes"),
])
def test_gds_missing_or_garbled_fails(built, exps, tmp_path, damage, words):
    name = "inverter_array_a"
    out = copy_cell(built, tmp_path, name)
    path = out / "gds" / f"{name}.gds"
    data = path.read_bytes()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_bytes(b"")
    elif damage == "garbage":
        path.write_bytes(b"not a GDS file\n" * 20)
    elif damage == "truncated":
        path.write_bytes(data[: len(data) // 2])
    else:
        layout = kdb.Layout()
        layout.read(str(path))
        if damage == "renamed":
            layout.top_cell().name = "other"
        elif damage == "two_tops":
            layout.create_cell("stray").shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 500, 500))
        else:
            for index in layout.layer_indexes():
                layout.top_cell().shapes(index).clear()
        layout.write(str(path))
    got = reasons(out, name, exps[name])
    assert words in got and f"GDS {path}" in got, got


# expectations

def write(tmp_path, text):
    path = tmp_path / "expect.toml"
    path.write_text(text)
    return path


GOOD = '[inverter_array.x]\nring = "none"\nrows = 2\ndummies_per_row = [2, 2]\n'
BLOCK = '[lpf4.x]\nring = "ptap"\nrows = 2\ndummies_per_row = [2, 2]\n'


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("", "holds no expectation"),
    ("[inverter_array.x]\nring = \n", "not valid TOML"),
    ('[resistor.x]\nring = "none"\nrows = 0\ndummies_per_row = []\n', "unknown kind [resistor]"),
    ('[inverter_array]\nring = "none"\n', "must hold one table a parameter set"),
    (GOOD.replace("rows = 2\n", ""), "lacks rows"),
    (GOOD + "dummy = true\n", "unknown key(s) dummy"),
    (GOOD + "mim_grid = [1, 2]\n", "unknown key(s) mim_grid"),
    (GOOD.replace('"none"', '"nwell"'), "ring = 'nwell', not one of ptap, ntap, none"),
    (GOOD.replace("rows = 2", 'rows = "2"'), "rows = '2', not a count"),
    (GOOD.replace("rows = 2", "rows = true"), "rows = True, not a count"),
    (GOOD.replace("[2, 2]", "[2]"), "dummies_per_row = [2], not a list of 2 counts"),
    (GOOD.replace("[2, 2]", "[2, 1]"), "the check decides only 2 a row"),
    (GOOD.replace("[2, 2]", "[0, 0]"), "the check decides only 2 a row"),
    (GOOD + GOOD.replace("inverter_array", "gm_cell"), "x is named under [inverter_array] and [gm_cell]"),
    ('[cmim_array.c]\nring = "none"\nrows = 0\ndummies_per_row = []\nmim_grid = [1, 2]\n', "lacks dummy_ring"),
    ('[cmim_array.c]\nring = "none"\nrows = 0\ndummies_per_row = []\nmim_grid = [0, 2]\ndummy_ring = true\n',
     "mim_grid = [0, 2], not [rows, cols]"),
    ('[cmim_array.c]\nring = "none"\nrows = 0\ndummies_per_row = []\nmim_grid = [1, 2]\ndummy_ring = 1\n',
     "dummy_ring = 1, not true or false"),
    (GOOD + "mim_grids = []\n", "unknown key(s) mim_grids"),
    (BLOCK, "lacks mim_grids"),
    (BLOCK + "mim_grid = [1, 2]\nmim_grids = []\n", "unknown key(s) mim_grid"),
    (BLOCK + "mim_grids = [[4, 0]]\n", "mim_grids = [[4, 0]], not a list of [rows, cols]"),
    (BLOCK + "mim_grids = [4, 4]\n", "mim_grids = [4, 4], not a list of [rows, cols]"),
    (BLOCK + "mim_grids = [[4, 4, 1]]\n", "mim_grids = [[4, 4, 1]], not a list of [rows, cols]"),
    (BLOCK + 'mim_grids = "4 x 4"\n', "mim_grids = '4 x 4', not a list of [rows, cols]"),
])
def test_expectations_missing_or_garbled_fail(tmp_path, capsys, built, text, words):
    path = tmp_path / "none.toml" if text is None else write(tmp_path, text)
    with pytest.raises(GeometryError) as e:
        load_expectations(path)
    assert words in str(e.value)
    assert geometry.main(["--expect", str(path), "--build", str(built)]) == 1
    assert capsys.readouterr().out.startswith("geometry: FAIL expectations")


def test_shipped_expectations_name_exactly_the_cells():
    """Every cell `make gds` builds has an entry, and every entry a cell, the cap_cmim arrays included."""
    from euclay.cells import all_cells
    assert set(load_expectations(EXPECT)) == set(all_cells())
    assert BUILT == list(all_cells())
    cmim = {n: e for n, e in load_expectations(EXPECT).items() if n.startswith("cmim_array")}
    assert set(cmim) == {"cmim_array_a", "cmim_array_b", "cmim_array_c"}
    assert {n: (e.mim_grid, e.dummy_ring) for n, e in cmim.items()} == {
        "cmim_array_a": ((1, 2), False), "cmim_array_b": ((2, 3), True), "cmim_array_c": ((4, 4), True)}


def test_cell_with_no_expectation_and_expectation_with_no_cell(built, tmp_path, capsys):
    text = EXPECT.read_text().replace("[inverter_array.inverter_array_b]", "[inverter_array.inverter_array_x]")
    path = write(tmp_path, text)
    assert geometry.main(["--expect", str(path), "--build", str(built)]) == 1
    out = capsys.readouterr().out
    assert f"geometry inverter_array_b: FAIL a cell with no expectation in {path}" in out
    assert "geometry inverter_array_x: FAIL an expectation with no cell" in out
    assert "geometry inverter_array_a: pass" in out


def test_only_names_cells(built, capsys):
    assert geometry.main(["--expect", str(EXPECT), "--build", str(built), "--only", "guard_ring_b"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "geometry guard_ring_b: pass (ntap ring closed around 8 gates, contacted on 4 sides; 2 rows, a dummy at each end)"]
    assert geometry.main(["--expect", str(EXPECT), "--build", str(built), "--only", "guard_ring_b", "nokit_cell"]) == 1
    assert "geometry nokit_cell: FAIL not a cell that `make gds` builds" in capsys.readouterr().out


def test_missing_build_fails_every_cell(tmp_path, capsys):
    assert geometry.main(["--expect", str(EXPECT), "--build", str(tmp_path / "nothing")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(BUILT) and all(": FAIL manifest" in line and "GDS" in line for line in lines)


# cap_cmim arrays

UNIT, PITCH = 5000, 7000     # nm: unit MIM side and pitch of the synthetic arrays


def cmim_gds(path, name, n_rows, n_cols, move=None, drop=None, plate=True):
    """MIM rectangles on an n_rows x n_cols grid over one Metal5 plate; move = ((i, j), dx) shifts
    one, drop = (i, j) leaves one out; plate=False leaves the last column off the plate."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    mim, m5 = layout.layer(*LAYERS["mim"]), layout.layer(*LAYERS["metal5"])
    for i in range(n_rows):
        for j in range(n_cols):
            if (i, j) == drop:
                continue
            dx = move[1] if move and move[0] == (i, j) else 0
            top.shapes(mim).insert(kdb.Box(j * PITCH + dx, i * PITCH, j * PITCH + UNIT + dx, i * PITCH + UNIT))
    right = (n_cols - (0 if plate else 1)) * PITCH - (PITCH - UNIT) + 600
    top.shapes(m5).insert(kdb.Box(-600, -600, right, n_rows * PITCH - (PITCH - UNIT) + 600))
    layout.write(str(path))


def cmim_manifest(path, rows, cols, dummy_ring, change=None):
    """The manifest the array generator will write (its keys as agreed), then change's keys over it."""
    n = (rows + 2) * (cols + 2) if dummy_ring else rows * cols
    m = {"kind": "cmim_array", "rows": rows, "cols": cols, "dummy_ring": dummy_ring, "unit_nm": [UNIT, UNIT],
         "pitch_nm": [PITCH, PITCH], "mim_count": n, "c_f": n * 1.5e-15 * 25, "extent": [0, 0, 1, 1]}
    m.update(change or {})
    path.write_text(json.dumps(m))


def cmim_case(tmp_path, name, gds_grid, manifest=None, **gds):
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "manifest").mkdir(parents=True, exist_ok=True)
    cmim_gds(out / "gds" / f"{name}.gds", name, *gds_grid, **gds)
    exp = load_expectations(EXPECT_CMIM)[name]
    r, c = exp.mim_grid
    cmim_manifest(out / "manifest" / f"{name}.json", r, c, exp.dummy_ring, manifest)
    return "; ".join(check_cell(name, exp, out)[0])


@pytest.mark.parametrize("name, grid", [("cmim_array_a", (1, 2)), ("cmim_array_b", (4, 5)), ("cmim_array_c", (6, 6))])
def test_cmim_full_grid_passes(tmp_path, name, grid):
    assert cmim_case(tmp_path, name, grid) == ""


@pytest.mark.parametrize("name, grid, words", [
    ("cmim_array_b", (2, 3), "cap_cmim array has no dummy ring: its 6 MIMs form a full 2 x 3 grid, expected 4 x 5 with the dummy ring"),
    ("cmim_array_c", (4, 4), "cap_cmim array has no dummy ring: its 16 MIMs form a full 4 x 4 grid, expected 6 x 6 with the dummy ring"),
    ("cmim_array_a", (3, 4), "cap_cmim array has a dummy ring that its parameters do not ask for: its 12 MIMs form a full 3 x 4 grid, expected 1 x 2"),
    # rows and columns in both orders
    ("cmim_array_b", (5, 4), "do not form a full 4 x 5 grid (with the dummy ring): centres in 5 rows x 4 columns"),
    ("cmim_array_a", (2, 1), "do not form a full 1 x 2 grid: centres in 2 rows x 1 columns"),
])
def test_cmim_dummy_ring_missing_or_grid_wrong(tmp_path, name, grid, words):
    assert words in cmim_case(tmp_path, name, grid)


def test_cmim_one_dummy_missing(tmp_path):
    got = cmim_case(tmp_path, "cmim_array_b", (4, 5), drop=(0, 4))
    assert "cap_cmim array's 19 MIMs do not form a full 4 x 5 grid (with the dummy ring): " \
           "centres in 4 rows x 5 columns, 19 places taken, 0 twice" in got


@pytest.mark.parametrize("dx", [5, -5])
def test_cmim_one_mim_a_grid_step_off(tmp_path, dx):
    """One MIM shifted by one grid step either way is off the grid."""
    got = cmim_case(tmp_path, "cmim_array_c", (6, 6), move=((1, 1), dx))
    assert "do not form a full 6 x 6 grid (with the dummy ring): centres in 6 rows x 7 columns" in got


def test_cmim_off_the_plate(tmp_path):
    assert cmim_case(tmp_path, "cmim_array_a", (1, 2), plate=False) == "1 MIM area not over Metal5"


def test_cmim_no_mim(tmp_path):
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True)
    (out / "manifest").mkdir(parents=True)
    layout = kdb.Layout()
    layout.create_cell("cmim_array_a").shapes(layout.layer(*LAYERS["metal5"])).insert(kdb.Box(0, 0, 9000, 9000))
    layout.write(str(out / "gds" / "cmim_array_a.gds"))
    cmim_manifest(out / "manifest" / "cmim_array_a.json", 1, 2, False)
    got, _ = check_cell("cmim_array_a", load_expectations(EXPECT_CMIM)["cmim_array_a"], out)
    assert got == ["no MIM (36/0) in the layout"]


@pytest.mark.parametrize("name, grid, change, words", [
    ("cmim_array_b", (4, 5), {"dummy_ring": False}, "manifest declares dummy_ring false, expected true"),
    ("cmim_array_a", (1, 2), {"dummy_ring": True}, "manifest declares dummy_ring true, expected false"),
    ("cmim_array_b", (4, 5), {"rows": 3, "cols": 2}, "manifest declares mim_grid [3, 2], expected [2, 3]"),
    ("cmim_array_b", (4, 5), {"mim_count": 6}, "manifest declares mim_count 6, expected 20 (4 x 5)"),
    ("cmim_array_c", (6, 6), {"mim_count": 8}, "manifest declares mim_count 8, expected 36 (6 x 6)"),
    ("cmim_array_c", (6, 6), {"cols": "1"}, "cols = '1' is not a count >= 1"),
    ("cmim_array_c", (6, 6), {"dummy_ring": None}, "dummy_ring = None is not true or false"),
    ("cmim_array_c", (6, 6), {"kind": "cap_cmim"}, "declares kind 'cap_cmim', expected 'cmim_array'"),
])
def test_cmim_manifest_contradicting_or_garbled(tmp_path, name, grid, change, words):
    assert words in cmim_case(tmp_path, name, grid, manifest=dict(change))


def test_cmim_through_run(tmp_path):
    """The three entries of the cap_cmim expectations through run(), as the CLI will once the cells
    exist: a, c clean; b without its dummy ring."""
    for name, grid in (("cmim_array_a", (1, 2)), ("cmim_array_b", (2, 3)), ("cmim_array_c", (6, 6))):
        cmim_case(tmp_path, name, grid)
    names = ["cmim_array_a", "cmim_array_b", "cmim_array_c"]
    got = {n: r for n, r, _ in run(EXPECT_CMIM, tmp_path / "build", cells=names)}
    assert got["cmim_array_a"] == [] and got["cmim_array_c"] == []
    assert got["cmim_array_b"] == ["cap_cmim array has no dummy ring: its 6 MIMs form a full 2 x 3 grid, "
                                   "expected 4 x 5 with the dummy ring"]


# blocks of placed cells

CELL_W = 8000
ROW_GATES = (2000, 3200, 4400, 5600)     # nm: a dummy, two fingers joined on poly, a dummy
ROW_CONTS = (1600, 2500, 3750, 4950, 6100)
MIM_SIDE, MIM_PITCH = 2000, 3000
BLOCK_ROWS = 4
BLOCK_GRIDS = [[1, 2], [2, 2]]


def draw_row(cell, L, x, y, dummies=(True, True)):
    """An NMOS row of 5 um at (x, y): a dummy at each end, two fingers joined on poly between,
    contacts beside every gate."""
    cell.shapes(L["activ"]).insert(kdb.Box(x + 1500, y, x + 6500, y + 500))
    for k, gx in enumerate(ROW_GATES):
        if (k == 0 and not dummies[0]) or (k == 3 and not dummies[1]):
            continue
        cell.shapes(L["gatpoly"]).insert(kdb.Box(x + gx, y - 200, x + gx + 130, y + 700))
    cell.shapes(L["gatpoly"]).insert(kdb.Box(x + ROW_GATES[1], y + 600, x + ROW_GATES[2] + 130, y + 800))
    for cx in ROW_CONTS:
        cell.shapes(L["cont"]).insert(kdb.Box(x + cx, y + 170, x + cx + 160, y + 330))


def ptap_cell(layout, L, name, rows, fault=None, far=None):
    """A cell of `rows` NMOS rows in a ptap ring 0.5 um wide (outer 8 um wide, 2 um a row and 2 um
    more high), contacts every 340 nm along the middle of each side. fault: "open" cuts the left
    side by one grid step, "neck" stops that cut one grid step short of the hole, "bare" leaves
    the left side without contacts, "dummy" drops row 0's left dummy, "outside" adds a row beside
    the ring. far: the left side widened to 2 um, its contacts `far` nm from the hole."""
    cell = layout.create_cell(name)
    height = 2000 * rows + 2000
    left = -2000 if far is not None else 0
    ring = kdb.Region(kdb.Box(left, 0, CELL_W, height)) - kdb.Region(kdb.Box(500, 500, CELL_W - 500, height - 500))
    if fault in ("open", "neck"):
        ring -= kdb.Region(kdb.Box(left - 10, 700, 500 - (5 if fault == "neck" else 0), 705))
    cell.shapes(L["activ"]).insert(ring)
    cell.shapes(L["psd"]).insert(ring.sized(30))
    conts = []
    for x in range(500, CELL_W - 500 - 160 + 1, 340):
        conts += [kdb.Box(x, 170, x + 160, 330), kdb.Box(x, height - 330, x + 160, height - 170)]
    for y in range(500, height - 500 - 160 + 1, 340):
        conts.append(kdb.Box(CELL_W - 330, y, CELL_W - 170, y + 160))
        if far is not None:
            conts.append(kdb.Box(500 - far - 160, y, 500 - far, y + 160))
        elif fault != "bare":
            conts.append(kdb.Box(170, y, 330, y + 160))
    for b in conts:
        cell.shapes(L["cont"]).insert(b)
    for k in range(rows):
        draw_row(cell, L, 0, 1500 + 2000 * k, dummies=(not (fault == "dummy" and k == 0), True))
    if fault == "outside":
        draw_row(cell, L, CELL_W + 1000, 1500)
    return cell


def mim_cell(layout, L, name, rows, cols, fault=None):
    """MIMs 2 um square at a 3 um pitch over one Metal5 plate: rows x cols units in a ring of
    dummies. fault: "ringless" draws the units alone, "drop" leaves out one dummy."""
    cell = layout.create_cell(name)
    n_rows, n_cols = (rows, cols) if fault == "ringless" else (rows + 2, cols + 2)
    for i in range(n_rows):
        for j in range(n_cols):
            if fault == "drop" and (i, j) == (0, 0):
                continue
            cell.shapes(L["mim"]).insert(kdb.Box(j * MIM_PITCH, i * MIM_PITCH, j * MIM_PITCH + MIM_SIDE, i * MIM_PITCH + MIM_SIDE))
    plate = kdb.Box(-600, -600, n_cols * MIM_PITCH - MIM_PITCH + MIM_SIDE + 600, n_rows * MIM_PITCH - MIM_PITCH + MIM_SIDE + 600)
    cell.shapes(L["metal5"]).insert(plate)
    return cell


def block_gds(path, faults=None, far=None, free=False, caps=("cap_a", "cap_b"), extra_cap=False):
    """The hand-made block blk: cell_a and cell_b (a row each) abutting ring to ring, cell_c (two
    rows) apart, cap_a (1 x 2 units) and cap_b (2 x 2 units) above them. faults: {cell: fault}
    (ptap_cell's or mim_cell's); free: a row drawn in blk itself, in no ring; caps: those placed;
    extra_cap: a third array of 2 x 2 units."""
    faults = faults or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    L = {key: layout.layer(*ld) for key, ld in LAYERS.items()}
    places = {"cell_a": (ptap_cell(layout, L, "cell_a", 1, faults.get("cell_a"), far), 0, 0),
              "cell_b": (ptap_cell(layout, L, "cell_b", 1, faults.get("cell_b")), CELL_W, 0),
              "cell_c": (ptap_cell(layout, L, "cell_c", 2, faults.get("cell_c")), 20000, 0)}
    for name, (rows, cols), x in (("cap_a", (1, 2), 0), ("cap_b", (2, 2), 20000), ("cap_x", (2, 2), 40000)):
        if name in caps or (name == "cap_x" and extra_cap):
            places[name] = (mim_cell(layout, L, name, rows, cols, faults.get(name)), x, 12000)
    for cell, x, y in places.values():
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(x, y))))
    if free:
        draw_row(top, L, 40000, 0)
    layout.write(str(path))


def block_manifest(path, change=None):
    """The manifest of blk as a block's generator is to write it: a mim_arrays entry a placed array."""
    m = {"kind": "lpf4", "ring": "ptap", "rows": BLOCK_ROWS, "dummies_per_row": [2] * BLOCK_ROWS,
         "cells": ["cap_a", "cap_b", "cell_a", "cell_b", "cell_c"],
         "mim_arrays": {"ca": {"cell": "cap_a", "rows": 1, "cols": 2, "dummy_ring": True},
                        "cb": {"cell": "cap_b", "rows": 2, "cols": 2, "dummy_ring": True}}}
    m.update(change or {})
    path.write_text(json.dumps(m))


BLOCK_EXP = geometry.Expectation("lpf4", "ptap", BLOCK_ROWS, (2,) * BLOCK_ROWS, mim_grids=((1, 2), (2, 2)))


def block_case(tmp_path, manifest=None, **gds):
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "manifest").mkdir(parents=True, exist_ok=True)
    block_gds(out / "gds" / "blk.gds", **gds)
    block_manifest(out / "manifest" / "blk.json", manifest)
    return out


def block_reasons(tmp_path, manifest=None, **gds):
    got, _ = check_cell("blk", BLOCK_EXP, block_case(tmp_path, manifest, **gds))
    return got


def test_block_clean_passes(tmp_path):
    got, facts = check_cell("blk", BLOCK_EXP, block_case(tmp_path))
    assert got == [], got
    assert facts == "ptap rings closed around 16 gates, contacted on 4 sides; 4 rows, a dummy at each end; " \
                    "2 MIM arrays, each a full grid with its dummy ring"


def test_block_entry_through_the_expectations_file(tmp_path):
    text = ('[lpf4.blk]\nring = "ptap"\nrows = 4\ndummies_per_row = [2, 2, 2, 2]\n'
            'mim_grids = [[2, 2], [1, 2]]\n')
    exp = load_expectations(write(tmp_path, text))["blk"]
    assert exp == BLOCK_EXP
    got = {n: r for n, r, _ in run(tmp_path / "expect.toml", block_case(tmp_path), cells=["blk"])}
    assert got == {"blk": []}


def test_block_gate_outside_every_ring(tmp_path):
    got = block_reasons(tmp_path, free=True)
    assert got == ["4 of 20 gates lie in no closed ptap ring: 4 at (42, 0) um, in no placed cell",
                   "5 diffusion rows with gates, expected 4"]


def test_block_gate_outside_its_cells_ring(tmp_path):
    got = block_reasons(tmp_path, faults={"cell_c": "outside"})
    assert got == ["4 of 20 gates lie in no closed ptap ring: 4 at (31, 1.5) um in cell_c",
                   "5 diffusion rows with gates, expected 4"]


@pytest.mark.parametrize("cell, words", [
    ("cell_a", "4 of 16 gates lie in no closed ptap ring: 4 at (2, 1.5) um in cell_a"),
    ("cell_c", "8 of 16 gates lie in no closed ptap ring: 8 at (22, 1.5) um in cell_c"),
])
def test_block_ring_opened_by_one_grid_step(tmp_path, cell, words):
    assert block_reasons(tmp_path, faults={cell: "open"}) == [words]


def test_block_cut_through_a_shared_side_leaves_one_closed_ring(tmp_path):
    """cell_b's left side is cut where it abuts cell_a's right side: the two holes become one,
    still inside closed tap and contacted on every side, so the gates stay guarded."""
    assert block_reasons(tmp_path, faults={"cell_b": "open"}) == []


def test_block_ring_with_a_neck_of_one_grid_step_stays_closed(tmp_path):
    assert block_reasons(tmp_path, faults={"cell_c": "neck"}) == []


@pytest.mark.parametrize("cell, words", [
    ("cell_a", "ptap ring at (0.5, 0.5) um in cell_a has no contacts along its left side"),
    ("cell_c", "ptap ring at (20.5, 0.5) um in cell_c has no contacts along its left side"),
])
def test_block_ring_side_without_contacts(tmp_path, cell, words):
    assert block_reasons(tmp_path, faults={cell: "bare"}) == [words]


def test_block_abutting_rings_share_their_contacts(tmp_path):
    """cell_b's left side has none of its own, but cell_a's right side lies on the same tap
    within reach of cell_b's hole."""
    assert block_reasons(tmp_path, faults={"cell_b": "bare"}) == []


@pytest.mark.parametrize("inner, outer_contacted, words", [
    (None, False, []),
    ("bare", True, ["ptap ring at (20.5, 0.5) um in cell_c has no contacts along its left side"]),
])
def test_block_nested_rings_judge_the_inner_one(tmp_path, inner, outer_contacted, words):
    """A second ring in blk around cell_c: the gates belong to cell_c's own ring, the smaller
    hole, in both orders of which one is contacted."""
    out = block_case(tmp_path, faults={"cell_c": inner})
    add_ring(out / "gds" / "blk.gds", (18000, -2000, 30000, 8000), 500, contacted=outer_contacted)
    got, _ = check_cell("blk", BLOCK_EXP, out)
    assert got == words


@pytest.mark.parametrize("far, words", [
    (840, []),
    (845, ["ptap ring at (0.5, 0.5) um in cell_a has no contacts along its left side"]),
])
def test_block_contact_reach(tmp_path, far, words):
    """A contact serves a side up to CONT_GAP_MAX_NM from the hole: its outer edge at 1000 nm
    passes, at 1005 nm it serves no longer."""
    assert CONT_GAP_MAX_NM == 1000
    assert block_reasons(tmp_path, far=far) == words


@pytest.mark.parametrize("cell, words", [
    ("cell_b", "diffusion row 2 of 4 at (9.5, 1.5) um in cell_b has no dummy gate at its left end: "
               "its outermost gate is joined on poly to 1 other gate"),
    ("cell_c", "diffusion row 3 of 4 at (21.5, 1.5) um in cell_c has no dummy gate at its left end: "
               "its outermost gate is joined on poly to 1 other gate"),
])
def test_block_row_without_its_dummy(tmp_path, cell, words):
    assert block_reasons(tmp_path, faults={cell: "dummy"}) == [words]


@pytest.mark.parametrize("cap, words", [
    ("cap_a", ["cap_cmim array at (0, 12) um in cap_a has no dummy ring: its 2 MIMs form a full 1 x 2 grid, "
               "expected 3 x 4 with the dummy ring"]),
    ("cap_b", ["cap_cmim array at (20, 12) um in cap_b has no dummy ring: its 4 MIMs form a full 2 x 2 grid, "
               "expected 4 x 4 with the dummy ring"]),
])
def test_block_mim_grid_without_its_dummy_ring(tmp_path, cap, words):
    assert block_reasons(tmp_path, faults={cap: "ringless"}) == words


@pytest.mark.parametrize("placed, words", [
    (("cap_a",), ["1 MIM array (MIMs over one Metal5 plate), expected 2",
                  "missing 1 MIM array of 2 x 2 units in its dummy ring (a full 4 x 4 grid)"]),
    (("cap_b",), ["1 MIM array (MIMs over one Metal5 plate), expected 2",
                  "missing 1 MIM array of 1 x 2 units in its dummy ring (a full 3 x 4 grid)"]),
])
def test_block_mim_grid_count_one_short(tmp_path, placed, words):
    assert block_reasons(tmp_path, caps=placed) == words


def test_block_mim_grid_count_one_over(tmp_path):
    assert block_reasons(tmp_path, extra_cap=True) == [
        "the 16 MIMs over the Metal5 plate at (40, 12) um in cap_x form a full 4 x 4 grid, no expected array's with its dummy ring",
        "3 MIM arrays (MIMs over one Metal5 plate), expected 2"]


def test_block_mim_grid_without_its_ring_as_large_as_another_with_one(tmp_path):
    """cap_y's 4 x 4 units drawn without their ring fill the grid that cap_b's 2 x 2 units fill
    with theirs: places cannot tell which array lacks its ring, so both grids are named."""
    out = block_case(tmp_path, manifest={"mim_arrays": {
        "ca": {"rows": 1, "cols": 2, "dummy_ring": True}, "cb": {"rows": 2, "cols": 2, "dummy_ring": True},
        "cy": {"rows": 4, "cols": 4, "dummy_ring": True}}})
    path = out / "gds" / "blk.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    L = {key: layout.layer(*ld) for key, ld in LAYERS.items()}
    cap = mim_cell(layout, L, "cap_y", 4, 4, "ringless")
    layout.cell("blk").insert(kdb.CellInstArray(cap.cell_index(), kdb.Trans(kdb.Vector(40000, 12000))))
    layout.write(str(path))
    exp = dataclasses.replace(BLOCK_EXP, mim_grids=((1, 2), (2, 2), (4, 4)))
    got, _ = check_cell("blk", exp, out)
    assert got == ["a cap_cmim array of 4 x 4 units has no dummy ring: one full 4 x 4 grid too many, one 6 x 6 too few, "
                   "among the 4 x 4 grids at (20, 12) um in cap_b and at (40, 12) um in cap_y"]


def test_block_mim_grid_one_dummy_missing(tmp_path):
    assert block_reasons(tmp_path, faults={"cap_b": "drop"}) == [
        "the 15 MIMs over the Metal5 plate at (20, 12) um in cap_b do not form a full grid: "
        "centres in 4 rows x 4 columns, 15 places taken, 0 twice",
        "missing 1 MIM array of 2 x 2 units in its dummy ring (a full 4 x 4 grid)"]


def test_block_without_mim(tmp_path):
    assert block_reasons(tmp_path, caps=()) == [
        "no MIM (36/0) in the layout, expected 2 MIM arrays (1 of 1 x 2 and 1 of 2 x 2)"]


@pytest.mark.parametrize("faults, words", [
    ({"cell_a": "bare", "cell_c": "dummy"},
     ["ptap ring at (0.5, 0.5) um in cell_a has no contacts along its left side",
      "diffusion row 3 of 4 at (21.5, 1.5) um in cell_c has no dummy gate at its left end: "
      "its outermost gate is joined on poly to 1 other gate"]),
    ({"cell_a": "dummy", "cell_c": "bare"},
     ["ptap ring at (20.5, 0.5) um in cell_c has no contacts along its left side",
      "diffusion row 1 of 4 at (1.5, 1.5) um in cell_a has no dummy gate at its left end: "
      "its outermost gate is joined on poly to 1 other gate"]),
    ({"cap_a": "ringless", "cell_c": "open"},
     ["8 of 16 gates lie in no closed ptap ring: 8 at (22, 1.5) um in cell_c",
      "cap_cmim array at (0, 12) um in cap_a has no dummy ring: its 2 MIMs form a full 1 x 2 grid, "
      "expected 3 x 4 with the dummy ring"]),
    ({"cap_b": "ringless", "cell_a": "open"},
     ["4 of 16 gates lie in no closed ptap ring: 4 at (2, 1.5) um in cell_a",
      "cap_cmim array at (20, 12) um in cap_b has no dummy ring: its 4 MIMs form a full 2 x 2 grid, "
      "expected 4 x 4 with the dummy ring"]),
])
def test_block_two_faults_both_reported(tmp_path, faults, words):
    assert block_reasons(tmp_path, faults=faults) == words


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("", "is empty"),
    ('{"kind": "lpf4", "ring": "ptap", "rows": 4,', "is garbled (not JSON"),
    ('["lpf4"]', "is garbled (a JSON list, not an object)"),
])
def test_block_manifest_missing_or_garbled(tmp_path, text, words):
    out = block_case(tmp_path)
    path = out / "manifest" / "blk.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    got, _ = check_cell("blk", BLOCK_EXP, out)
    assert len(got) == 1 and got[0].startswith(f"manifest {path}") and words in got[0], got


@pytest.mark.parametrize("change, words", [
    # as lpf4's generator writes it today
    ({"rows": None, "dummies_per_row": None}, "rows = None is not a count"),
    ({"dummies_per_row": None}, "dummies_per_row = None is not a list of counts"),
    ({"kind": "lpf4_part"}, "declares kind 'lpf4_part', expected 'lpf4'"),
    ({"mim_arrays": None}, "mim_arrays = None is not an object"),
    ({"mim_arrays": [[1, 2], [2, 2]]}, "mim_arrays = [[1, 2], [2, 2]] is not an object"),
    ({"mim_arrays": {"ca": [1, 2]}}, "mim_arrays.ca = [1, 2] is not an object"),
    ({"mim_arrays": {"ca": {"rows": 1, "cols": 2}}}, "(mim_arrays.ca) lacks 'dummy_ring'"),
    ({"mim_arrays": {"ca": {"rows": 0, "cols": 2, "dummy_ring": True}}}, "rows = 0 is not a count >= 1"),
    ({"mim_arrays": {"ca": {"rows": 1, "cols": "2", "dummy_ring": True}}}, "cols = '2' is not a count >= 1"),
])
def test_block_manifest_garbled_key(tmp_path, change, words):
    got = block_reasons(tmp_path, manifest=change)
    assert len(got) == 1 and words in got[0], got


@pytest.mark.parametrize("change, words", [
    ({"rows": 3}, ["manifest declares rows 3, expected 4"]),
    ({"rows": 5, "dummies_per_row": [2] * 5}, ["manifest declares rows 5, expected 4",
                                               "manifest declares dummies_per_row [2, 2, 2, 2, 2], expected [2, 2, 2, 2]"]),
    ({"ring": None}, ["manifest declares ring none, expected ptap"]),
    ({"mim_arrays": {"ca": {"rows": 1, "cols": 2, "dummy_ring": True}}},
     ["manifest declares 1 MIM array (1 of 1 x 2), expected 2 MIM arrays (1 of 1 x 2 and 1 of 2 x 2)"]),
    ({"mim_arrays": {"ca": {"rows": 1, "cols": 2, "dummy_ring": True}, "cb": {"rows": 2, "cols": 2, "dummy_ring": True},
                     "cx": {"rows": 2, "cols": 2, "dummy_ring": True}}},
     ["manifest declares 3 MIM arrays (1 of 1 x 2 and 2 of 2 x 2), expected 2 MIM arrays (1 of 1 x 2 and 1 of 2 x 2)"]),
    ({"mim_arrays": {"ca": {"rows": 2, "cols": 1, "dummy_ring": True}, "cb": {"rows": 2, "cols": 2, "dummy_ring": True}}},
     ["manifest declares 2 MIM arrays (1 of 2 x 1 and 1 of 2 x 2), expected 2 MIM arrays (1 of 1 x 2 and 1 of 2 x 2)"]),
    ({"mim_arrays": {"ca": {"rows": 1, "cols": 2, "dummy_ring": True}, "cb": {"rows": 2, "cols": 2, "dummy_ring": False}}},
     ["manifest declares mim_arrays cb without a dummy ring"]),
    # the order of the entries is free
    ({"mim_arrays": {"cb": {"rows": 2, "cols": 2, "dummy_ring": True}, "ca": {"rows": 1, "cols": 2, "dummy_ring": True}}}, []),
])
def test_block_manifest_contradicting_the_expectation(tmp_path, change, words):
    assert block_reasons(tmp_path, manifest=change) == words


@pytest.mark.parametrize("damage, words", [("missing", "is missing"), ("garbage", "is garbled"),
                                           ("two_tops", "not the one top cell blk")])
def test_block_gds_missing_or_garbled(tmp_path, damage, words):
    out = block_case(tmp_path)
    path = out / "gds" / "blk.gds"
    if damage == "missing":
        path.unlink()
    elif damage == "garbage":
        path.write_bytes(b"not a GDS file\n" * 20)
    else:
        layout = kdb.Layout()
        layout.read(str(path))
        layout.create_cell("stray").shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 500, 500))
        layout.write(str(path))
    got, _ = check_cell("blk", BLOCK_EXP, out)
    assert len(got) == 1 and got[0].startswith(f"GDS {path}") and words in got[0], got


# the filter as built

def test_real_block_drawing_passes(built, exps):
    got, facts = geometry.gds_faults(built / "gds" / "lpf4.gds", "lpf4", exps["lpf4"])
    assert got == [], got
    assert "74 rows, a dummy at each end" in facts and "10 MIM arrays" in facts


@pytest.mark.parametrize("rows", [73, 75])
def test_real_block_manifest_row_count_off_by_one(built, exps, tmp_path, rows):
    """lpf4's manifest with one row too few or too many against its 74."""
    import json
    out = copy_cell(built, tmp_path, "lpf4")
    path = out / "manifest" / "lpf4.json"
    manifest = json.loads(path.read_text())
    manifest.update(rows=rows, dummies_per_row=[2] * rows)
    path.write_text(json.dumps(manifest))
    got, _ = check_cell("lpf4", exps["lpf4"], out)
    assert f"manifest declares rows {rows}, expected 74" in got


def test_real_block_cell_ring_opened(built, exps, tmp_path):
    """lpf4_hold's ring cut by one grid step on its left side, in the placed cell itself."""
    out = copy_cell(built, tmp_path, "lpf4")
    edit_gds(out / "gds" / "lpf4.gds", lambda r: slit(r, "ptap", "left", 5), cell="lpf4_hold")
    got, _ = geometry.gds_faults(out / "gds" / "lpf4.gds", "lpf4", exps["lpf4"])
    assert len(got) == 1 and re.fullmatch(r"4 of \d+ gates lie in no closed ptap ring: 4 at \(.+\) um in lpf4_hold", got[0]), got


@pytest.mark.parametrize("node", ["s1a", "s1b"])
def test_real_block_array_without_its_dummy_ring(built, exps, tmp_path, node):
    """The left array of a node's pair without its outer ring of MIMs. s1a's units form a grid no
    other array has, so it is named alone; s1b's are as many as a C1 array's with its ring, so
    every grid of that size is named."""
    from euclay.blocks.lpf4.sizes import load_sizes
    units = load_sizes()["node"][node]["mim_units"]
    out = copy_cell(built, tmp_path, "lpf4")

    def change(r):
        middle = r["mim"].bbox().center().x
        left = [p for p in r["mim"].each() if p.bbox().right < middle]
        box = kdb.Box()
        for p in left:
            box += p.bbox()
        outer = [p for p in left if box.left == p.bbox().left or box.right == p.bbox().right or
                 box.bottom == p.bbox().bottom or box.top == p.bbox().top]
        assert len(left) - len(outer) == units * units
        r["mim"] = r["mim"] - kdb.Region(outer)
    edit_gds(out / "gds" / "lpf4.gds", change, cell=f"lpf4_c_{node}")
    got, _ = geometry.gds_faults(out / "gds" / "lpf4.gds", "lpf4", exps["lpf4"])
    assert len(got) == 1, got
    same = [g for g in exps["lpf4"].mim_grids if (g[0] + 2, g[1] + 2) == (units, units)]
    if same:
        assert got[0].startswith(f"a cap_cmim array of {units} x {units} units has no dummy ring: one full {units} x "
                                 f"{units} grid too many, one {units + 2} x {units + 2} too few, among the {units} x "
                                 f"{units} grids "), got
        assert got[0].count(" um in ") == len(same) + 1 and f" in lpf4_c_{node}" in got[0], got
    else:
        assert re.fullmatch(rf"cap_cmim array at \(.+\) um in lpf4_c_{node} has no dummy ring: its {units * units} MIMs "
                            rf"form a full {units} x {units} grid, expected {units + 2} x {units + 2} with the dummy ring",
                            got[0]), got


def test_shipped_block_entries_follow_the_sizes(exps):
    """Two MIM arrays a node at its own units, and an entry for every part lpf4 places."""
    from euclay.blocks.lpf4.layout import PART_NAMES
    from euclay.blocks.lpf4.parts import PARTS
    from euclay.blocks.lpf4.sizes import load_sizes
    nodes = load_sizes()["node"]
    grids = sorted((nodes[n]["mim_units"], nodes[n]["mim_units"]) for n in ("s1a", "rep", "s2a", "s1b", "s2b") for _ in "ab")
    assert list(exps["lpf4"].mim_grids) == grids
    assert exps["lpf4"].dummies_per_row == (2,) * exps["lpf4"].rows
    for n in ("s1a", "rep", "s2a", "s1b", "s2b"):
        e = exps[f"lpf4_c_{n}_mim"]
        assert (e.kind, e.mim_grid, e.dummy_ring) == ("cmim_array", (nodes[n]["mim_units"],) * 2, True)
    assert {n for n, e in exps.items() if e.kind == "lpf4_part"} == {PART_NAMES.get(k, k) for k in PARTS}


# the planted faults

def faults():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return {f["name"]: f for f in config.get("fault", [])}


@pytest.mark.parametrize("name", PATCHES)
def test_fault_entry_and_patch(name):
    """Its [[fault]] entry runs `make geometry` after `make gds`, and the patch touches only the
    primitive generators (that it says first it is a deliberate test bug and applies cleanly to the
    tree: tests/test_faults.py, which lists every patch)."""
    entry = faults()[name]
    assert entry["patch"] == f"tests/faults/{name}.patch"
    assert entry["build"] == "make gds" and entry["command"] == "make geometry" and entry["says"]
    text = (FAULTS / f"{name}.patch").read_text()
    touched = sorted({line[6:] for line in text.split("\n") if line.startswith("--- a/")})
    assert touched and set(touched) <= {"euclay/prims/guard_ring.py", "euclay/prims/inverter_array.py",
                                        "euclay/prims/cmim_array.py"}
    from tests.test_faults import PATCHES as ALL
    assert name in ALL


@pytest.mark.parametrize("name", PATCHES)
def test_fault_is_caught_with_its_words(tmp_path, name):
    """The patched generators, built with Magic, fail the check, printing the entry's says."""
    shutil.copytree(ROOT / "euclay", tmp_path / "euclay", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", tmp_path / "design")
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / f"{name}.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    cells = ["inverter_array_a", "guard_ring_a", "guard_ring_b", "gm_cell"]
    if name == "geometry_mim_dummy_ring_dropped":
        cells = ["cmim_array_a", "cmim_array_b", "cmim_array_c"]
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PYTHONPATH=str(tmp_path))
    subprocess.run([sys.executable, "-m", "euclay.build", "--only", *cells, "--out", "build"], cwd=tmp_path,
                   env=env, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "euclay.geometry", "--expect", str(EXPECT), "--build", "build",
                           "--only", *cells], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert faults()[name]["says"] in done.stdout, done.stdout
    lines = dict(line.split(": ", 1) for line in done.stdout.splitlines())
    if name == "geometry_dummy_dropped":
        assert all(v.startswith("FAIL") for v in lines.values()), done.stdout
    elif name == "geometry_mim_dummy_ring_dropped":   # cmim_array_a asks for no ring
        assert lines["geometry cmim_array_a"].startswith("pass"), done.stdout
        assert all(lines[f"geometry {c}"].startswith("FAIL") for c in cells[1:]), done.stdout
    else:
        assert lines["geometry inverter_array_a"].startswith("pass"), done.stdout
        assert all(lines[f"geometry {c}"].startswith("FAIL") for c in cells[1:]), done.stdout


@pytest.mark.parametrize("name", ["cmim_array_b", "cmim_array_c"])
def test_real_cmim_array_without_its_dummy_ring_fails(built, exps, tmp_path, name):
    """An edited copy of the built array: its outer ring of MIMs deleted, the manifest untouched."""
    out = copy_cell(built, tmp_path, name)
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    mim = layout.find_layer(36, 0)
    region = kdb.Region(top.begin_shapes_rec(mim))
    box = region.bbox()
    rows, cols = exps[name].mim_grid
    keep = [p for p in region.each() if not (p.bbox().left == box.left or p.bbox().right == box.right or
                                             p.bbox().bottom == box.bottom or p.bbox().top == box.top)]
    assert len(keep) == rows * cols
    layout.flatten(top.cell_index(), -1, True)
    top.shapes(mim).clear()
    for p in keep:
        top.shapes(mim).insert(p)
    layout.write(str(out / "gds" / f"{name}.gds"))
    assert reasons(out, name, exps[name]).startswith("cap_cmim array has no dummy ring")
