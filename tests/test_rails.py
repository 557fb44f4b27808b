"""vt - vsl of each Gm cell at its signal inverter, against hand calculations, and its refusals."""

import os
import pathlib
import subprocess
import sys

import pytest

from euclay.blocks.lpf4.netlist import Inst, lpf4_spice
from euclay.blocks.lpf4.sizes import load_sizes
from euclay.measure import rails
from euclay.measure.rails import RailsError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rails"

SIZE = {"l_um": 0.2, "nf_signal": 2, "wn_um": 1.0, "wp_um": 2.0,
        "nf_self": 2, "wn_self_um": 0.5, "wp_self_um": 1.0,
        "nf_cross": 2, "wn_cross_um": 0.6, "wp_cross_um": 1.2,
        "l_self_um": 0.15, "l_cross_um": 0.13}
CELLS = {"gm": SIZE}


def cell(name, inp, inn, outp, outn, vt, vsl):
    return Inst(name, "gm", (inp, inn, outp, outn, vt, vsl, "vss"))


OWN_RAILS = [cell("a", "in_p", "in_n", "mid_p", "mid_n", "vta", "vsla"),
             cell("b", "mid_p", "mid_n", "out_p", "out_n", "vtb", "vslb")]
SHARED_RAILS = [cell("a", "in_p", "in_n", "mid_p", "mid_n", "vt", "vsl"),
                cell("b", "mid_p", "mid_n", "out_p", "out_n", "vt", "vsl")]
TWO_CELLS = {"vta": 1.150, "xdut.vsla": 0.004, "vtb": 1.147, "xdut.vslb": 0.006}


# the rail voltages of two_cells.spice as an ngspice ASCII raw file, written by hand
TWO_CELLS_RAW = """Title: the rail voltages of two_cells.spice, written by hand
Date: none
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vta)\tvoltage
\t1\tv(xdut.vsla)\tvoltage
\t2\tv(vtb)\tvoltage
\t3\tv(xdut.vslb)\tvoltage
\t4\ti(vvt)\tcurrent
\t5\tidd_ma\tnotype
Values:
 0\t1.150000000000000e+00
\t4.000000000000000e-03
\t1.147000000000000e+00
\t6.000000000000000e-03
\t-4.000000000000000e-03
\t4.000000000000000e+00
"""


def case(name):
    return (CASES / name).read_text()


def measure(netlist, voltages, insts=OWN_RAILS, cells=CELLS, **options):
    return rails.measure(netlist, voltages, insts=insts, cells=cells, top="two", **options)


def drops(found):
    return {rail.name: rail.drop_mv for rail in found}


def raw(voltages):
    lines = ["Title: op", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(voltages)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(voltages)]
    lines += ["Values:"] + [f"{' 0' if index == 0 else ''}\t{value:.15e}" for index, value in enumerate(voltages.values())]
    return "\n".join(lines) + "\n"


# hand calculations

def test_two_cells_by_hand():
    """a: 1150 - 4 = 1146 mV, b: 1147 - 6 = 1141 mV, spread 5 mV, b the least."""
    voltages = rails.read_voltages(TWO_CELLS_RAW)
    assert voltages == pytest.approx(TWO_CELLS)
    found = measure(case("two_cells.spice"), voltages)
    assert drops(found) == pytest.approx({"a": 1146.0, "b": 1141.0})
    spread, least = rails.spread(found)
    assert spread == pytest.approx(5.0)
    assert least.name == "b"


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_cells_both_orders(swap):
    voltages = dict(TWO_CELLS)
    if swap:
        voltages = {"vta": 1.147, "xdut.vsla": 0.006, "vtb": 1.150, "xdut.vslb": 0.004}
    spread, least = rails.spread(measure(case("two_cells.spice"), voltages))
    assert spread == pytest.approx(5.0)
    assert least.drop_mv == pytest.approx(1141.0)
    assert least.name == ("a" if swap else "b")


def test_split_fingers():
    """One device a finger, half of them with drain and source swapped: as the whole devices."""
    assert drops(measure(case("fingers.spice"), TWO_CELLS)) == pytest.approx({"a": 1146.0, "b": 1141.0})


def test_net_pieces():
    """Each finger's source on its own piece: a (1150 + 1149)/2 - (4 + 5)/2 = 1145 mV,
    b (1147 + 1146)/2 - (6 + 7)/2 = 1140 mV. INV2's pieces hold 0.5 V, so a wrong match shows."""
    voltages = {"vt": 1.151, "xdut.vsl": 0.003,
                "xdut.vt__label0xt1": 1.150, "xdut.vt__label0xt2": 1.149,
                "xdut.vsl__label1xt1": 0.004, "xdut.vsl__label1xt2": 0.005,
                "xdut.vt__label0xt3": 1.147, "xdut.vt__label0xt4": 1.146,
                "xdut.vsl__label1xt3": 0.006, "xdut.vsl__label1xt4": 0.007,
                "xdut.vt__label0xt9": 0.5, "xdut.vsl__label1xt9": 0.5}
    found = measure(case("pieces.spice"), voltages, insts=SHARED_RAILS)
    assert drops(found) == pytest.approx({"a": 1145.0, "b": 1140.0})
    assert rails.spread(found)[0] == pytest.approx(5.0)


def test_schematic_spread_exactly_zero():
    """The hierarchy of lpf4 as written from the sizes: every cell on vtune and vsl."""
    found = rails.measure(lpf4_spice(load_sizes()), {"vtune": 1.15, "xdut.vsl": 0.003})
    names = [rail.name for rail in found]
    assert names == ["s1g1", "s1g3", "s1q", "s1g2", "s2g1", "s2g3", "s2q", "s2g2",
                     "rg", "ro", "rd", "ria", "rib", "vc"]
    assert [rail.instances for rail in found if rail.name.endswith("g2")] == [("s1g2a", "s1g2b"), ("s2g2a", "s2g2b")]
    assert all(rail.drop_mv == pytest.approx(1147.0) for rail in found)
    assert rails.spread(found)[0] == 0.0
    assert dict(rails.figures(found))["vtvsl_rep_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_outer_nets_from_the_instance_line():
    line = "xdut ip in op on supply_a supply_b vss two\n"
    voltages = {"supply_a": 1.150, "xdut.vsla": 0.004, "supply_b": 1.147, "xdut.vslb": 0.006}
    outer = rails.instance_nets(line, top="two")
    assert drops(measure(case("two_cells.spice"), voltages, outer=outer)) == pytest.approx({"a": 1146.0, "b": 1141.0})
    with pytest.raises(RailsError, match="^a: no voltage of vta"):
        measure(case("two_cells.spice"), voltages)


# cells that cannot be told apart

def test_twin_cells_are_one_group():
    twins = [cell("g2a", "mid_p", "mid_n", "out_p", "out_n", "vtb", "vslb"),
             cell("g2b", "mid_p", "mid_n", "out_p", "out_n", "vtb", "vslb")]
    text = case("two_cells.spice")
    with pytest.raises(RailsError, match="^g2: 2 pMOS fingers .* want 4"):
        measure(text, TWO_CELLS, insts=twins)
    doubled = "\n".join(line + ("\n" + line.replace("Xb_", "Xc_") if line.startswith(("Xb_mp1", "Xb_mn1")) else "")
                        for line in text.splitlines())
    found = measure(doubled, TWO_CELLS, insts=twins)
    assert [(rail.name, rail.instances) for rail in found] == [("g2", ("g2a", "g2b"))]
    assert found[0].drop_mv == pytest.approx(1141.0)


def test_dummy_outputs_the_extraction_could_not_name():
    """Two dummy inputs whose joined outputs the extraction named by place: one group, its drains
    on any net the schematic does not name; a drain on a named net does not count."""
    dummies = [cell("ria", "mid_p", "mid_n", "da", "da", "vtb", "vslb"),
               cell("rib", "mid_p", "mid_n", "db", "db", "vtb", "vslb")]
    lines = [".subckt two in_p in_n out_p out_n vta vtb vss"]
    for k, drain in enumerate(("net_1_2__a_3t0", "net_5_6__a_7t1")):
        lines += [f"Xp{k} {drain} mid_p vtb vtb sg13_lv_pmos w=4u l=0.2u ng=2 m=1",
                  f"Xn{k} vslb mid_p {drain} vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1"]
    text = "\n".join(lines + [".ends two"]) + "\n"
    found = measure(text, TWO_CELLS, insts=dummies)
    assert [(rail.name, rail.instances) for rail in found] == [("ri", ("ria", "rib"))]
    assert found[0].drop_mv == pytest.approx(1141.0)
    with pytest.raises(RailsError, match="^ri: 2 pMOS fingers"):
        measure(text.replace("Xp1 net_5_6__a_7t1", "Xp1 mid_n"), TWO_CELLS, insts=dummies)


def test_inverter_of_another_cell_alike_fails():
    """c's INV4 (cross sizes made equal to the signal sizes) has a's INV1 nets and sizes."""
    alike = dict(SIZE, wn_cross_um=1.0, wp_cross_um=2.0, l_cross_um=0.2)
    insts = OWN_RAILS[:1] + [cell("c", "x", "y", "in_p", "mid_n", "vta", "vsla")]
    with pytest.raises(RailsError, match="^a: INV1 .* of c, so"):
        rails.groups(insts, {"gm": alike})


# devices and voltages that are not there

def test_missing_device():
    text = "\n".join(line for line in case("two_cells.spice").splitlines() if not line.startswith("Xa_mn1"))
    with pytest.raises(RailsError, match="^a: 0 nMOS fingers"):
        measure(text, TWO_CELLS)


def test_extra_finger():
    text = case("two_cells.spice").replace(".ends", "Xa_extra mid_n in_p vsla vss sg13_lv_nmos w=1u l=0.2u\n.ends")
    with pytest.raises(RailsError, match="^a: 3 nMOS fingers .* want 2: Xa_mn1, Xa_extra"):
        measure(text, TWO_CELLS)


@pytest.mark.parametrize("size", ["w=4.01u l=0.2u", "w=3.99u l=0.2u", "w=4u l=0.205u"])
def test_size_one_grid_step_off(size):
    text = case("two_cells.spice").replace("Xa_mp1 mid_n in_p vta vta sg13_lv_pmos w=4u l=0.2u",
                                            f"Xa_mp1 mid_n in_p vta vta sg13_lv_pmos {size}")
    with pytest.raises(RailsError, match="^a: 0 pMOS fingers"):
        measure(text, TWO_CELLS)


def test_source_off_the_rail():
    text = case("two_cells.spice").replace("Xb_mn1 out_n mid_p vslb", "Xb_mn1 out_n mid_p vsla")
    with pytest.raises(RailsError, match="^b: 0 nMOS fingers"):
        measure(text, TWO_CELLS)


def test_missing_voltage():
    voltages = {name: value for name, value in TWO_CELLS.items() if name != "xdut.vslb"}
    with pytest.raises(RailsError, match="^b: no voltage of xdut.vslb"):
        measure(case("two_cells.spice"), voltages)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt two"),
    (".subckt two a b\nXa_mp1 a b vt vt sg13_lv_pmos w=4u l=0.2u\n", "has no .ends"),
    (".subckt other a b\n.ends\n", "no .subckt two"),
    (".subckt two a b\nXa_mp1 a b vt vt sg13_lv_pmos w=4x l=0.2u\n.ends\n", "w: '4x' is not a number"),
    (".subckt two a b\nXa_mp1 a b vt sg13_lv_pmos w=4u l=0.2u\n.ends\n", "3 nets"),
    (".subckt two a b\nXa_mp1 a b vt vt sg13_lv_pmos w=4u l=0.2u ng=1.5\n.ends\n", "not a count"),
    (".subckt two a b\nMa_mp1 a b vt vt sg13_lv_pmos w=4u l=0.2u\n.ends\n", "only X lines"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(RailsError, match=message):
        rails.measure(text, TWO_CELLS, insts=OWN_RAILS, cells=CELLS, top="two", outer=["a", "b"])


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text[:-1], "cut short"),
    (lambda text: text.replace("1.150000000000000e+00", "nan"), "not finite"),
    (lambda text: text.replace("1.150000000000000e+00", "1.15x"), "not a number"),
    (lambda text: text.replace("\t6.000000000000000e-03\n", ""), "5 values"),
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "2 points"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "want real"),
    (lambda text: text.replace("Variables:\n", ""), "not followed by Values"),
    (lambda text: text.replace("v(vtb)", "v(vta)"), "vta twice"),
    (lambda text: text.replace("No. Variables: 6", "No. Variables: six"), "no count"),
])
def test_garbled_voltages(change, message):
    with pytest.raises(RailsError, match=message):
        rails.read_voltages(change(TWO_CELLS_RAW))


def test_spread_of_nothing():
    with pytest.raises(RailsError):
        rails.spread([])


# the op bench's post

@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text(lpf4_spice(load_sizes()))
    (tmp_path / rails.VOLTAGES).write_text(raw({"vtune": 1.15, "xdut.vsl": 0.003, "vcm": 0.57}))
    return tmp_path


def test_post_prints_every_cell(run_folder, capsys):
    assert rails.post(str(run_folder)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["vtvsl_spread_mv"] == "0.0000"
    assert printed["vtvsl_rep_offset_mv"] == "0.0000"
    assert printed["vtvsl_s1g2_mv"] == printed["vtvsl_rep_mv"] == "1147.0000"
    assert len(printed) == 14 + 3


@pytest.mark.parametrize("name, content", [
    ("cells.spice", None), (rails.VOLTAGES, None), (rails.VOLTAGES, ""), ("cells.spice", b"\xff\xfe\x00"),
    ("cells.spice", ".subckt lpf4 a\n"),
])
def test_post_fails(run_folder, capsys, name, content):
    path = run_folder / name
    if content is None:
        path.unlink()
    elif isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    assert rails.post(str(run_folder)) == 1
    assert capsys.readouterr().out.startswith("Error: ")


def test_post_script(run_folder):
    script = ROOT / "benches" / "lpf4" / "op_post.py"
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "vtvsl_spread_mv = 0.0000" in done.stdout
    env.pop("SIGNOFF_DIR")
    assert subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True).returncode == 1


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "lpf4" / "op.sp").read_text()
    assert "set filetype=ascii" in deck and f"write {rails.VOLTAGES}" in deck
    assert rails.instance_nets(rails.DUT.read_text()) == ["inp", "inn", "outp", "outn", "rep_inp", "rep_inn",
                                                          "rep_outp", "rep_outn", "vcm", "vtune", "vdd", "pd", "vss"]
