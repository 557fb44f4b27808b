"""The lpf4 sizes loader (design review R18, R19), the MIM geometry of eq. 2 and the block's
SPICE subcircuit: a complete table loads; a missing file, a garbled one, a missing or unknown
table or key, a value off the grid or under the rules fails."""

import pathlib
import re

import pytest

from euclay.blocks import lpf4

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "lpf4_sizes.toml"


def write(tmp_path, old=None, new=None, text=None):
    text = SIZES.read_text() if text is None else text
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_table_loads():
    s = lpf4.load_sizes()
    assert set(s["cells"]) == set(lpf4.CELLS) and set(s["node"]) == set(lpf4.NODES)
    assert s["cells"]["gm"]["l_self_um"] == 0.135 and s["cells"]["gm"]["l_cross_um"] == 0.13


def test_missing_file_fails(tmp_path):
    with pytest.raises(lpf4.SizesError, match="no such file"):
        lpf4.load_sizes(tmp_path / "none.toml")


def test_truncated_file_fails(tmp_path):
    text = SIZES.read_text()
    with pytest.raises(lpf4.SizesError):
        lpf4.load_sizes(write(tmp_path, text=text[: len(text) // 2]))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(lpf4.SizesError, match="unreadable"):
        lpf4.load_sizes(write(tmp_path, "[filter]", "[filter"))


TEXT = SIZES.read_text()
MIM = re.search(r"(?m)^mim_um = .*$", TEXT)[0]                                   # the first node's MIM side
P = re.search(r"(?m)^p = .*$", TEXT)[0]                                          # the first node's p
NG = re.search(r"(?m)^\[device.footer\]\n(?:.*\n)*?(ng = .*)$", TEXT)[1]      # the footer's fingers


@pytest.mark.parametrize("old, new, says", [
    ("cm_loop_s2 = ", "cm_loop_s9 = ", r"\[filter\] keys differ"),
    ("[node.rep]", "[node.rap]", r"\[node\] holds"),
    ("[cells.vcm]", "[cells.vcn]", r"\[cells\] holds"),
    ("[device.hold]", "[device.held]", r"\[device\] holds"),
    ("[cells.gm]\nl_um = 0.2", "[cells.gm]\nl_um = 0.2\nl_cancel_um = 0.13", "unknown key l_cancel_um"),
    ("[cells.gm]\nl_um = 0.2", "[cells.gm]\nl_um = 0.125", "l_um = 0.125: below 0.13"),
    (MIM, MIM + "2", "off the 5 nm grid"),
    (MIM, "mim_um = nan", "not a finite number"),
    (P, "p = 1.2", "not a drawable node"),
    (NG, "ng = 0", "not a finger count"),
    (NG, "ng = 100000", "under the rules"),   # 100000 contacted fingers need 30000 um
])
def test_bad_table_fails(tmp_path, old, new, says):
    with pytest.raises(lpf4.SizesError, match=says):
        lpf4.load_sizes(write(tmp_path, old, new))


def test_mim_side_by_hand():
    """C = 1.5 fF/um2 s^2 + 0.04 fF/um x 4 s (the kit's cmim_core: CJ 1.5e-15, CJSW 40e-18):
    s = 14.64 um gives 321.49 + 2.34 = 323.84 fF."""
    assert lpf4.mim_c(14.64) == pytest.approx(323.84e-15, rel=1e-4)
    assert lpf4.mim_side_um(323.84e-15) == pytest.approx(14.64)
    with pytest.raises(ValueError):
        lpf4.mim_side_um(0.0)


def test_spice_ports_and_no_ideal_element():
    text = lpf4.lpf4_spice(lpf4.load_sizes())
    head = re.search(r"(?m)^\.subckt lpf4 (.*)$", text)[1].split()
    assert head == lpf4.PORTS == ["inp", "inn", "outp", "outn", "rep_inp", "rep_inn", "rep_outp", "rep_outn",
                                  "vcm", "vtune", "vdd", "pd", "vss"]
    body = [line for line in text.split("\n") if line and not line.startswith(("*", "."))]
    assert body and all(line[0] in "X" for line in body), [line for line in body if line[0] != "X"]


def test_each_node_has_two_antiparallel_mims():
    mims = [inst for inst in lpf4.INSTANCES if inst.cell == "mim"]
    for node, (p, n) in lpf4.NODES.items():
        mine = [inst.nets for inst in mims if inst.node == node]
        assert sorted(mine) == sorted([(p, n), (n, p)]), node


def test_damping_cells_are_wired_as_resistors():
    """Architecture §2.2: inp to the node's n side, inn to its p side, outp to p, outn to n."""
    for inst in lpf4.INSTANCES:
        if inst.cell in ("gq1", "gq2", "damp"):
            inp, inn, outp, outn = inst.nets[:4]
            assert (inp, inn) == (outn, outp), inst


def test_gm_cell_bench_uses_the_filters_c_side():
    """benches/gm_cell/gm.sp measures fu against the c_side of the sizes table, to 0.01 %."""
    text = (ROOT / "benches" / "gm_cell" / "gm.sp").read_text()
    value = re.search(r"(?m)^\.param c_side=([\d.]+)p\s*$", text)
    assert value, "gm.sp has no '.param c_side=...p' line"
    assert float(value[1]) * 1e-12 == pytest.approx(lpf4.load_sizes()["filter"]["c_side_f"], rel=1e-4)
