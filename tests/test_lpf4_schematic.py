"""The lpf4 schematic views and their netlist against the block's device list."""

import copy
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "xschem"))

import check_lpf4  # noqa: E402
import gen_lpf4  # noqa: E402
from euclay.blocks.lpf4 import keeper  # noqa: E402
from euclay.blocks.lpf4.netlist import INSTANCES, NODES, lpf4_spice  # noqa: E402
from euclay.blocks.lpf4.sizes import SIZES, load_sizes  # noqa: E402
from euclay.blocks.lpf4.bench import runner  # noqa: E402

# the block's ports in the order the benches instantiate it (xdut inp inn ... vss lpf4), written
# out here so that the test does not trust the generator's list
PORTS = ["inp", "inn", "outp", "outn", "rep_inp", "rep_inn", "rep_outp", "rep_outn",
         "vcm", "vtune", "vdd", "pd", "vss"]
CELLS = ["gm_cell", "gm_cell_gq1", "gm_cell_gq2", "gm_cell_damp", "gm_cell_vcm"]
KEEPER = "vcm_keeper"
GENERATED = ["lpf4.sch", "lpf4.sym"] + [f"{c}.{e}" for c in CELLS[1:] + [KEEPER] for e in ("sch", "sym")]
# the vcm pin's transmission gate, instance -> (nets d g s b, model, w um, l um, ng)
VCM_SWITCH = {"xmsn": (["vcmi", "pdb", "vcm", "vss"], "sg13_lv_nmos", 1.0, 0.13, 1),
              "xmsp": (["vcmi", "pd", "vcm", "vtune"], "sg13_lv_pmos", 2.0, 0.13, 1)}
# the keeper: its ports, and its devices in the same form: two diode-connected PMOS in series from
# vt down to its own ground vsl_k, each bulk on its source, then the footer copy from vsl_k to vss
KEEPER_PORTS = ["out", "vt", "vdd", "vss"]
KEEPER_DEVICES = {"xmpt": (["out", "out", "vt", "vt"], "sg13_lv_pmos", 0.8, 8.0, 1),
                  "xmpb": (["vsl_k", "vsl_k", "out", "out"], "sg13_lv_pmos", 0.8, 8.0, 1),
                  "xmf1": (["vsl_k", "vdd", "vf", "vss"], "sg13_lv_nmos", 0.3, 0.26, 1),
                  "xmf2": (["vf", "vdd", "vss", "vss"], "sg13_lv_nmos", 0.3, 0.26, 1)}
# the power-down path: instance -> (nets d g s b, model, [device] entry); the footer stack gated by
# pdb from vsl to vss, the pd buffer (pdb = not pd) on vdd, the output hold switches to vtune
POWER_DOWN = {"xmf1": (["vsl", "pdb", "vf", "vss"], "sg13_lv_nmos", "footer"),
              "xmf2": (["vf", "pdb", "vss", "vss"], "sg13_lv_nmos", "footer"),
              "xmbn": (["pdb", "pd", "vss", "vss"], "sg13_lv_nmos", "buf_n"),
              "xmbp": (["pdb", "pd", "vdd", "vdd"], "sg13_lv_pmos", "buf_p"),
              "xmhp": (["outp", "pdb", "vtune", "vtune"], "sg13_lv_pmos", "hold"),
              "xmhn": (["outn", "pdb", "vtune", "vtune"], "sg13_lv_pmos", "hold")}


def make_netlists(tmp_path_factory, *overrides, ok=True):
    """make netlists into a fresh folder, with HOME an empty folder (no ~/.xschem)."""
    assert shutil.which("xschem"), "xschem is not installed"
    assert shutil.which("make"), "make is not installed"
    out = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    env = dict(os.environ, HOME=str(home))
    r = subprocess.run(["make", "-f", "mk/xschem.mk", "netlists", f"XSCHEM_NETLIST_DIR={out}", *overrides],
                       cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    if ok:
        assert r.returncode == 0, f"make netlists failed:\n{r.stdout}\n{r.stderr}"
    return out, r


# Nothing is skipped: without xschem, the kit or ngspice these tests fail rather than pass unrun.
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out, _ = make_netlists(tmp_path_factory)
    path = out / "lpf4.spice"
    assert path.is_file(), f"no netlist at {path}"
    return path.read_text()


@pytest.fixture(scope="module")
def sizes():
    return load_sizes()


def element_lines(text):
    return [ln for ln in check_lpf4.logical_lines(text) if not ln.startswith(".")]


# the netlist against the device list

def test_netlist_equals_lpf4_spice(netlist, sizes):
    assert check_lpf4.compare(netlist, sizes) == []


def test_netlist_form(netlist):
    """.subckt lpf4 with the 13 ports in the benches' order, each cell's subcircuit once, .ends last."""
    lines = check_lpf4.logical_lines(netlist)
    heads = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
    assert heads[0] == [".subckt", "lpf4"] + PORTS
    assert sorted(h[1] for h in heads[1:]) == sorted(CELLS + [KEEPER])
    assert lines[-1].split()[0].lower() == ".ends"
    assert sum(ln.lower().startswith(".ends") for ln in lines) == len(heads)
    assert check_lpf4.form(netlist) == []


def test_every_instance_once(netlist):
    """One X line per INSTANCES entry in the top subcircuit (X + its name), nothing more."""
    subs, errs = check_lpf4.subckts(netlist)
    assert errs == []
    assert sorted(subs["lpf4"]["devices"]) == sorted(f"x{i.name}".lower() for i in INSTANCES)
    for cell in CELLS:
        assert sorted(subs[cell]["devices"]) == sorted(f"x{t}{k}" for t in "mn mp".split() for k in range(1, 7))


def test_devices_by_hand(netlist, sizes):
    """A few devices read straight off the sizes, not through lpf4_spice: a MIM of each node (w = l =
    mim_unit_um, m = mim_units squared, top plate first), the footer and a hold switch (w, l, ng), cell instances' nets."""
    subs, _ = check_lpf4.subckts(netlist)
    top = subs["lpf4"]["devices"]
    num = check_lpf4.spice_number
    for node, (p, n) in NODES.items():
        side = sizes["node"][node]["mim_unit_um"] * 1e-6
        units = sizes["node"][node]["mim_units"]
        a, b = top[f"xc{node}a"], top[f"xc{node}b"]
        assert (a["nets"], b["nets"]) == ([p, n], [n, p]), (node, a, b)
        for d in (a, b):
            assert d["model"] == "cap_cmim"
            assert num(d["params"]["w"]) == pytest.approx(side, rel=1e-9)
            assert num(d["params"]["l"]) == pytest.approx(side, rel=1e-9)
            assert num(d["params"]["m"]) == units ** 2
    for name, dev, model in (("xmf1", "footer", "sg13_lv_nmos"), ("xmhp", "hold", "sg13_lv_pmos")):
        d, s = top[name], sizes["device"][dev]
        assert d["model"] == model
        assert num(d["params"]["w"]) == pytest.approx(s["w_um"] * 1e-6, rel=1e-9)
        assert num(d["params"]["l"]) == pytest.approx(s["l_um"] * 1e-6, rel=1e-9)
        assert int(d["params"]["ng"]) == s["ng"]
    assert top["xs1g1"]["nets"] == ["inp", "inn", "s1a_p", "s1a_n", "vtune", "vsl", "vss"]
    assert top["xs1g1"]["model"] == "gm_cell"
    assert top["xs1g3"]["nets"][:4] == ["s1b_n", "s1b_p", "s1a_p", "s1a_n"]      # Gm3: inputs swapped
    assert top["xs1q"]["nets"][:4] == ["s1a_n", "s1a_p", "s1a_p", "s1a_n"]       # Gq: wired as a resistor
    assert top["xs1q"]["model"] == "gm_cell_gq1" and top["xs2q"]["model"] == "gm_cell_gq2"
    assert top["xrd"]["model"] == "gm_cell_damp" and top["xvc"]["model"] == "gm_cell_vcm"
    # the replica's node carries the pins of a C1 node: two outputs, a damping cell, two inputs
    assert top["xro"]["nets"][:4] == ["vcm", "vcm", "rep_outp", "rep_outn"]
    assert top["xria"]["nets"][:4] == ["rep_outp", "rep_outn", "rep_da", "rep_da"]
    assert top["xrib"]["nets"][:4] == ["rep_outp", "rep_outn", "rep_db", "rep_db"]
    assert all(top[name]["model"] == "gm_cell" for name in ("xrg", "xro", "xria", "xrib"))


# vcm switch and keeper

def test_vcm_switch_by_hand(netlist):
    """The vcm cell on vcmi only; a transmission gate vcmi - vcm (NMOS gated by pdb, PMOS by pd, bulks on
    vss and vtune) at the sizes of VCM_SWITCH; the keeper on vcm, vtune, vss. The pin vcm is on the
    switch, the keeper and the inputs of the replica's dummy output only, vcmi on the cell and the
    switch only."""
    subs, _ = check_lpf4.subckts(netlist)
    top = subs["lpf4"]["devices"]
    num = check_lpf4.spice_number
    assert top["xvc"]["model"] == "gm_cell_vcm"
    assert top["xvc"]["nets"] == ["vcmi"] * 4 + ["vtune", "vsl", "vss"]
    for name, (nets, model, w, l, ng) in VCM_SWITCH.items():
        d = top[name]
        assert (d["nets"], d["model"]) == (nets, model), (name, d)
        assert num(d["params"]["w"]) == pytest.approx(w * 1e-6, rel=1e-9)
        assert num(d["params"]["l"]) == pytest.approx(l * 1e-6, rel=1e-9)
        assert int(d["params"]["ng"]) == ng and num(d["params"]["m"]) == 1
    assert top["xkp"]["nets"] == ["vcm", "vtune", "vdd", "vss"] and top["xkp"]["model"] == KEEPER
    on = lambda net: sorted(name for name, d in top.items() if net in d["nets"])
    assert on("vcm") == ["xkp", "xmsn", "xmsp", "xro"]
    assert on("vcmi") == ["xmsn", "xmsp", "xvc"]


def keeper_by_hand(kp):
    """The keeper's subcircuit (kp: its ports and devices) against KEEPER_PORTS and KEEPER_DEVICES,
    device by device, nets and sizes; no other device."""
    assert kp["ports"] == KEEPER_PORTS
    num = check_lpf4.spice_number
    devices = kp["devices"]
    assert sorted(devices) == sorted(KEEPER_DEVICES), sorted(devices)
    for name, (nets, model, w, l, ng) in KEEPER_DEVICES.items():
        d = devices[name]
        assert (d["nets"], d["model"]) == (nets, model), (name, d["nets"], d["model"])
        assert num(d["params"]["w"]) == pytest.approx(w * 1e-6, rel=1e-9), name
        assert num(d["params"]["l"]) == pytest.approx(l * 1e-6, rel=1e-9), name
        assert int(d["params"]["ng"]) == ng and num(d["params"]["m"]) == 1, name


@pytest.mark.parametrize("source", ["xschem", "lpf4_spice"])
def test_keeper_by_hand(netlist, sizes, source):
    """vcm_keeper as KEEPER_DEVICES spells it out, in both views."""
    subs, errs = check_lpf4.subckts(netlist if source == "xschem" else lpf4_spice(sizes))
    assert errs == []
    keeper_by_hand(subs[KEEPER])


def test_shared_well_keeper_fails(sizes, monkeypatch):
    """A keeper whose lower PMOS sits in the upper one's n-well (bulk on vt, not on its source)
    gives a netlist that both views would share; the hand-written keeper check must refuse it."""
    real = keeper.keeper_devices()
    mutant = [dataclasses.replace(d, nets=d.nets[:3] + ("vt",)) if d.name == "MPB" else d for d in real]
    assert mutant != real
    monkeypatch.setattr(keeper, "keeper_devices", lambda: mutant)
    subs, errs = check_lpf4.subckts(lpf4_spice(sizes))
    assert errs == []
    with pytest.raises(AssertionError, match="xmpb"):
        keeper_by_hand(subs[KEEPER])


def power_down_by_hand(top, sizes):
    """The power-down devices of the lpf4 subcircuit (top: its devices by instance name) against
    POWER_DOWN, net by net, at their [device] sizes; pdb, vf and pd reach nothing else."""
    num = check_lpf4.spice_number
    for name, (nets, model, dev) in POWER_DOWN.items():
        d, want = top[name], sizes["device"][dev]
        assert (d["nets"], d["model"]) == (nets, model), (name, d["nets"], d["model"])
        assert num(d["params"]["w"]) == pytest.approx(want["w_um"] * 1e-6, rel=1e-9), name
        assert num(d["params"]["l"]) == pytest.approx(want["l_um"] * 1e-6, rel=1e-9), name
        assert int(d["params"]["ng"]) == want["ng"] and num(d["params"]["m"]) == 1, name
    on = lambda net: sorted(name for name, d in top.items() if net in d["nets"])
    assert on("pdb") == ["xmbn", "xmbp", "xmf1", "xmf2", "xmhn", "xmhp", "xmsn"], on("pdb")
    assert on("vf") == ["xmf1", "xmf2"], on("vf")
    assert on("pd") == ["xmbn", "xmbp", "xmsp"], on("pd")


@pytest.mark.parametrize("source", ["xschem", "lpf4_spice"])
def test_power_down_by_hand(netlist, sizes, source):
    """The footer pair, the pd buffer and the hold switches as POWER_DOWN spells them out."""
    subs, errs = check_lpf4.subckts(netlist if source == "xschem" else lpf4_spice(sizes))
    assert errs == []
    power_down_by_hand(subs["lpf4"]["devices"], sizes)


def test_vdd_gated_footer_fails(sizes):
    """A device list whose lower footer device is gated by vdd (the footer never opens) gives a netlist
    that both views would share; the hand-written power-down check must refuse it."""
    mutant = [dataclasses.replace(i, nets=("vf", "vdd", "vss", "vss")) if i.name == "mf2" else i for i in INSTANCES]
    assert mutant != list(INSTANCES)
    subs, errs = check_lpf4.subckts(lpf4_spice(sizes, insts=mutant))
    assert errs == []
    with pytest.raises(AssertionError, match="xmf2"):
        power_down_by_hand(subs["lpf4"]["devices"], sizes)


def test_keeper_size_change_fails(netlist, sizes):
    """A keeper size changed in the sizes: both devices of that entry are named with their [device.*]."""
    for key, field, value, names in (("keep_div", "w_um", 0.9, {"xmpt", "xmpb"}),
                                     ("keep_foot", "l_um", 0.13, {"xmf1", "xmf2"})):
        other = copy.deepcopy(sizes)
        other["device"][key][field] = value
        errs = check_lpf4.compare(netlist, other)
        assert {e.split(":")[0] for e in errs} == {f"{KEEPER}/{n}" for n in names}, errs
        assert all(f"[device.{key}]" in e for e in errs), errs


@pytest.mark.parametrize("node, delta", [("s1a", 0.005), ("s2b", -0.005), ("rep", 1.0)])
def test_one_mim_changed_fails_naming_the_node(netlist, sizes, node, delta):
    """The committed schematic against sizes with one node's MIM side changed (one grid step up or
    down, or more): exactly that node's two MIMs are named, with the node."""
    other = copy.deepcopy(sizes)
    other["node"][node]["mim_unit_um"] = round(other["node"][node]["mim_unit_um"] + delta, 3)
    errs = check_lpf4.compare(netlist, other)
    assert errs, "a changed MIM went unseen"
    assert {e.split(":")[0] for e in errs} == {f"lpf4/xc{node}a", f"lpf4/xc{node}b"}, errs
    assert all(f"node {node}" in e and "mim_unit_um" in e for e in errs), errs


def test_other_changes_fail(netlist, sizes):
    """A device size and a cell's finger width changed in the sizes: each named by its source."""
    other = copy.deepcopy(sizes)
    other["device"]["hold"]["w_um"] = 2.0
    errs = check_lpf4.compare(netlist, other)
    assert {e.split(":")[0] for e in errs} == {"lpf4/xmhp", "lpf4/xmhn"}, errs
    assert all("[device.hold]" in e for e in errs), errs
    other = copy.deepcopy(sizes)
    other["cells"]["gq2"]["wp_cross_um"] = round(other["cells"]["gq2"]["wp_cross_um"] + 0.005, 3)
    errs = check_lpf4.compare(netlist, other)
    assert {e.split(":")[0] for e in errs} == {"gm_cell_gq2/xmp4", "gm_cell_gq2/xmp5"}, errs
    assert all("[cells.gq2]" in e for e in errs), errs


def drop_line(text, first_token):
    lines = text.splitlines()
    keep = [ln for ln in lines if not (ln.split() and ln.split()[0] == first_token)]
    assert len(keep) == len(lines) - 1, first_token
    return "\n".join(keep) + "\n"


@pytest.mark.parametrize("name", ["Xs2g3", "Xcs1ab", "Xmf2", "Xvc", "Xmsn", "Xmsp", "Xkp", "XMPB"])
def test_missing_instance_fails(netlist, sizes, name):
    sub = KEEPER if name.startswith("XM") else "lpf4"
    errs = check_lpf4.compare(drop_line(netlist, name), sizes)
    assert any(e.startswith(f"{sub}/{name.lower()}: missing") for e in errs), errs


def test_missing_cell_or_ends_fails(netlist, sizes):
    """Without the vcm cell's subcircuit, or cut before its .ends: the form check fails."""
    start = netlist.index(".subckt gm_cell_vcm ")
    end = netlist.index(".ends", start) + len(".ends")
    no_cell = netlist[:start] + netlist[end:]
    assert any("gm_cell_vcm is missing" in e for e in check_lpf4.form(no_cell)), check_lpf4.form(no_cell)
    assert check_lpf4.compare(no_cell, sizes)
    cut = netlist[:end - len(".ends")]
    errs = check_lpf4.form(cut)
    assert any("not closed" in e for e in errs) and any("last line" in e for e in errs), errs
    start = netlist.index(f".subckt {KEEPER} ")
    end = netlist.index(".ends", start) + len(".ends")
    no_keeper = netlist[:start] + netlist[end:]
    errs = check_lpf4.form(no_keeper)
    assert any(f"{KEEPER} is missing" in e for e in errs), errs
    assert any(e.startswith("xkp: model 'vcm_keeper'") for e in errs), errs


def test_wrong_port_order_fails(netlist):
    swapped = netlist.replace(".subckt lpf4 inp inn ", ".subckt lpf4 inn inp ", 1)
    assert swapped != netlist
    assert any(".subckt lpf4 ports" in e for e in check_lpf4.form(swapped))


def test_no_ideal_element(netlist):
    """Kit devices and the cells only: every element line is an X line whose model is a kit device
    or a subcircuit of the netlist."""
    assert check_lpf4.ideal_elements(netlist) == []
    models = {ln.split()[0][0].upper() for ln in element_lines(netlist)}
    assert models == {"X"}
    used = {[t for t in ln.split()[1:] if "=" not in t][-1] for ln in element_lines(netlist)}
    assert used == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", *CELLS, KEEPER}


@pytest.mark.parametrize("line", ["R1 outp outn 1k", "C1 s1a_p s1a_n 300f", "Eamp a 0 b 0 10", "Gm1 a 0 b 0 1m",
                                  "V1 vcm 0 0.55", "I1 vdd vsl 1m", "L1 outp outn 1n",
                                  "Xr outp outn rppd w=1u l=1u"])
def test_ideal_element_fails(netlist, line):
    """An ideal element (or a device the block may not hold) put into the top subcircuit is named."""
    head = next(ln for ln in netlist.splitlines() if ln.startswith(".subckt lpf4 "))
    bad = netlist.replace(head, head + "\n" + line, 1)
    errs = check_lpf4.form(bad)
    assert any(e.startswith(line.split()[0].lower() + ":") for e in errs), errs


# generated views

def test_committed_views_are_generated_from_the_sizes(tmp_path):
    """gen_lpf4.py writes the committed lpf4.sch/.sym and the variant cells' views from the sizes,
    byte for byte (no hand edit, no stale copy), and each says it is generated and by what."""
    assert gen_lpf4.main(["--out-dir", str(tmp_path)]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(GENERATED)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (REPO / "xschem" / name).read_text(), \
            f"xschem/{name} is stale: run make -f mk/xschem.mk schematic"
    sch = (REPO / "xschem" / "lpf4.sch").read_text()
    assert "GENERATED from design/lpf4_sizes.toml by xschem/gen_lpf4.py" in sch
    for cell, key in (("gm_cell_gq1", "gq1"), ("gm_cell_gq2", "gq2"), ("gm_cell_damp", "damp"), ("gm_cell_vcm", "vcm")):
        text = (REPO / "xschem" / f"{cell}.sch").read_text()
        assert f"GENERATED from design/lpf4_sizes.toml [cells.{key}] by xschem/gen_lpf4.py" in text
    for ext in ("sch", "sym"):
        text = (REPO / "xschem" / f"{KEEPER}.{ext}").read_text()
        assert "GENERATED from design/lpf4_sizes.toml [device.keep_*] by xschem/gen_lpf4.py" in text


def test_sizes_edit_without_regeneration_shows(tmp_path, sizes):
    """A sizes table with one MIM changed makes a schematic unlike the committed one."""
    other = copy.deepcopy(sizes)
    other["node"]["s2a"]["mim_unit_um"] += 0.005
    gen_lpf4.write_all(other, tmp_path)
    assert (tmp_path / "lpf4.sch").read_text() != (REPO / "xschem" / "lpf4.sch").read_text()
    assert (tmp_path / "lpf4.sym").read_text() == (REPO / "xschem" / "lpf4.sym").read_text()


def test_schematic_uses_kit_symbols_only(sizes):
    """The .sch's components: the cells' symbols, sg13g2_pr devices, port and label symbols."""
    sch = gen_lpf4.schematic(sizes)
    syms = set(re.findall(r"^C \{([^}]+)\}", sch, re.M))
    assert syms == {f"{c}.sym" for c in CELLS + [KEEPER]} | {"sg13g2_pr/cap_cmim.sym", "sg13g2_pr/sg13_lv_nmos.sym",
                                                             "sg13g2_pr/sg13_lv_pmos.sym", "ipin.sym", "opin.sym",
                                                             "iopin.sym", "lab_pin.sym"}
    keeper = gen_lpf4.keeper_schematic(sizes)
    syms = set(re.findall(r"^C \{([^}]+)\}", keeper, re.M))
    assert syms == {"sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym", "opin.sym", "iopin.sym", "lab_pin.sym"}


def test_every_pin_labelled(sizes):
    """Every instance's every pin has a wire to a lab_pin of its net (as many labels as pins)."""
    sch = gen_lpf4.schematic(sizes)
    pins = sum(len(i.nets) for i in INSTANCES)
    assert len(re.findall(r"^C \{lab_pin\.sym\}", sch, re.M)) == pins
    assert len(re.findall(r"^N ", sch, re.M)) == pins


def test_symbol_pin_order():
    sym = (REPO / "xschem" / "lpf4.sym").read_text()
    pins = re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+)", sym, re.M)
    assert pins == PORTS
    nums = [int(n) for n in re.findall(r"^B 5 [^{]*\{[^}]*\bsim_pinnumber=(\d+)", sym, re.M)]
    assert nums == list(range(1, 14))
    assert "GENERATED from design/lpf4_sizes.toml by xschem/gen_lpf4.py" in sym
    sym = (REPO / "xschem" / f"{KEEPER}.sym").read_text()
    assert re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+)", sym, re.M) == KEEPER_PORTS
    assert [int(n) for n in re.findall(r"^B 5 [^{]*\{[^}]*\bsim_pinnumber=(\d+)", sym, re.M)] == [1, 2, 3, 4]


# missing or garbled inputs

def test_generator_refuses_bad_sizes(tmp_path):
    """A missing, garbled or incomplete sizes file: exit 2, one line naming the file, nothing written."""
    text = SIZES.read_text()
    cases = {"none.toml": None,
             "garbled.toml": text.replace("[node.s1a]", "[node.s1a"),
             "no_node.toml": re.sub(r"\[node\.rep\][^\[]*", "", text),
             "bad_cell.toml": text.replace("[cells.gq2]\nl_um = 0.2", "[cells.gq2]\nl_um = 0.125", 1)}
    for name, body in cases.items():
        path = tmp_path / name
        if body is not None:
            assert body != text, name
            path.write_text(body)
        out = tmp_path / f"out_{name}"
        r = subprocess.run([sys.executable, str(REPO / "xschem" / "gen_lpf4.py"), "--sizes", str(path),
                            "--out-dir", str(out)], capture_output=True, text=True, timeout=60)
        assert r.returncode == 2, (name, r.stdout, r.stderr)
        err = r.stderr.strip()
        assert "\n" not in err and "Traceback" not in err and str(path) in err, (name, err)
        assert not out.exists() or not any(out.iterdir()), name


def test_checker_fails_on_missing_or_garbled_inputs(tmp_path, netlist):
    good = tmp_path / "lpf4.spice"
    good.write_text(netlist)
    assert check_lpf4.main([str(good)]) == 0
    assert check_lpf4.main([str(good), "--form"]) == 0
    assert check_lpf4.main([str(tmp_path / "none.spice")]) == 2
    assert check_lpf4.main([str(tmp_path / "none.spice"), "--form"]) == 2
    assert check_lpf4.main([str(good), "--sizes", str(tmp_path / "none.toml")]) == 2
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SIZES.read_text().replace("mim_unit_um = ", "mim_unit_um = = ", 1))
    assert check_lpf4.main([str(good), "--sizes", str(garbled)]) == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert check_lpf4.main([str(empty)]) == 1
    assert check_lpf4.main([str(empty), "--form"]) == 1
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00.subckt")
    assert check_lpf4.main([str(binary), "--form"]) == 2


@pytest.mark.parametrize("case", ["missing symbol", "symbol pin order"])
def test_make_fails_on_a_bad_netlist(tmp_path, tmp_path_factory, case):
    """A cell symbol xschem cannot find (it writes a comment, "IS MISSING", in the netlist), or a
    block symbol whose first two pins are swapped (xschem writes the .subckt line in the symbol's
    order and exits 0): the rule must fail and leave no netlist."""
    for f in (REPO / "xschem").glob("*.s[cy][hm]"):
        shutil.copy(f, tmp_path / f.name)
    sch, sym = tmp_path / "lpf4.sch", tmp_path / "lpf4.sym"
    if case == "missing symbol":
        sch.write_text(sch.read_text().replace("C {gm_cell_vcm.sym}", "C {gm_cell_nope.sym}"))
    else:
        text = sym.read_text()
        sym.write_text(text.replace("{name=inp dir=in sim_pinnumber=1}", "{name=@@ dir=in sim_pinnumber=1}")
                       .replace("{name=inn dir=in sim_pinnumber=2}", "{name=inp dir=in sim_pinnumber=2}")
                       .replace("{name=@@ dir=in sim_pinnumber=1}", "{name=inn dir=in sim_pinnumber=1}"))
        assert sym.read_text() != text
    out, r = make_netlists(tmp_path_factory, f"LPF4_SCH={sch}", f"LPF4_SYM={sym}", ok=False)
    assert r.returncode != 0, r.stdout
    assert "mk/xschem.mk:" in r.stderr, r.stderr
    assert not (out / "lpf4.spice").exists() and not (out / "lpf4.spice.tmp").exists()
    if case == "symbol pin order":
        assert ".subckt lpf4 ports" in r.stderr, r.stderr


# simulation against the device list

def test_netlist_simulates_as_lpf4_spice(netlist, sizes, tmp_path):
    """The project's ac bench (benches/lpf4/ac.sp) on the xschem netlist and on lpf4_spice: the same figures to 4 digits."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    a = runner().run(tmp_path / "xschem", "ac", "tt", 27, netlist)
    b = runner().run(tmp_path / "spice", "ac", "tt", 27, lpf4_spice(sizes))
    assert "fc_mhz" in a and "vtune_v" in a, a
    assert set(a) == set(b)
    for key in a:
        assert f"{a[key]:.4g}" == f"{b[key]:.4g}", (key, a[key], b[key])
