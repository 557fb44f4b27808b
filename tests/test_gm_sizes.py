"""The gm_cell sizes loader and device list."""

import itertools
import math
import re

import pytest

from euclay.blocks import gm_cell as gm
from euclay.tech import RuleError

# the cell as specified (architecture §2.1), written out here:
# inverter k: (gate net, drain net, finger-count key, NMOS width key, PMOS width key, length key
# when l_self_um and l_cross_um are given)
CELL = {
    1: ("inp", "outn", "nf_signal", "wn_um", "wp_um", "l_um"),
    2: ("inn", "outp", "nf_signal", "wn_um", "wp_um", "l_um"),
    3: ("outp", "outp", "nf_self", "wn_self_um", "wp_self_um", "l_self_um"),
    4: ("outp", "outn", "nf_cross", "wn_cross_um", "wp_cross_um", "l_cross_um"),
    5: ("outn", "outp", "nf_cross", "wn_cross_um", "wp_cross_um", "l_cross_um"),
    6: ("outn", "outn", "nf_self", "wn_self_um", "wp_self_um", "l_self_um"),
}
ORDER = [3, 1, 4, 5, 2, 6]     # inverters along the drawn array
OPTIONAL = ("l_self_um", "l_cross_um")
GOOD = {
    "l_um": 0.15, "l_self_um": 0.2, "l_cross_um": 0.175,
    "nf_signal": 8, "wn_um": 0.5, "wp_um": 1.2,
    "nf_self": 2, "wn_self_um": 0.3, "wp_self_um": 0.95,
    "nf_cross": 6, "wn_cross_um": 0.455, "wp_cross_um": 1.105,
}
REQUIRED = [k for k in GOOD if k not in OPTIONAL]
TABLE = "cells.gm"


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float) and math.isnan(v):
        return "nan"
    if isinstance(v, float) and math.isinf(v):
        return "inf" if v > 0 else "-inf"
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    return repr(v)


def write(tmp_path, size, table=TABLE, drop=()):
    path = tmp_path / "sizes.toml"
    lines = ["# written by tests/test_gm_sizes.py", f"[{table}]"]
    lines += [f"{k} = {toml_value(v)}" for k, v in size.items() if k not in drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def refused(path, key, words, table=TABLE):
    """load_sizes(path, table) fails with one line that names the file, the key and the reason."""
    with pytest.raises(RuleError) as info:
        gm.load_sizes(path, table)
    msg = str(info.value)
    assert isinstance(info.value, gm.SizeError)
    assert "\n" not in msg, f"want one line:\n{msg}"
    assert str(path) in msg, msg
    assert key in msg, msg
    assert re.search(words, msg), msg
    return msg


def test_good_file_loads(tmp_path):
    assert gm.load_sizes(write(tmp_path, GOOD)) == GOOD


def test_self_and_cross_lengths_are_optional(tmp_path):
    """Without l_self_um and l_cross_um every device has l_um; without one of them only that
    kind falls back to l_um, the other keeps its own."""
    got = gm.load_sizes(write(tmp_path, GOOD, drop=OPTIONAL))
    assert not set(OPTIONAL) & set(got)
    assert all(d.l_nm == 150 for d in gm.devices(got))
    for gone, kept, kind in (("l_self_um", "l_cross_um", "cross"), ("l_cross_um", "l_self_um", "self")):
        got = gm.load_sizes(write(tmp_path, GOOD, drop=[gone]))
        for d in gm.devices(got):
            want = GOOD[kept] if d.role == kind else GOOD["l_um"]
            assert d.l_nm == round(want * 1000), (gone, d)


def test_design_sizes_load_and_sizes_is_its_alias():
    """The default is the filter's unit cell: [cells.gm] of design/lpf4_sizes.toml, the table the
    block's own loader reads as its cells["gm"]."""
    from euclay.blocks.lpf4.sizes import load_sizes
    assert gm.SIZES.name == "lpf4_sizes.toml" and gm.TABLE == "cells.gm"
    assert gm.sizes() == gm.load_sizes() == gm.load_sizes(gm.SIZES, "cells.gm")
    assert gm.load_sizes() == load_sizes()["cells"]["gm"]


def test_other_table(tmp_path):
    path = write(tmp_path, GOOD, table="cells.gq1")
    assert gm.load_sizes(path, "cells.gq1") == GOOD
    refused(path, "[cells.gm]", "no \\[cells\\.gm\\] table")


def test_top_level_table(tmp_path):
    """A path of one name is a top-level table."""
    path = write(tmp_path, GOOD, table="gm_cell")
    assert gm.load_sizes(path, "gm_cell") == GOOD
    refused(path, "[cells.gm]", "no \\[cells\\.gm\\] table")


def test_deeper_table(tmp_path):
    path = write(tmp_path, GOOD, table="a.b.c")
    assert gm.load_sizes(path, "a.b.c") == GOOD
    refused(path, "[a.b]", "unknown key c", table="a.b")      # the table above is not a cell's sizes


def test_missing_file(tmp_path):
    refused(tmp_path / "none.toml", "cells.gm", "no such file")


def test_bad_toml(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[cells.gm]\nl_um = 0.2\nwn_um = \n")
    refused(path, "cells.gm", "not valid TOML")


def test_file_cut_mid_number(tmp_path):
    """The last value cut, 'wp_cross_um = 1.105' to 'wp_cross_um = 1.1', is still TOML, on the grid
    and over the rule, so only the missing end of line of its last line can fail it. Whole (the
    case just inside) it loads; cut after the point it is no TOML."""
    path = write(tmp_path, GOOD)
    text = path.read_text()
    assert text.endswith("wp_cross_um = 1.105\n")
    path.write_text(text[:-3])
    refused(path, "cells.gm", "its last line 'wp_cross_um = 1.1' has no end of line: cut short")
    path.write_text(text[:-3] + "\n")
    assert gm.load_sizes(path)["wp_cross_um"] == 1.1
    path.write_text(text[:-4] + "\n")
    refused(path, "cells.gm", "not valid TOML")


@pytest.mark.parametrize("text, words", [
    ("[cells]\ngm = 3\n", "cells.gm is not a table"),           # the leaf is a number
    ("cells = 3\n", "cells is not a table, so no \\[cells.gm\\] table"),   # a step of the path is not a table
    ("cells = [1, 2]\n", "cells is not a table"),
])
def test_table_not_a_table(tmp_path, text, words):
    path = tmp_path / "flat.toml"
    path.write_text(text)
    refused(path, "cells", words)


@pytest.mark.parametrize("text", [
    "[cells.gq1]\nl_um = 0.2\n",       # the other cells are there, the unit cell is not
    "[cells_gm]\nl_um = 0.2\n",
    "[gm_cell]\nl_um = 0.2\n",         # the retired design/gm_cell.toml's table is not read
    "",
])
def test_missing_table(tmp_path, text):
    path = tmp_path / "other.toml"
    path.write_text(text)
    refused(path, "[cells.gm]", "no \\[cells\\.gm\\] table")


@pytest.mark.parametrize("table", ["", "cells..gm", ".gm", "cells.", None])
def test_bad_table_path(tmp_path, table):
    path = write(tmp_path, GOOD)
    refused(path, "table", "dotted path", table=table)


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_key(tmp_path, key):
    refused(write(tmp_path, GOOD, drop=[key]), key, "lacks")


@pytest.mark.parametrize("key", ["l_cancel_um", "l_cancel", "l_self", "wn_signal_um", "L_um", "nf"])
def test_unknown_key(tmp_path, key):
    refused(write(tmp_path, dict(GOOD, **{key: 0.2})), key, "unknown key")


@pytest.mark.parametrize("key, value, words", [
    ("wn_um", True, "is not a finite number"),          # a bool is not a number
    ("l_self_um", False, "is not a finite number"),
    ("l_cross_um", "0.2", "is not a finite number"),
    ("nf_signal", True, "want an integer"),
    ("nf_self", 2.0, "want an integer"),        # finger counts are integers
    ("wp_um", "1.2", "is not a finite number"),
    ("l_um", [0.15], "is not a finite number"),
    ("nf_cross", "6", "want an integer"),
])
def test_wrong_type(tmp_path, key, value, words):
    refused(write(tmp_path, dict(GOOD, **{key: value})), key, words)


@pytest.mark.parametrize("key, value", [
    ("wn_um", math.inf), ("wp_cross_um", -math.inf), ("l_um", math.nan), ("l_self_um", math.inf),
    ("l_cross_um", math.nan),
])
def test_non_finite(tmp_path, key, value):
    refused(write(tmp_path, dict(GOOD, **{key: value})), key, "not a finite number")


@pytest.mark.parametrize("key, value", [
    ("nf_signal", 3), ("nf_self", 1), ("nf_cross", 0), ("nf_self", -2), ("nf_cross", 7),
])
def test_finger_count_odd_or_under_two(tmp_path, key, value):
    refused(write(tmp_path, dict(GOOD, **{key: value})), key, "even count >= 2")


@pytest.mark.parametrize("key, value, words", [
    ("wn_um", 0.502, "grid"),
    ("wp_self_um", 0.9501, "grid"),
    ("wn_self_um", 0.295, "below 0.3 um"),      # on the grid, one step under a contacted finger
    ("wp_cross_um", 0.295, "below 0.3 um"),
    ("wn_cross_um", -0.5, "below 0.3 um"),
    ("l_um", 0.2023, "grid"),
    ("l_self_um", 0.131, "grid"),
    ("l_cross_um", 0.1325, "grid"),
    ("l_um", 0.125, "below 0.13 um"),           # one grid step under Gat.a1
    ("l_self_um", 0.125, "below 0.13 um"),
    ("l_cross_um", 0.125, "below 0.13 um"),
    ("l_cross_um", 0.0, "below 0.13 um"),
])
def test_off_grid_or_under_rule(tmp_path, key, value, words):
    refused(write(tmp_path, dict(GOOD, **{key: value})), key, words)


def test_just_at_every_limit(tmp_path):
    size = dict(GOOD, l_um=0.13, l_self_um=0.13, l_cross_um=0.13, nf_signal=2, nf_self=2, nf_cross=2,
                wn_um=0.3, wp_um=0.3, wn_self_um=0.3, wp_self_um=0.3, wn_cross_um=0.3, wp_cross_um=0.3)
    assert gm.load_sizes(write(tmp_path, size)) == size


@pytest.mark.parametrize("change, words", [
    ({"nf_self": 3}, "nf_self = 3"),
    ({"l_cancel_um": 0.2}, "unknown key l_cancel_um"),
    ({"wn_um": True}, "wn_um = True"),
    ({"l_self_um": 0.125}, "l_self_um = 0.125"),
    ({"l_cross_um": 0.1625}, "l_cross_um = 0.1625"),
])
def test_device_list_and_spice_refuse_what_the_loader_refuses(change, words):
    size = dict(GOOD, **change)
    for call in (gm.devices, gm.gm_cell_spice, lambda s: gm.gm_cell("t", s)):
        with pytest.raises(gm.SizeError, match=re.escape(words)):
            call(size)


LENGTH_ORDERS = list(itertools.permutations((0.15, 0.2, 0.25))) + [(0.2, 0.2, 0.2)]


@pytest.mark.parametrize("l_um, l_self_um, l_cross_um", LENGTH_ORDERS)
def test_devices_are_the_cell(l_um, l_self_um, l_cross_um):
    """Each inverter's NMOS and PMOS with the nets, widths and length of its kind, the three
    lengths in every order (neither the shortest nor the longest, nor another kind's, is taken)."""
    size = dict(GOOD, l_um=l_um, l_self_um=l_self_um, l_cross_um=l_cross_um)
    devs = gm.devices(size)
    assert [d.name for d in devs] == [f"M{t}{k}" for k in range(1, 7) for t in "NP"]
    for d in devs:
        gate, drain, nf_key, wn_key, wp_key, l_key = CELL[d.inv]
        n = d.kind == "n"
        assert (d.d, d.g, d.s, d.b) == ((drain, gate, "vsl", "vss") if n else (drain, gate, "vt", "vt")), d
        assert d.kind == d.name[1].lower()
        assert d.nf == size[nf_key]
        assert d.w_nm == round(size[nf_key] * size[wn_key if n else wp_key] * 1000), d
        assert d.l_nm == round(size[l_key] * 1000), d
        assert d.l_key == l_key, d
        assert d.model == ("sg13_lv_nmos" if n else "sg13_lv_pmos")


def test_gm_cell_spice_carries_each_length():
    size = dict(GOOD, l_um=0.15, l_self_um=0.2, l_cross_um=0.25)
    lines = {ln.split()[0]: ln for ln in gm.gm_cell_spice(size, "gm_cell_x").splitlines() if ln.startswith("X")}
    assert len(lines) == 12
    for k, row in CELL.items():
        want = f"l={size[row[5]]:g}u"
        for t in "NP":
            assert want in lines[f"XM{t}{k}"].split(), lines[f"XM{t}{k}"]
    assert ".subckt gm_cell_x inp inn outp outn vt vsl vss" in gm.gm_cell_spice(size, "gm_cell_x")


def test_gm_cell_spice_without_self_and_cross_lengths():
    """Without l_self_um and l_cross_um every device has l_um."""
    size = {k: v for k, v in GOOD.items() if k not in OPTIONAL}
    assert gm.gm_cell_spice(size).count("l=0.15u") == 12


@pytest.mark.parametrize("l_um, l_self_um, l_cross_um", [(0.2, 0.13, 0.16), (0.13, 0.2, 0.16), (0.16, 0.13, 0.2),
                                                         (0.2, 0.16, 0.13)])
def test_layout_draws_each_inverter_at_its_length(l_um, l_self_um, l_cross_um):
    """The drawn array (slots in ORDER): every gate of inverter k at its length, each dummy at its
    neighbour's (the array's manifest; test_prims checks the drawn poly against it)."""
    size = dict(GOOD, l_um=l_um, l_self_um=l_self_um, l_cross_um=l_cross_um)
    prim = gm.gm_cell("t", size)
    arr = prim.manifest["array"]
    want = [round(size[CELL[k][5]] * 1000) for k in ORDER]
    assert arr["gate_l_nm"] == want
    assert arr["dummy_l_nm"] == [want[0], want[-1]]
    assert arr["fingers"] == [size[CELL[k][2]] for k in ORDER]
    assert all(v % 5 == 0 for _, box in prim.flat_shapes() for v in box)


# Metal3 stripes at short gates

def metal3_spaces(prim):
    m3 = sorted(b for layer, b in prim.flat_shapes() if layer == "metal3")
    return [b[0] - a[2] for a, b in zip(m3, m3[1:])]


@pytest.mark.parametrize("l_self_um, l_cross_um", [(L, L) for L in (0.13, 0.135, 0.16, 0.165, 0.17, 0.2)]
                         + [(0.135, 0.13), (0.13, 0.135), (0.13, 0.2), (0.2, 0.13)])
def test_stripes_keep_m3_space_at_short_gates(l_self_um, l_cross_um):
    """A two-finger inverter's input and output stripes are L + 0.04 um apart at full width: under
    0.17 um they are trimmed to M3.b (0.21 um), on the grid, each still over its vias."""
    size = dict(GOOD, nf_signal=2, nf_self=2, nf_cross=2, l_self_um=l_self_um, l_cross_um=l_cross_um)
    prim = gm.gm_cell("t", size)
    assert min(metal3_spaces(prim)) >= 210
    vias = [b for layer, b in prim.flat_shapes() if layer in ("via2", "via3")]
    m3 = [b for layer, b in prim.flat_shapes() if layer == "metal3"]
    for v in vias:
        assert any(s[0] <= v[0] and s[2] >= v[2] for s in m3), v
    assert all(v % 5 == 0 for _, box in prim.flat_shapes() for v in box)


def test_stripes_unchanged_where_space_suffices():
    """A two-finger cell at L 0.2 um everywhere (the earlier signed-off cell) keeps its 0.3 um stripes."""
    size = dict(GOOD, nf_signal=2, nf_self=2, nf_cross=2, l_um=0.2, l_self_um=0.2, l_cross_um=0.2)
    prim = gm.gm_cell("t", size)
    assert {b[2] - b[0] for layer, b in prim.flat_shapes() if layer == "metal3"} == {300}


def test_design_cell_keeps_m3_space():
    """The unit cell of design/lpf4_sizes.toml (short self-loaded and cross-coupled gates): trimmed
    stripes, still M3.b apart and over their vias."""
    prim = gm.gm_cell("t", gm.load_sizes())
    assert min(metal3_spaces(prim)) >= 210
    vias = [b for layer, b in prim.flat_shapes() if layer in ("via2", "via3")]
    m3 = [b for layer, b in prim.flat_shapes() if layer == "metal3"]
    assert all(any(s[0] <= v[0] and s[2] >= v[2] for s in m3) for v in vias)


@pytest.mark.parametrize("xs, want", [
    ([0, 470], [(-150, 130), (340, 620)]),          # 170 nm apart at full width: 20 + 20 trimmed
    ([470, 0], [(340, 620), (-150, 130)]),          # the same, given in the other order
    ([0, 475], [(-150, 130), (340, 625)]),          # 175 apart: 35 trimmed, 20 left and 15 right
    ([0, 510], [(-150, 150), (360, 660)]),          # 210 apart: untouched
])
def test_stripe_spans(xs, want):
    assert gm.stripe_spans(xs) == want


def test_stripe_spans_refuse_without_room():
    """Pins 0.405 um apart: two 0.2 um vias leave 0.205 um, under M3.b."""
    with pytest.raises(RuleError, match="no room for M3.b"):
        gm.stripe_spans([0, 405])
    gm.stripe_spans([0, 410])                       # just at the limit: 0.2 + 0.21
