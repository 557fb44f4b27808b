"""lpf4's small device cells against the schematic, and the MOS row they are drawn from."""

import copy
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from euclay import tech
from euclay.blocks.lpf4 import parts
from euclay.blocks.lpf4.parts import PARTS
from euclay.blocks.lpf4.sizes import load_sizes
from euclay.primitive import RuleError
from euclay.prims.mos_row import _stretch, alternating, mos_row, stacked
from euclay.spice import flatten

REPO = Path(__file__).resolve().parent.parent

# each cell's ports and the schematic's instances it draws (subcircuit, instance names), written
# out here rather than taken from the generators
CELLS = {
    "lpf4_footer": (["vsl", "pdb", "vss"], "lpf4", ["xmf1", "xmf2"]),
    "lpf4_pdbuf": (["pd", "pdb", "vdd", "vss"], "lpf4", ["xmbn", "xmbp"]),
    "lpf4_vcm_switch": (["vcmi", "vcm", "pd", "pdb", "vtune", "vss"], "lpf4", ["xmsn", "xmsp"]),
    "lpf4_hold": (["outp", "outn", "pdb", "vtune", "vss"], "lpf4", ["xmhp", "xmhn"]),
    "lpf4_keeper": (["out", "vt", "vdd", "vss"], "vcm_keeper", ["xmpt", "xmpb", "xmf1", "xmf2"]),
}
PAD_NM = 600
STRAP_NM = 2000
FOOTER_AREA_UM2 = 2900
FOOTER_SIDE_UM = 95        # the slot between the C2 pairs in the layout is 95.2 um wide
FOOTER_HEIGHT_UM = 31.5    # and the C2 pairs beside it are 31.1 um tall (6 x 6 units)
DIFF = {tech.NDIFF, tech.PDIFF}


# Nothing is skipped: without xschem or the kit these tests fail rather than pass unrun.
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not installed"
    out = tmp_path_factory.mktemp("netlist")
    env = dict(os.environ, HOME=str(tmp_path_factory.mktemp("home")))
    run = subprocess.run(["make", "-f", "mk/xschem.mk", "netlists", f"XSCHEM_NETLIST_DIR={out}"],
                         cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"make netlists failed:\n{run.stdout}\n{run.stderr}"
    return (out / "lpf4.spice").read_text()


@pytest.fixture(scope="module")
def cells():
    return {name: make() for name, make in PARTS.items()}


def um(word):
    return float(word.rstrip("u"))


def device_table(text, top, names=None):
    """{instance: (model, d g s b, w um, l um, ng)} of top's own devices, names lowercased."""
    out = {}
    for path, model, nets, params in flatten(text, top):
        if "/" in path or (names and path.lower() not in names):
            continue
        out[path.lower()] = (model, nets, um(params["w"]), um(params["l"]), int(params["ng"]))
    return out


def row_geometry(cell):
    """For each row of a cell: (finger width, gate lengths left to right, gate count) from its shapes."""
    out = []
    for inst in cell.instances:
        if inst.cell.kind != "mos_row":
            continue
        shapes = inst.cell.shapes
        diff = [b for layer, b in shapes if layer in DIFF]
        assert len(diff) == 1, f"{inst.name}: {len(diff)} diffusion boxes"
        x0, y0, x1, y1 = diff[0]
        gates = sorted(b for layer, b in shapes if layer == tech.POLY and b[1] <= y0 and b[3] >= y1)
        out.append((y1 - y0, [b[2] - b[0] for b in gates], len(gates)))
    return out


def drawn_devices(cell):
    return parts.drawn([i.cell for i in cell.instances if i.cell.kind == "mos_row"])


def with_device(**entries):
    sizes = copy.deepcopy(load_sizes())
    for key, change in entries.items():
        sizes["device"][key].update(change)
    return sizes


# the cells against the schematic

def test_parts_are_the_listed_cells():
    assert sorted(PARTS) == sorted(CELLS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_devices_equal_the_schematic(name, cells, netlist):
    ports, top, members = CELLS[name]
    want = device_table(netlist, top, members)
    assert sorted(want) == sorted(members), f"the schematic's {top} lacks some of {members}"
    assert device_table(cells[name].spice, name) == want


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_in_order(name, cells):
    assert cells[name].ports == CELLS[name][0]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_rows_draw_the_devices(name, cells):
    """Finger width, length and count of every row, from its shapes, add up to the SPICE devices."""
    cell = cells[name]
    devs = {d.name: d for d in parts.devices(name, load_sizes())}
    fingers = sum(d.ng for d in devs.values())
    geometry = row_geometry(cell)
    assert sum(count - 2 for _, _, count in geometry) == fingers
    widths = {d.finger_nm for d in devs.values()}
    assert {w for w, _, _ in geometry} == widths
    lengths = {d.l_nm for d in devs.values()}
    assert {l for _, ls, _ in geometry for l in ls[1:-1]} == lengths


def test_size_change_moves_the_drawn_device():
    sizes = with_device(hold={"w_um": 1.5, "l_um": 0.2})
    cell = parts.lpf4_hold(sizes)
    (width, lengths, count), = row_geometry(cell)
    assert (width, lengths[1:-1], count) == (1500, [200, 200], 4)
    assert device_table(cell.spice, "lpf4_hold")["xmhp"][2:] == (1.5, 0.2, 1)


@pytest.mark.parametrize("name, key, change, fingers, width", [
    ("lpf4_footer", "footer", {"w_um": 1980.0, "ng": 198}, 396, 10000),
    ("lpf4_footer", "footer", {"w_um": 1848.0}, 336, 11000),      # the committed 168 fingers at 11 um
    ("lpf4_pdbuf", "buf_n", {"w_um": 3.0, "ng": 3}, 7, 1000),
    ("lpf4_pdbuf", "buf_p", {"w_um": 6.0, "ng": 2}, 4, 3000),
    ("lpf4_vcm_switch", "vsw_p", {"w_um": 3.0, "ng": 3}, 4, 1000),
    ("lpf4_hold", "hold", {"ng": 2, "w_um": 2.0}, 4, 1000),
    ("lpf4_keeper", "keep_div", {"l_um": 4.0}, 4, 800),
    ("lpf4_keeper", "keep_foot", {"w_um": 0.6, "ng": 2}, 6, 300),
])
def test_each_size_change_is_drawn(name, key, change, fingers, width):
    sizes = with_device(**{key: change})
    cell = PARTS[name](sizes)
    geometry = row_geometry(cell)
    assert sum(count - 2 for _, _, count in geometry) == fingers
    assert width in {w for w, _, _ in geometry}
    drawn = drawn_devices(cell)
    for dev in parts.devices(name, sizes):
        key_ = (dev.model, frozenset((dev.nets[0], dev.nets[2])), dev.nets[1], dev.nets[3], dev.l_nm)
        assert drawn[key_] == [dev.ng, dev.w_nm]
    schematic = device_table(cell.spice, name)
    assert {v[2:] for v in schematic.values()} >= {(sizes["device"][key]["w_um"], sizes["device"][key]["l_um"],
                                                    sizes["device"][key]["ng"])}


# interfaces for the top level

def label_boxes(cell):
    out = {}
    for text, layer, box in cell.labels:
        out.setdefault(text, []).append((layer, box))
    return out


def near_edge(box, outer, within=1000):
    return (box[1] - outer[1] <= within or outer[3] - box[3] <= within
            or box[0] - outer[0] <= within or outer[2] - box[2] <= within)


def over(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_on_metal3_pads_at_the_edge(name, cells):
    cell = cells[name]
    labels = label_boxes(cell)
    outer = cell.manifest["outer"]
    high = [b for layer, b in cell.flat_shapes() if layer in (tech.M4, tech.M5, tech.M6)]
    for port in cell.ports:
        assert len(labels[port]) == 1, f"{port}: {len(labels[port])} labels"
        layer, box = labels[port][0]
        assert (layer, box) in [(lay, b) for lay, b in cell.shapes], f"{port}: label on no shape of the top cell"
        if name == "lpf4_footer" and port in ("vsl", "vss"):
            continue
        assert layer == tech.M3, f"{port} on {layer}"
        assert box[2] - box[0] >= PAD_NM and box[3] - box[1] >= PAD_NM
        assert near_edge(box, outer), f"{port} at {box}, away from the edge {outer}"
        assert not [b for b in high if over(b, box)], f"{port}: Metal4 or above over its pad"


@pytest.mark.parametrize("name", sorted(set(CELLS) - {"lpf4_footer"}))
def test_small_cells_leave_metal4_up_free(name, cells):
    layers = {layer for layer, _ in cells[name].flat_shapes()}
    assert not layers & {tech.M4, tech.M5, tech.M6, tech.VIA3, tech.VIA4, tech.VIA5}


def test_footer_straps_on_metal5(cells):
    cell = cells["lpf4_footer"]
    rows = [i for i in cell.instances if i.cell.kind == "mos_row"]
    y_lo, y_hi = min(i.bbox[1] for i in rows), max(i.bbox[3] for i in rows)
    labels = label_boxes(cell)
    for net in ("vsl", "vss"):
        (layer, box), = labels[net]
        assert layer == tech.M5
        assert box[2] - box[0] >= STRAP_NM and box[1] <= y_lo and box[3] >= y_hi
    straps = cell.manifest["straps"]
    assert {net for net, _ in straps} == {"vsl", "vss"}
    m5 = [b for layer, b in cell.shapes if layer == tech.M5]
    assert sorted(m5) == sorted(b for _, b in straps), "Metal5 other than the straps"


def test_footer_footprint(cells):
    x0, y0, x1, y1 = cells["lpf4_footer"].bbox
    assert (x1 - x0) * (y1 - y0) / 1e6 <= FOOTER_AREA_UM2
    assert max(x1 - x0, y1 - y0) / 1000 <= FOOTER_SIDE_UM
    assert (y1 - y0) / 1000 <= FOOTER_HEIGHT_UM


def test_footer_vf_contacted_in_every_row(cells):
    for inst in cells["lpf4_footer"].instances:
        if inst.cell.kind != "mos_row":
            continue
        m = inst.cell.manifest
        vf = [x for x, net in zip(m["column_x"], m["columns"]) if net == "vf"]
        contacts = [b for layer, b in inst.cell.shapes if layer == tech.NDIFFC]
        assert vf and all(any(b[0] < x < b[2] for b in contacts) for x in vf)
        assert "vf" in [net for net, _ in m["tracks"]]


def test_every_row_ringed_and_dummied(cells):
    for name, cell in cells.items():
        assert cell.manifest["ring"] == "ptap"
        ring, = [i for i in cell.instances if i.cell.kind == "guard_ring"]
        assert ring.cell.ports == ["vss"]
        for inst in cell.instances:
            if inst.cell.kind == "mos_row":
                m = inst.cell.manifest
                assert m["dummies"] == [m["columns"][0], m["columns"][-1]]


# refused sizes

def test_missing_device_entry_refused():
    sizes = copy.deepcopy(load_sizes())
    del sizes["device"]["hold"]
    with pytest.raises(RuleError, match=r"no complete \[device.hold\]"):
        parts.lpf4_hold(sizes)


def test_garbled_device_entry_refused():
    with pytest.raises(RuleError, match="not a finite number"):
        parts.lpf4_pdbuf(with_device(buf_n={"w_um": "4"}))


def test_finger_off_grid_refused():
    with pytest.raises(RuleError, match="over 3 fingers is off the 5 nm grid"):
        parts.lpf4_hold(with_device(hold={"w_um": 1.0, "ng": 3}))


def test_unequal_stack_refused():
    sizes = copy.deepcopy(load_sizes())
    sizes["device"]["keep_foot"] = dict(sizes["device"]["keep_foot"])
    devs = parts.devices("lpf4_keeper", sizes)
    wrong = [d if d.name != "MF2" else parts.Device(d.name, d.kind, d.nets, d.key, 2 * d.w_nm, d.l_nm, 2)
             for d in devs]
    rows = [i.cell for i in parts.lpf4_keeper(sizes).instances if i.cell.kind == "mos_row"]
    with pytest.raises(RuleError, match="the rows draw"):
        parts.check_drawn("lpf4_keeper", wrong, rows)


def test_rows_of_another_cell_refused(cells):
    rows = [i.cell for i in cells["lpf4_pdbuf"].instances if i.cell.kind == "mos_row"]
    with pytest.raises(RuleError, match="lpf4_hold: the rows draw"):
        parts.check_drawn("lpf4_hold", parts.devices("lpf4_hold", load_sizes()), rows)


def test_footer_rows_pick_the_squarest():
    assert parts.footer_rows(220, 10000, 130) == [55] * 4
    assert parts.footer_rows(220, 1000, 130) == [28, 28, 28, 28, 27, 27, 27, 27]
    assert parts.footer_rows(220, 40000, 130) == [110, 110]
    assert parts.footer_rows(3, 10000, 130) == [2, 1]


def test_footer_rows_given():
    """Two rows by default where the squarest would be four: the footprint the layout's strip takes."""
    drawn = parts.lpf4_footer()
    assert drawn.manifest["rows"] == 2
    x0, y0, x1, y1 = drawn.bbox
    assert x1 - x0 > y1 - y0
    for rows, words in ((3, "even count"), (0, "even count"), (True, "even count"), (10 ** 6, "even count")):
        with pytest.raises(RuleError, match=words):
            parts.lpf4_footer(rows=rows)


def test_footer_tracks():
    assert parts.footer_tracks(10000) == (["vss", "vsl", "vss", "vf", "vsl", "vss", "vsl"], 1200)
    assert parts.footer_tracks(3000) == (["vss", "vf", "vsl"], 790)
    assert parts.footer_tracks(300) == (["vss", "vf", "vsl"], 260)


# the MOS row

GOOD = dict(kind="nmos", w_um=1.0, l_um=0.13, columns=["a", "b", "a"], gates="g", body="vss")


def row(**change):
    args = GOOD | change
    return mos_row("t", **args)


@pytest.mark.parametrize("change, words", [
    ({"kind": "nfet"}, "'nmos' or 'pmos'"),
    ({"w_um": 0.295}, r"w_um = 0.295 um is under 0.3 um: a contacted finger needs Cnt.a \+ 2 Cnt.c"),
    ({"w_um": 1.0001}, "off the 5 nm grid"),
    ({"l_um": 0.125}, r"l_um = 0.125 um is under 0.13 um \(SG13G2 Layout Rules §5.8 Gat.a1"),
    ({"l_um": 0.1302}, "off the 5 nm grid"),
    ({"dummy_l_um": 0.125}, "dummy_l_um = 0.125 um is under 0.13"),
    ({"bus_w_um": 0.195}, r"bus_w_um = 0.195 um is under 0.2 um: a track holds a Via1 \(V1.a"),
    ({"columns": ["a"]}, "two or more"),
    ({"columns": "ab"}, "two or more"),
    ({"gates": ["g"]}, "1 nets for 2 fingers"),
    ({"columns": ["a", "a", "b"]}, "finger 1 has a on both sides"),
    ({"columns": ["a", "b", "a", "b"], "gates": ["g", "h", "g"]}, "gate net g is split into two runs"),
    ({"dummies": ("b", None)}, r"the left dummy on b: a dummy takes the adjacent column's net \(a\)"),
    ({"dummies": (None, "vss")}, r"the right dummy on vss"),
    ({"dummies": None}, "a net or None for each end"),
    ({"buses": ["a"]}, "no track for b"),
    ({"buses": ["a", "b", "c"]}, "c on no column"),
    ({"body": "g"}, "body g is a gate net but no column net"),
    ({"columns": ["a", "1b", "a"]}, "not a plain identifier"),
])
def test_mos_row_refuses(change, words):
    with pytest.raises(RuleError, match=words):
        row(**change)


def test_mos_row_limits_pass():
    row(w_um=0.30, l_um=0.13, bus_w_um=0.20, dummy_l_um=0.13)
    row(kind="pmos", columns=["a", "b"], gates="g", body="a")


@pytest.mark.parametrize("pattern, fingers, words", [
    (alternating, 3, r"fingers = 3: an even count of 2 or more \(the outer net on both ends"),
    (alternating, 0, "fingers = 0: an even count"),
    (alternating, 2.0, "fingers = 2.0"),
    (stacked, 5, r"fingers = 5: an even count of 2 or more \(one finger of each stacked device"),
    (stacked, 0, "fingers = 0"),
])
def test_patterns_refuse(pattern, fingers, words):
    nets = ("s", "d") if pattern is alternating else ("t", "m", "b")
    with pytest.raises(RuleError, match=words):
        pattern(*nets, fingers)


def test_patterns():
    assert alternating("s", "d", 2) == ["s", "d", "s"]
    assert stacked("t", "m", "b", 6) == ["t", "m", "b", "m", "t", "m", "b"]


def test_mos_row_by_hand():
    """1 um fingers of 0.13 um: 340 + 130 + 380 + 130 + 380 + 130 + 380 + 130 + 340 nm along x;
    two 260 nm tracks under the gate row's bus (160 nm above the diffusion) less 210 nm; the tap
    400 nm below the diffusion."""
    r = row()
    m = r.manifest
    assert m["length"] == 2340
    assert m["column_x"] == [660, 1170, 1680] and m["outer_x"] == [150, 2190]
    assert m["gate_x"] == [915, 1425] and m["dummy_x"] == [405, 1935]
    assert m["tracks"] == [("a", (220, 480)), ("b", (690, 950))]
    assert m["gate_buses"] == {"g": (765, 1160, 1575, 1420)}
    assert m["tie"] == (0, -700, 2340, -400)
    assert r.bbox == (0, -700, 2340, 1440)
    assert (tech.VIA1, (560, 250, 760, 450)) in r.shapes
    assert (tech.M1, (530, -700, 790, 980)) not in r.shapes
    assert (tech.M1, (530, 20, 790, 980)) in r.shapes
    assert m["devices"] == [{"d": "b", "g": "g", "s": "a", "b": "vss", "fingers": 2, "model": "sg13_lv_nmos",
                             "w_nm": 2000, "l_nm": 130}]
    assert r.ports == ["a", "b", "g", "vss"]
    assert "XM1 b g a vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in r.spice


def test_mos_row_body_columns_reach_the_tie():
    r = row(columns=["vss", "b", "vss"])
    straps = [b for layer, b in r.shapes if layer == tech.M1 and b[1] == -700]
    assert len(straps) == 4 + 1, "two body columns, their outer columns and the tie itself"
    assert "vss" not in [t for t, layer, _ in r.labels if layer == tech.M1]


def test_mos_row_tie_follows_the_lowest_track():
    """Wide fingers hold their tracks, so the tap keeps its own gap; narrow ones push it down."""
    wide, narrow = row(w_um=2.0).manifest, row(w_um=0.3, buses=["a", "b", "a", "b"]).manifest
    assert wide["tie"][3] == -400
    low = narrow["tracks"][0][1][0]
    assert low < 0 and narrow["tie"][3] == low - 50 - 180


def test_mos_row_flip_mirrors_y():
    plain, flipped = row(), row(flip=True)
    assert sorted(flipped.shapes) == sorted((layer, (b[0], -b[3], b[2], -b[1])) for layer, b in plain.shapes)
    assert flipped.manifest["tie"] == (0, 400, 2340, 700)


def test_mos_row_pmos_well():
    m = row(kind="pmos", body="vdd").manifest
    assert m["well"] == (-310, -700 - 240, 2340 + 310, 1000 + 310)


def test_mos_row_jumper_for_a_gate_on_a_column_net():
    r = row(columns=["a", "g"], gates="g")
    assert len(r.manifest["jumpers"]) == 1
    assert r.ports == ["a", "g", "vss"]


def test_mos_row_groups_fingers():
    r = row(columns=["a", "b", "a", "c"])
    assert [(d["d"], d["s"], d["fingers"]) for d in r.manifest["devices"]] == [("b", "a", 2), ("c", "a", 1)]


def test_mos_row_lone_gate_bus_lengthened():
    """A single gate's Metal2 bus meets M2.d towards the free side, or both, or is refused."""
    r = row(columns=["a", "b"])
    x0, _, x1, _ = r.manifest["gate_buses"]["g"]
    assert x1 - x0 == 555
    with pytest.raises(RuleError, match="between two other gate nets"):
        row(columns=["a", "b", "a", "b"], gates=["g", "h", "k"])


@pytest.mark.parametrize("left, right, want", [
    (True, False, (545, 1000)),
    (False, True, (700, 1155)),
    (True, True, (620, 1075)),
])
def test_stretch_sides(left, right, want):
    assert _stretch(700, 1000, 455, left, right, "bus") == want


def test_stretch_long_enough_untouched():
    assert _stretch(0, 600, 455, False, False, "bus") == (0, 600)


# the Metal3 spacing check of a cell's stripes and pads

@pytest.mark.parametrize("a, b, ok", [
    ((0, 0, 300, 2000), (510, 0, 810, 2000), True),
    ((0, 0, 300, 2000), (505, 0, 805, 2000), False),
    ((0, 0, 600, 600), (840, 0, 1440, 600), True),
    ((0, 0, 600, 600), (835, 0, 1135, 2000), False),
    ((0, 0, 300, 1000), (0, 1210, 300, 2000), True),
    ((0, 0, 300, 1000), (0, 1205, 300, 2000), False),
])
def test_stripe_spacing(a, b, ok):
    for first, second in ((a, b), (b, a)):
        floor = parts.Floor("t")
        floor.stripes = [("p", first), ("q", second)]
        if ok:
            floor.check_stripes()
        else:
            with pytest.raises(RuleError, match="closer than"):
                floor.check_stripes()


def test_stripe_spacing_same_net_free():
    floor = parts.Floor("t")
    floor.stripes = [("p", (0, 0, 300, 2000)), ("p", (310, 0, 610, 2000))]
    floor.check_stripes()


@pytest.mark.parametrize("ng", [0, 2.0, True])
def test_finger_count_refused(ng):
    with pytest.raises(RuleError, match=r"\[device.hold\] ng = .* is not a finger count"):
        parts.lpf4_hold(with_device(hold={"ng": ng}))


def test_sizes_not_a_table_refused():
    with pytest.raises(RuleError, match="no complete"):
        parts.devices("lpf4_footer", [])
