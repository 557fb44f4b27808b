"""The lpf4 sizes loader, the MIM geometry of eq. 2 and the block's subcircuit."""

import pathlib
import re

import pytest

from euclay.blocks.lpf4.keeper import keeper_devices
from euclay.blocks.lpf4.netlist import CELLS, INSTANCES, NODES, PORTS, lpf4_spice, mim_c, mim_side_um
from euclay.blocks.lpf4.sizes import SizesError, load_sizes

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "lpf4_sizes.toml"
# the vcm pin's switch and keeper, written out: key -> (w um, l um, ng)
VCM_DEVICES = {"vsw_n": (1.0, 0.13, 1), "vsw_p": (2.0, 0.13, 1), "keep_div": (0.8, 8.0, 1), "keep_foot": (0.3, 0.26, 1)}


def write(tmp_path, old=None, new=None, text=None):
    text = SIZES.read_text() if text is None else text
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_table_loads():
    s = load_sizes()
    assert set(s["cells"]) == set(CELLS) and set(s["node"]) == set(NODES)
    assert s["cells"]["gm"]["l_self_um"] == 0.135 and s["cells"]["gm"]["l_cross_um"] == 0.13


def test_committed_vcm_devices():
    """The vcm switch and the keeper's devices as the keeper study chose them (study/results/vcm_keeper.md)."""
    dev = load_sizes()["device"]
    assert set(dev) == {"footer", "buf_n", "buf_p", "hold"} | set(VCM_DEVICES)
    for key, (w, l, ng) in VCM_DEVICES.items():
        assert dev[key] == {"w_um": w, "l_um": l, "ng": ng}, key


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no such file"):
        load_sizes(tmp_path / "none.toml")


def test_truncated_file_fails(tmp_path):
    text = SIZES.read_text()
    with pytest.raises(SizesError):
        load_sizes(write(tmp_path, text=text[: len(text) // 2]))


def test_file_cut_mid_number_fails(tmp_path):
    """The table cut in its last value, 'l_um = 0.26' to 'l_um = 0.2' (the footer copy's length
    moved to the last line), is still TOML and within the rules, so only the missing end of line of
    its last line can fail it. The same line whole (the case just inside) loads; cut after the point
    it is no TOML."""
    text = TEXT.replace("l_um = 0.26\nng = 1\n", "ng = 1\nl_um = 0.26\n")
    assert text.endswith("[device.keep_foot]\nw_um = 0.3\nng = 1\nl_um = 0.26\n")
    with pytest.raises(SizesError, match="its last line 'l_um = 0.2' has no end of line: cut short"):
        load_sizes(write(tmp_path, text=text[:-2]))
    assert load_sizes(write(tmp_path, text=text[:-2] + "\n"))["device"]["keep_foot"]["l_um"] == 0.2
    with pytest.raises(SizesError, match="not valid TOML"):
        load_sizes(write(tmp_path, P, "p = 0."))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(SizesError, match="not valid TOML"):
        load_sizes(write(tmp_path, "[filter]", "[filter"))


TEXT = SIZES.read_text()
MIM = re.search(r"(?m)^mim_unit_um = .*$", TEXT)[0]                              # the first node's MIM unit side
UNITS = re.search(r"(?m)^mim_units = .*$", TEXT)[0]                              # the first node's units per side
P = re.search(r"(?m)^p = .*$", TEXT)[0]                                          # the first node's p
PINS = re.search(r"(?m)^pins = .*$", TEXT)[0]                                    # the first node's pins
NG = re.search(r"(?m)^\[device.footer\]\n(?:.*\n)*?(ng = .*)$", TEXT)[1]      # the footer's fingers
KEEP = "[device.keep_div]\nw_um = 0.8\nl_um = 8.0\nng = 1\n"   # the keeper's divider, whole


@pytest.mark.parametrize("old, new, says", [
    ("cm_loop_s2 = ", "cm_loop_s9 = ", r"\[filter\]: unknown key cm_loop_s9"),
    ("[node.rep]", "[node.rap]", r"\[node\]: unknown table rap"),
    ("[cells.vcm]", "[cells.vcn]", r"\[cells\]: unknown table vcn"),
    ("[device.hold]", "[device.held]", r"\[device\]: unknown table held"),
    ("[cells.gm]\nl_um = 0.2", "[cells.gm]\nl_um = 0.2\nl_cancel_um = 0.13", "unknown key l_cancel_um"),
    ("[cells.gm]\nl_um = 0.2", "[cells.gm]\nl_um = 0.125", "l_um = 0.125: below 0.13"),
    (MIM, MIM + "01", "off the 5 nm grid"),
    (MIM, "mim_unit_um = nan", "not a finite number"),
    (UNITS, "mim_units = 0", "not a count of units per side"),
    (UNITS, "mim_units = 4.0", "not a count of units per side"),
    (P, "p = 1.2", "not a drawable node"),
    (PINS, "pins = 3", "pins = 3 is not a list of pins in words"),
    (PINS, 'pins = ""', "pins = '' is not a list of pins in words"),
    (NG, "ng = 0", "not a finger count"),
    (NG, "ng = 100000", "under the rules"),   # 100000 contacted fingers need 30000 um
    # the vcm switch and the keeper
    ("[device.vsw_n]", "[device.vsw_m]", r"\[device\]: unknown table vsw_m"),
    (KEEP, "", r"\[device\]: lacks keep_div"),
    (KEEP, KEEP.replace("l_um = 8.0\n", ""), r"\[device.keep_div\]: lacks l_um$"),
    (KEEP, KEEP + "stack = 16\n", r"\[device.keep_div\]: unknown key stack$"),
    (KEEP, KEEP.replace("ng = 1", "ng = 0"), r"ng = 0 is not a finger count"),
    (KEEP, KEEP.replace("ng = 1", "ng = 1.0"), r"ng = 1.0 is not a finger count"),
    (KEEP, KEEP.replace("ng = 1", "ng = true"), r"ng = True is not a finger count"),
    (KEEP, KEEP.replace("w_um = 0.8", "w_um = 0.802"), r"w_um = 0.802 um is off the 5 nm grid"),
    (KEEP, KEEP.replace("l_um = 8.0", "l_um = 0.125"), r"l 125 nm.*under the rules"),
    (KEEP, KEEP.replace("w_um = 0.8", "w_um = 0.295"), r"w 295 nm.*under the rules"),
    (KEEP, KEEP.replace("w_um = 0.8", "w_um = nan"), r"not a finite number"),
])
def test_bad_table_fails(tmp_path, old, new, says):
    with pytest.raises(SizesError, match=says):
        load_sizes(write(tmp_path, old, new))


def test_narrowest_keeper_loads(tmp_path):
    """The keeper's divider at the narrowest contacted width and the shortest length, just inside
    the rules, loads; its devices keep their nets."""
    s = load_sizes(write(tmp_path, KEEP, KEEP.replace("w_um = 0.8", "w_um = 0.3").replace("l_um = 8.0", "l_um = 0.13")))
    assert s["device"]["keep_div"] == {"w_um": 0.3, "l_um": 0.13, "ng": 1}
    assert [d.nets for d in keeper_devices()] == [("out", "out", "vt", "vt"), ("vsl_k", "vsl_k", "out", "out"),
                                                  ("vsl_k", "vdd", "vf", "vss"), ("vf", "vdd", "vss", "vss")]


def test_mim_side_by_hand():
    """C = 1.5 fF/um2 s^2 + 0.04 fF/um x 4 s (the kit's cmim_core: CJ 1.5e-15, CJSW 40e-18):
    s = 14.64 um gives 321.49 + 2.34 = 323.84 fF."""
    assert mim_c(14.64) == pytest.approx(323.84e-15, rel=1e-4)
    assert mim_side_um(323.84e-15) == pytest.approx(14.64)
    with pytest.raises(ValueError):
        mim_side_um(0.0)


def test_spice_ports_and_no_ideal_element():
    text = lpf4_spice(load_sizes())
    head = re.search(r"(?m)^\.subckt lpf4 (.*)$", text)[1].split()
    assert head == PORTS == ["inp", "inn", "outp", "outn", "rep_inp", "rep_inn", "rep_outp", "rep_outn",
                                  "vcm", "vtune", "vdd", "pd", "vss"]
    body = [line for line in text.split("\n") if line and not line.startswith(("*", "."))]
    assert body and all(line[0] in "X" for line in body), [line for line in body if line[0] != "X"]


def test_each_node_has_two_antiparallel_mims():
    mims = [inst for inst in INSTANCES if inst.cell == "mim"]
    for node, (p, n) in NODES.items():
        mine = [inst.nets for inst in mims if inst.node == node]
        assert sorted(mine) == sorted([(p, n), (n, p)]), node


def test_damping_cells_are_wired_as_resistors():
    """Architecture §2.2: inp to the node's n side, inn to its p side, outp to p, outn to n."""
    for inst in INSTANCES:
        if inst.cell in ("gq1", "gq2", "damp"):
            inp, inn, outp, outn = inst.nets[:4]
            assert (inp, inn) == (outn, outp), inst


def test_gm_cell_bench_uses_the_filters_c_side():
    """benches/gm_cell/gm.sp measures fu against the replica's c_side of the sizes table (c_side_f
    times rep_trim), to 0.01 %. The absolute tolerance is set to zero: pytest's default of 1e-12
    would pass any capacitance under a picofarad."""
    text = (ROOT / "benches" / "gm_cell" / "gm.sp").read_text()
    value = re.search(r"(?m)^\.param c_side=([\d.]+)p\s*$", text)
    assert value, "gm.sp has no '.param c_side=...p' line"
    f = load_sizes()["filter"]
    assert float(value[1]) * 1e-12 == pytest.approx(f["c_side_f"] * f["rep_trim"], rel=1e-4, abs=0)
