"""The lpf4 sizing: bounds, refused inputs and hand calculations."""

import math
import pathlib
import re
import shutil

import pytest

from euclay.blocks.lpf4 import sizing
from euclay.blocks.lpf4.sizes import load_sizes

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "lpf4_design.toml"

# a characterisation written out here (not the committed one), round numbers for hand calculations
CHAR = {
    "reference": {"width_scale": 1.0, "gq1_scale": 1.848, "gq2_scale": 0.765, "damp_scale": 1.0, "c_side_f": 1.0e-12,
                  "rep_trim": 1.0, "footer_w_um": 1000.0},
    "cell": {"vtune_nom_v": 1.15, "cin_ff": 20.0, "cout_ff": 30.0, "cq1_ff": 70.0, "cq2_ff": 30.0, "cqd_ff": 40.0,
             "gm_ms": 1.0, "gres_ms": 0.0, "gq1_ms": 1.848, "gq2_ms": 0.765, "gqd_ms": 0.1, "gcm_ms": 1.2,
             "gmcm_ms": -1.0, "gq1cm_ms": 4.0, "gq2cm_ms": 1.6},
    "filter": {"noise_worst_uvrms": 560.0, "fc_ff_1v0_mhz": 200.0, "fc_ss_1v3_mhz": 200.0, "fc_ff_1v0_mc_mhz": 200.0,
               "fc_ss_1v3_mc_mhz": 200.0,
               "fc_slope_ss_1v3_per_v": 2.0, "idd_ss_1v3_ma": 5.0, "footer_r_ohm": 2.0, "track_ratio": 1.0,
               "cm_loop_worst": 0.3},
}


def char_text(char):
    lines = []
    for name, table in char.items():
        lines.append(f"[{name}]")
        lines += [f"{k} = {v!r}" for k, v in table.items()]
    return "\n".join(lines) + "\n"


NODES = ("s1a", "s1b", "s2a", "s2b", "rep")


def wire_text(**nodes):
    """A wiring table, every node at zero but those given as (p, n, pn) in fF."""
    lines = []
    for node in NODES:
        p, n, pn = nodes.get(node, (0.0, 0.0, 0.0))
        lines += [f"[node.{node}]", f"p_ff = {p!r}", f"n_ff = {n!r}", f"pn_ff = {pn!r}", f"side_ff = {(p + n) / 2 + 2 * pn!r}", ""]
    return "\n".join(lines)


def run(tmp_path, char=CHAR, design_edit=None, wire=None, mismatch=0.0, row=(160.0, 250.0)):
    char_path = tmp_path / "char.toml"
    char_path.write_text(char_text(char))
    (tmp_path / "lpf4_wire.toml").write_text(wire_text() if wire is None else wire)
    design_path = tmp_path / "design.toml"
    text = DESIGN.read_text()
    # the hand cases take the characterisation's noise (560 uVrms) as the target, and no mismatch
    # spread unless they give one
    text = hand_inputs(text, mismatch, row)
    if design_edit:
        text = design_edit(text)
    design_path.write_text(text)
    return sizing.size(sizing.read_design(design_path), sizing.read_char(char_path))


def hand_inputs(text, mismatch=0.0, row=(160.0, 250.0)):
    """The committed design inputs with the hand cases' noise target, mismatch spread and fc row
    (160 and 250 MHz lie geometrically about 200 MHz)."""
    for old, new in (("noise_target_uvrms = 590.0", "noise_target_uvrms = 560.0"),
                     ("fc_mismatch_pct = 6.5", f"fc_mismatch_pct = {mismatch!r}"),
                     ("fc_row_mhz = [180.0, 220.0]", f"fc_row_mhz = [{row[0]!r}, {row[1]!r}]")):
        assert old in text
        text = text.replace(old, new)
    return text


def edit(char, table, **values):
    out = {name: dict(t) for name, t in char.items()}
    out[table].update(values)
    return out


def test_gq_over_gm_by_hand():
    """Q1 = 1/(2 cos(pi/8)) = 0.5412 -> Gq1/Gm = 1.8478; Q2 = 1/(2 cos(3 pi/8)) = 1.3066 -> Gq2/Gm = 0.7654."""
    q1, q2 = sizing.q_values(4)
    assert 1 / q1 == pytest.approx(1.8478, abs=1e-4)
    assert 1 / q2 == pytest.approx(0.7654, abs=1e-4)
    assert q1 < q2   # low Q first


def test_sizes_table_holds_the_hand_ratios():
    f = load_sizes()["filter"]
    assert f["gq1_over_gm"] == pytest.approx(1.848, abs=5e-4)
    assert f["gq2_over_gm"] == pytest.approx(0.765, abs=5e-4)


def test_gq_scales_follow_the_measured_conductance(tmp_path):
    """With gq measured 5 % over its target at the reference, the Gq cell's scale drops 5 %."""
    base = run(tmp_path)
    high = run(tmp_path, edit(CHAR, "cell", gq1_ms=1.848 * 1.05))
    assert high["filter"]["gq1_scale"] == pytest.approx(base["filter"]["gq1_scale"] / 1.05, rel=1e-9)
    assert high["filter"]["gq2_scale"] == pytest.approx(base["filter"]["gq2_scale"], rel=1e-9)


def test_widths_from_noise_and_c_side_from_centring_by_hand(tmp_path):
    """noise 560 -> target 560: widths at the reference's; the clamp fcs 200/200: s = 1, so c_side =
    c_side_ref; Gm = 2 pi fc c_side."""
    out = run(tmp_path)
    assert out["filter"]["c_side_f"] == pytest.approx(1.0e-12)
    assert out["filter"]["width_scale"] == pytest.approx(1.0)
    assert out["filter"]["gm_s"] == pytest.approx(2 * math.pi * 200e6 * 1e-12)
    # noise 10 % over the target needs 1.21 times the widths; the clamp fcs 220/180 centre at
    # s = 200/sqrt(220 x 180) = 1.005038, and c_side follows the widths over s: 1.203935 pF
    out = run(tmp_path, edit(CHAR, "filter", noise_worst_uvrms=616.0, fc_ff_1v0_mhz=220.0, fc_ss_1v3_mhz=180.0,
                             fc_ff_1v0_mc_mhz=220.0, fc_ss_1v3_mc_mhz=180.0))
    assert out["filter"]["width_scale"] == pytest.approx(1.21)
    assert out["filter"]["c_side_f"] == pytest.approx(1.203935e-12, rel=1e-6)
    assert out["filter"]["centre_factor"] == pytest.approx(1.005038, rel=1e-6)


@pytest.mark.parametrize("ff, ff_mc, ss, ss_mc, top, bottom", [
    (214.0, 210.0, 186.0, 190.0, 217.35, 183.35),     # the judged view's with the 3.5 % spread beyond either view's
    (214.0, 200.0, 186.0, 200.0, 214.0, 186.0),       # either view's beyond the judged view's with the spread
    (214.0, 210.0, 186.0, 200.0, 217.35, 186.0),      # one of each
    (214.0, 200.0, 186.0, 190.0, 214.0, 183.35),
])
def test_window_ends_with_mismatch_by_hand(tmp_path, ff, ff_mc, ss, ss_mc, top, bottom):
    """At fc_mismatch_pct 3.5 each end of the window is the further out of fc on either view at any
    load and fc where the mismatch rows are judged times 1.035 (ff) or 0.965 (ss): 210 x 1.035 =
    217.35, 190 x 0.965 = 183.35. c_side = c_side_ref / s, s = 200/sqrt(top x bottom)."""
    char = edit(CHAR, "filter", fc_ff_1v0_mhz=ff, fc_ff_1v0_mc_mhz=ff_mc, fc_ss_1v3_mhz=ss, fc_ss_1v3_mc_mhz=ss_mc)
    out = run(tmp_path, char, mismatch=3.5)
    s = 200 / math.sqrt(top * bottom)
    assert out["filter"]["centre_factor"] == pytest.approx(s, rel=1e-9)
    assert out["filter"]["c_side_f"] == pytest.approx(1e-12 / s, rel=1e-9)
    assert out["filter"]["width_scale"] == pytest.approx(1.0)


def test_window_about_the_rows_middle_by_hand(tmp_path):
    """Row fc of 180 to 220 MHz: the ends sit geometrically about sqrt(180 x 220) = 198.997 MHz, so
    clamp fcs of 200/200 give s = 0.994987 and c_side = 1.005038 pF."""
    out = run(tmp_path, row=(180.0, 220.0))
    assert out["filter"]["centre_factor"] == pytest.approx(0.994987, rel=1e-6)
    assert out["filter"]["c_side_f"] == pytest.approx(1.005038e-12, rel=1e-6)


def test_one_node_c_par_by_hand(tmp_path):
    """Node s1b holds the outputs of Gm2 (two unit cells in parallel, M2 = 2) and the inputs of Gm3
    and of section 2's Gm1: c_par = 2 x 30 + 2 x 20 = 100 fF (no load, no wiring on the schematic);
    the node is sized to 2 c_side = 2000 fF, so c_side_drawn = 1900 fF, c_mim = 475 fF, c_float =
    950 fF, p = 0.05. Node s2b adds the nominal output load (20 + 100)/2 = 60 fF."""
    from euclay.blocks.lpf4.netlist import M2
    assert M2 == {1: 2, 2: 2}, "the hand calculation below is for two Gm2 cells a section"
    out = run(tmp_path)
    s1b = out["node"]["s1b"]
    assert s1b["c_par_f"] == pytest.approx(100e-15)
    assert s1b["c_side_f"] == pytest.approx(2000e-15)
    assert s1b["c_side_drawn_f"] == pytest.approx(1900e-15)
    assert s1b["c_mim_f"] == pytest.approx(475e-15)
    assert s1b["c_float_f"] == pytest.approx(950e-15)
    assert s1b["p"] == pytest.approx(0.05)
    # s2b: outs of s2g2a, s2g2b (2 x 30), in of s2g3 (20), load 60
    assert out["node"]["s2b"]["c_par_f"] == pytest.approx(140e-15)
    # s1a: outs of s1g1 and s1g3 (2 x 30), the damping-wired gq1 (70, scaled by 1/Q1 over the
    # characterisation's 1.848: 69.99), ins of s1g2a and s1g2b (2 x 20)
    assert out["node"]["s1a"]["c_par_f"] == pytest.approx(170e-15, rel=2e-4)
    # rep: outs of rg and of the dummy ro (2 x 30), the damping cell (40), the dummy inputs ria and
    # rib (2 x 20), load (0 + 20)/2
    assert out["node"]["rep"]["c_par_f"] == pytest.approx(150e-15)


def test_replica_trim_by_hand(tmp_path):
    """The filter 5 % slow where the loop locks (tracking ratio 0.95) with the reference's replica at
    1.02 c_side: the replica goes to 1.02/0.95 = 1.07368 c_side (its pins' 150 fF aside), so that the
    loop sets a Gm 5.26 % higher; the other nodes keep c_side. A ratio just past 10 % off fails, in
    both directions; just inside passes."""
    char = edit(edit(CHAR, "filter", track_ratio=0.95), "reference", rep_trim=1.02)
    out = run(tmp_path, char)
    assert out["filter"]["rep_trim"] == pytest.approx(1.02 / 0.95)
    assert out["node"]["rep"]["c_side_f"] == pytest.approx(1.07368e-12, rel=1e-5)
    assert out["node"]["rep"]["c_side_drawn_f"] == pytest.approx(1.07368e-12 - 150e-15, rel=1e-5)
    assert out["node"]["s1a"]["c_side_f"] == pytest.approx(1e-12)
    for ratio, fails in ((0.8999, True), (0.9001, False), (1.1001, True), (1.0999, False)):
        char = edit(CHAR, "filter", track_ratio=ratio)
        if fails:
            with pytest.raises(sizing.SizingError, match="tracking ratio"):
                run(tmp_path, char)
        else:
            assert run(tmp_path, char)["filter"]["rep_trim"] == pytest.approx(1 / ratio)


def test_node_wiring_by_hand(tmp_path):
    """Wiring on s1a of 10 fF (p), 20 fF (n) and 5 fF between them adds (10 + 20)/2 + 2 x 5 = 25 fF
    to its c_par (170 fF from its pins, as above) and nothing to the other nodes; the three figures
    go into the sizes table for the characterisation's lumped capacitors."""
    out = run(tmp_path, wire=wire_text(s1a=(10.0, 20.0, 5.0)))
    s1a = out["node"]["s1a"]
    assert s1a["c_par_f"] == pytest.approx(195e-15, rel=2e-4)
    assert s1a["c_side_drawn_f"] == pytest.approx(1000e-15 - 195e-15, rel=2e-4)
    assert (s1a["wire_p_f"], s1a["wire_n_f"], s1a["wire_pn_f"]) == pytest.approx((10e-15, 20e-15, 5e-15))
    assert out["node"]["s1b"]["c_par_f"] == pytest.approx(100e-15)


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("[node.rep]", "[node.rp]"), r"\[node\]: unknown table rp"),
    (lambda t: t.replace("pn_ff = 5.0\n", ""), r"\[node.s1a\]: lacks pn_ff"),
    (lambda t: t.replace("p_ff = 10.0", "p_ff = -10.0"), "negative"),
    (lambda t: t.replace("side_ff = 25.0", "side_ff = 25.1"), r"side_ff = 25.1 is not \(p \+ n\)/2 \+ 2 pn"),
    (lambda t: t.replace("side_ff = 25.0", "side_ff = 25.01"), None),
    (lambda t: t.replace("p_ff = 10.0", 'p_ff = "10"'), "not a finite number"),
    (lambda t: t[:-30], "lpf4_wire.toml"),
])
def test_bad_wiring_table_fails(tmp_path, change, says):
    """A wiring table with a node unknown or missing a figure, a negative figure, a per-side figure
    that does not follow from the three (0.4 % off fails, 0.04 % is the table's rounding), a
    string for a number, or a table cut short."""
    text = change(wire_text(s1a=(10.0, 20.0, 5.0)))
    if says is None:
        assert run(tmp_path, wire=text)["node"]["s1a"]["c_par_f"] == pytest.approx(195e-15, rel=1e-3)
        return
    with pytest.raises(sizing.SizingError, match=says):
        run(tmp_path, wire=text)


def test_missing_wiring_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        run(tmp_path, design_edit=lambda text: text.replace('wire = "lpf4_wire.toml"', 'wire = "none.toml"'))


def test_committed_sizes_hold_eq_2(tmp_path):
    """In the committed table every node has c_side = c_side_drawn + c_par and c_mim = c_side_drawn/4."""
    for node, t in load_sizes()["node"].items():
        assert t["c_side_drawn_f"] + t["c_par_f"] == pytest.approx(t["c_side_f"], rel=1e-5), node
        assert t["c_mim_f"] * 4 == pytest.approx(t["c_side_drawn_f"], rel=1e-5), node
        assert t["c_float_f"] * 2 == pytest.approx(t["c_side_drawn_f"], rel=1e-5), node
        assert t["mim_drawn_f"] == pytest.approx(t["c_mim_f"], rel=2e-3), node


# bounds, just past and just inside

def loop_gain(char):
    cc = char["cell"]
    gmcm, gcm = -cc["gmcm_ms"], cc["gcm_ms"]
    return {1: (gmcm / gcm) * gmcm / (2 * gcm + cc["gq1cm_ms"]), 2: (gmcm / gcm) * gmcm / (2 * gcm + cc["gq2cm_ms"])}


GCM_LOW = 0.8   # mS: a cell with less CM conductance, so that the loop gains reach 0.5


def with_loop(section, target):
    """A characterisation (cells' CM conductance GCM_LOW) whose section's CM loop gain is target, set by
    the damping cell's CM conductance: T = gmcm^2 / (gcm (2 gcm + gq_cm))."""
    gmcm = -CHAR["cell"]["gmcm_ms"]
    gq = gmcm * gmcm / (GCM_LOW * target) - 2 * GCM_LOW
    return edit(CHAR, "cell", gcm_ms=GCM_LOW, **{f"gq{section}cm_ms": gq})


@pytest.mark.parametrize("section", [1, 2])
def test_cm_loop_just_past_fails_just_inside_passes(tmp_path, section):
    assert loop_gain(with_loop(section, 0.501))[section] == pytest.approx(0.501)
    with pytest.raises(sizing.SizingError, match=f"section {section}: common-mode loop gain 0.501"):
        run(tmp_path, with_loop(section, 0.501))
    out = run(tmp_path, with_loop(section, 0.499))
    # the damping cell's scale is re-set from 1/Q = 1.84776 (0.765367) against the measured 1.848 (0.765)
    assert out["filter"][f"cm_loop_s{section}"] == pytest.approx(0.499, rel=1e-3)


def test_cm_loop_names_the_worse_section_in_both_orders(tmp_path):
    both = edit(with_loop(1, 0.6), "cell", gq2cm_ms=with_loop(2, 0.55)["cell"]["gq2cm_ms"])
    with pytest.raises(sizing.SizingError, match="section 1: common-mode loop gain 0.600"):
        run(tmp_path, both)
    both = edit(with_loop(1, 0.55), "cell", gq2cm_ms=with_loop(2, 0.6)["cell"]["gq2cm_ms"])
    with pytest.raises(sizing.SizingError, match="section 2: common-mode loop gain 0.600"):
        run(tmp_path, both)


def test_cm_loop_at_the_nine_points_just_past_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="0.501 at the worst of the nine points"):
        run(tmp_path, edit(CHAR, "filter", cm_loop_worst=0.501))
    assert run(tmp_path, edit(CHAR, "filter", cm_loop_worst=0.499))["filter"]["cm_loop_worst"] == 0.499


def test_noise_budget_just_past_fails(tmp_path):
    over = lambda text: text.replace("noise_target_uvrms = 560.0", "noise_target_uvrms = 600.01")
    with pytest.raises(sizing.SizingError, match="noise target 600.01 uVrms is over the row's limit 600"):
        run(tmp_path, design_edit=over)
    at = lambda text: text.replace("noise_target_uvrms = 560.0", "noise_target_uvrms = 600.0")
    out = run(tmp_path, edit(CHAR, "filter", noise_worst_uvrms=600.0), design_edit=at)
    assert out["filter"]["c_side_f"] == pytest.approx(1e-12)


def test_width_under_the_rule_fails(tmp_path):
    """The vcm cell's self-loaded finger is 0.35 x 0.875 = 0.30625 um at width scale 1; a noise that
    puts the scale 2 % lower puts it at 0.3001, on the grid 0.30 (passes), 3.5 % lower at 0.2955, on
    the grid 0.295 (under Cnt.a + 2 Cnt.c = 0.30 um, fails)."""
    ok = edit(CHAR, "filter", noise_worst_uvrms=560 * math.sqrt(0.98))
    assert run(tmp_path, ok)["cells"]["vcm"]["wn_self_um"] == pytest.approx(0.30)
    low = edit(CHAR, "filter", noise_worst_uvrms=560 * math.sqrt(0.965))
    with pytest.raises(sizing.SizingError, match="cell vcm .* wn_self_um = 0.295: below 0.3 um"):
        run(tmp_path, low)


def test_c_par_over_c_side_names_the_node_in_both_orders(tmp_path):
    """The damping cell on node s1a or on the replica made larger than c_side: the node is named."""
    with pytest.raises(sizing.SizingError, match="node s1a: c_par"):
        run(tmp_path, edit(CHAR, "cell", cq1_ff=2000.0))
    with pytest.raises(sizing.SizingError, match="node rep: c_par"):
        run(tmp_path, edit(CHAR, "cell", cqd_ff=2000.0))


# refused inputs

def test_missing_char_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        sizing.read_char(tmp_path / "none.toml")


def test_cut_char_or_design_fails(tmp_path):
    """The characterisation cut in its last value ('cm_loop_worst = 0.3' to 'cm_loop_worst = 0') or
    the design inputs cut ('l_um = 0.26' to 'l_um = 0.2') are still TOML, so they fail only for the
    missing end of line; whole, the same last lines are read (just inside); cut after the point,
    no TOML."""
    text = char_text(CHAR)
    assert text.endswith("cm_loop_worst = 0.3\n")
    path = tmp_path / "char.toml"
    path.write_text(text[:-3])
    with pytest.raises(sizing.SizingError, match="its last line 'cm_loop_worst = 0' has no end of line: cut short"):
        sizing.read_char(path)
    path.write_text(text[:-3] + "\n")
    with pytest.raises(sizing.SizingError, match="cm_loop_worst = 0 is not positive"):
        sizing.read_char(path)
    path.write_text(text[:-2] + "\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.read_char(path)
    design = DESIGN.read_text().replace("l_um = 0.26\nng = 1\n", "ng = 1\nl_um = 0.26\n")
    assert design.endswith("[device.keep_foot]\nw_um = 0.3\nng = 1\nl_um = 0.26\n")
    path = tmp_path / "design.toml"
    (tmp_path / "lpf4_wire.toml").write_text(wire_text())
    path.write_text(design[:-2])
    with pytest.raises(sizing.SizingError, match="its last line 'l_um = 0.2' has no end of line: cut short"):
        sizing.read_design(path)
    path.write_text(design[:-2] + "\n")
    assert sizing.read_design(path)["device"]["keep_foot"]["l_um"] == 0.2


def test_garbled_char_fails(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text(char_text(CHAR).replace("gm_ms = 1.0", "gm_ms = 1.0.0"))
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.read_char(path)


@pytest.mark.parametrize("table, key", [("cell", "cin_ff"), ("filter", "noise_worst_uvrms"), ("reference", "c_side_f")])
def test_missing_char_key_fails(tmp_path, table, key):
    char = {name: dict(t) for name, t in CHAR.items()}
    del char[table][key]
    path = tmp_path / "char.toml"
    path.write_text(char_text(char))
    with pytest.raises(sizing.SizingError, match=f"lacks {key}"):
        sizing.read_char(path)


def test_unknown_char_key_fails(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text(char_text(edit(CHAR, "cell", cinn_ff=20.0)))
    with pytest.raises(sizing.SizingError, match="unknown key cinn_ff"):
        sizing.read_char(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-1.0", "0.0", "true"])
def test_non_finite_or_non_positive_char_value_fails(tmp_path, value):
    path = tmp_path / "char.toml"
    path.write_text(char_text(CHAR).replace("cout_ff = 30.0", f"cout_ff = {value}"))
    with pytest.raises(sizing.SizingError, match="cout_ff"):
        sizing.read_char(path)


def test_wrong_sign_of_cm_transconductance_fails(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text(char_text(edit(CHAR, "cell", gmcm_ms=1.0)))
    with pytest.raises(sizing.SizingError, match="wrong sign"):
        sizing.read_char(path)


@pytest.mark.parametrize("old, new, says", [
    ("fc_hz = 200e6", "fc_hz = -200e6", "fc_hz"),
    ("order = 4 ", "order = 2 ", "fourth order"),
    ("wn_self_um = 0.875", "wn_self_um = 0.877", "grid"),
    ("fc_mismatch_pct = 6.5", "fc_mismatch_pct = -0.1", "fc_mismatch_pct = -0.1 is not a share"),
    ("fc_mismatch_pct = 6.5", "fc_mismatch_pct = 100.0", "fc_mismatch_pct = 100.0 is not a share"),
    ("fc_mismatch_pct = 6.5", "fc_mismatch_pct = \"6.5\"", "is not a finite number"),
    ("fc_row_mhz = [180.0, 220.0]", "fc_row_mhz = [220.0, 180.0]", "not 0 <= least <= greatest"),
    ("fc_row_mhz = [180.0, 220.0]", "fc_row_mhz = [0.0, 220.0]", "not 0 <= least <= greatest"),
    ("fc_row_mhz = [180.0, 220.0]", "fc_row_mhz = [180.0]", "is not \\[least, greatest\\]"),
    ("l_cross_um = 0.13", "l_cross_um = 0.125", "below 0.13"),
    ("[spec]", "[spec]\nfc = 1", "unknown key fc"),
    ("noise_max_uvrms = 600.0 ", "", "lacks noise_max_uvrms"),
])
def test_bad_design_inputs_fail(tmp_path, old, new, says):
    assert old in DESIGN.read_text()
    with pytest.raises((sizing.SizingError, ValueError), match=says):
        run(tmp_path, design_edit=lambda text: text.replace(old, new, 1), mismatch=6.5, row=(180.0, 220.0))


def design_copy(tmp_path, **wire):
    """The committed design inputs at the hand cases' noise target, beside a wiring table."""
    (tmp_path / "lpf4_wire.toml").write_text(wire_text(**wire))
    path = tmp_path / "design.toml"
    path.write_text(hand_inputs(DESIGN.read_text()))
    return path


def test_cli_writes_a_table_the_loader_reads(tmp_path):
    char_path = tmp_path / "char.toml"
    char_path.write_text(char_text(CHAR))
    out = tmp_path / "sizes.toml"
    design = design_copy(tmp_path, s1b=(4.0, 6.0, 1.0))
    assert sizing.main(["--design", str(design), "--char", str(char_path), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# lpf4 sizes: generated by `python3 -m euclay.blocks.lpf4.sizing`")
    sizes = load_sizes(out)
    assert sizes["node"]["s1b"]["c_par_f"] == pytest.approx((100 + 7) * 1e-15)


def test_committed_sizes_are_the_generators(tmp_path):
    """The sizing on the committed design inputs and characterisation writes the committed
    design/lpf4_sizes.toml, line for line but the date in its first line (the [device] entries, the
    vcm switch's and the keeper's included)."""
    out = tmp_path / "sizes.toml"
    assert sizing.main(["--design", str(DESIGN), "--char", str(ROOT / "design" / "lpf4_char.toml"), "--out", str(out)]) == 0
    made, committed = out.read_text().split("\n"), (ROOT / "design" / "lpf4_sizes.toml").read_text().split("\n")
    # the committed table keeps the line of the run that wrote it, which named the module then in use
    date = r"# lpf4 sizes: generated by `python3 -m (euclay[.\w]*)` on \d{4}-\d{2}-\d{2} from$"
    assert re.match(date, made[0])[1] == "euclay.blocks.lpf4.sizing" and re.match(date, committed[0]), (made[0], committed[0])
    assert made[1:] == committed[1:], "design/lpf4_sizes.toml is not what the sizing writes: run python3 -m euclay.blocks.lpf4.sizing"
    for key in ("vsw_n", "vsw_p", "keep_div", "keep_foot"):
        assert f"[device.{key}]" in committed


KEEP = "[device.keep_div]\nw_um = 0.8\nl_um = 8.0\nng = 1\n"


@pytest.mark.parametrize("old, new, says", [
    (KEEP, KEEP.replace("ng = 1", "ng = 0"), r"\[device.keep_div\] ng = 0 is not a finger count"),
    (KEEP, KEEP.replace("ng = 1", "ng = 2.5"), r"\[device.keep_div\] ng = 2.5 is not a finger count"),
    (KEEP, KEEP.replace("l_um = 8.0\n", ""), r"\[device.keep_div\]: lacks l_um"),
    (KEEP, KEEP.replace("w_um = 0.8", "w_um = 0.802"), r"w_um = 0.802 um is off the 5 nm grid"),
    (KEEP, KEEP.replace("w_um = 0.8", "w_um = 0.295"), r"w_um = 0.295 um is under 0.3 um"),
    (KEEP, KEEP + "finger_um = 1.0\n", r"\[device.keep_div\]: unknown key finger_um"),
    (KEEP, KEEP + "stack = 16\n", r"\[device.keep_div\]: unknown key stack"),
    (KEEP, "", r"\[device\]: lacks keep_div"),
    ("[device.vsw_n]\nw_um = 1.0\n", "[device.vsw_n]\nstack = 2\nw_um = 1.0\n", r"\[device.vsw_n\]: unknown key stack"),
])
def test_bad_keeper_inputs_fail(tmp_path, old, new, says):
    assert old in DESIGN.read_text()
    with pytest.raises((sizing.SizingError, ValueError), match=says):   # the grid: tech.RuleError, a ValueError
        run(tmp_path, design_edit=lambda text: text.replace(old, new, 1))


def test_cli_fails_on_a_bound_and_writes_nothing(tmp_path, capsys):
    char_path = tmp_path / "char.toml"
    char_path.write_text(char_text(with_loop(2, 0.51)))
    out = tmp_path / "sizes.toml"
    assert sizing.main(["--design", str(design_copy(tmp_path)), "--char", str(char_path), "--out", str(out)]) == 1
    assert not out.exists()
    assert "common-mode loop gain" in capsys.readouterr().err
