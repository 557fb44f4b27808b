"""The geometry check on built cells, on edited copies of their GDS and on drawn cap_cmim arrays."""

import json
import os
import pathlib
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
BUILT = ["inverter_array_a", "inverter_array_b", "inverter_array_c", "inverter_array_d",
         "guard_ring_a", "guard_ring_b", "guard_ring_c", "cmim_array_a", "cmim_array_b", "cmim_array_c", "gm_cell"]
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


def edit_gds(path, change):
    """Flatten the GDS at path, let change(regions) edit {layer key: Region}, write it back."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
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
    if name.startswith("cmim_array"):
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
    """Rows (bottom first) and their gates (left first), found here without the check's code."""
    act, gates = r["activ"].merged(), (r["activ"] & r["gatpoly"]).merged()
    rows = sorted(act.interacting(gates).each(), key=lambda p: p.bbox().bottom)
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
