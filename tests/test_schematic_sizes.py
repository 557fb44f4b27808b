"""The gm_cell schematic, its netlist and its layout against the cell's sizes."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "xschem"))

import check_sizes  # noqa: E402
import gen_gm_cell  # noqa: E402

TOML = REPO / "design" / "lpf4_sizes.toml"     # the unit cell is its [cells.gm]
TABLE = "cells.gm"
PORTS = ["inp", "inn", "outp", "outn", "vt", "vsl", "vss"]
# the cell as specified, written out here so that the test does not trust the generator's table:
# inverter k: (gate net, drain net, finger-count key, NMOS finger width key, PMOS finger width key,
# gate-length key)
TABLE_ROWS = {
    1: ("inp", "outn", "nf_signal", "wn_um", "wp_um", "l_um"),
    2: ("inn", "outp", "nf_signal", "wn_um", "wp_um", "l_um"),
    3: ("outp", "outp", "nf_self", "wn_self_um", "wp_self_um", "l_self_um"),
    4: ("outp", "outn", "nf_cross", "wn_cross_um", "wp_cross_um", "l_cross_um"),
    5: ("outn", "outp", "nf_cross", "wn_cross_um", "wp_cross_um", "l_cross_um"),
    6: ("outn", "outn", "nf_self", "wn_self_um", "wp_self_um", "l_self_um"),
}
ORDER = [3, 1, 4, 5, 2, 6]   # inverters along the drawn array (architecture §2.1 layout)
DEVICES = [f"XM{t}{k}" for k in TABLE_ROWS for t in "NP"]
# the tests' own sizes: every finger count and width differs from kind to kind, and the three
# gate lengths from each other
SIZES = {
    "l_um": 0.15,
    "l_self_um": 0.16,
    "l_cross_um": 0.175,
    "nf_signal": 8, "wn_um": 0.50, "wp_um": 1.20,
    "nf_self": 2, "wn_self_um": 0.30, "wp_self_um": 0.95,
    "nf_cross": 6, "wn_cross_um": 0.455, "wp_cross_um": 1.105,
}


def toml_text(sizes, drop=(), table=TABLE):
    lines = ["# written by tests/test_schematic_sizes.py", f"[{table}]"]
    lines += [f"{k} = {v}" for k, v in sizes.items() if k not in drop]
    return "\n".join(lines) + "\n"


def make_netlist(tmp_path_factory, *overrides):
    """make netlists into a fresh folder, with HOME an empty folder (no ~/.xschem)."""
    assert shutil.which("xschem"), "xschem is not installed"
    assert shutil.which("make"), "make is not installed"
    out = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    env = dict(os.environ, HOME=str(home))
    r = subprocess.run(["make", "-f", "mk/xschem.mk", "netlists", f"XSCHEM_NETLIST_DIR={out}", *overrides],
                       cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, f"make netlists failed:\n{r.stdout}\n{r.stderr}"
    path = out / "gm_cell.spice"
    assert path.is_file(), f"no netlist at {path}:\n{r.stdout}\n{r.stderr}"
    return path.read_text()


@pytest.fixture(scope="module")
def own_toml(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizes") / "sizes.toml"
    path.write_text(toml_text(SIZES))
    return path


@pytest.fixture(scope="module")
def sizes(own_toml):
    s = gen_gm_cell.load_sizes(own_toml)
    assert s == SIZES
    return s


@pytest.fixture(scope="module")
def schematic_dir(own_toml, tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    assert gen_gm_cell.main(["--toml", str(own_toml), "--out-dir", str(out)]) == 0
    return out


# Nothing is skipped: without xschem, the kit or a netlist these tests fail rather than pass unrun.
@pytest.fixture(scope="module")
def netlist(schematic_dir, tmp_path_factory):
    return make_netlist(tmp_path_factory, f"GM_CELL_SCH={schematic_dir / 'gm_cell.sch'}",
                        f"GM_CELL_SYM={schematic_dir / 'gm_cell.sym'}")


def test_netlist_equals_toml(netlist, sizes):
    assert check_sizes.compare(netlist, sizes) == []


def test_subckt_form(netlist):
    lines = check_sizes.logical_lines(netlist)
    assert lines[0].split() == [".subckt", "gm_cell"] + PORTS
    assert lines[-1].split()[0].lower() == ".ends"
    for ln in lines:
        assert not ln.lower().startswith((".param", ".lib", ".include", ".inc ")), ln
        assert "{" not in ln and "'" not in ln, f"expression in {ln!r}"


def test_twelve_devices(netlist):
    names = sorted(n for n in check_sizes.parse_devices(netlist))
    assert names == sorted(DEVICES)


@pytest.mark.parametrize("name", DEVICES)
def test_device(netlist, name):
    dev = check_sizes.parse_devices(netlist)[name]
    k, kind = int(name[-1]), name[2]
    gate, drain, nkey, wn_key, wp_key, l_key = TABLE_ROWS[k]
    nf = SIZES[nkey]
    finger = SIZES[wn_key] if kind == "N" else SIZES[wp_key]
    if kind == "N":
        want_nets, want_model = [drain, gate, "vsl", "vss"], "sg13_lv_nmos"
    else:
        want_nets, want_model = [drain, gate, "vt", "vt"], "sg13_lv_pmos"
    assert dev["nets"] == want_nets
    assert dev["model"] == want_model
    p = dev["params"]
    for key, want in (("w", nf * finger * 1e-6), ("l", SIZES[l_key] * 1e-6), ("ng", nf), ("m", 1)):
        got = check_sizes.spice_number(p[key])
        assert got is not None, f"{name}: {key}={p[key]} is not a plain number"
        assert got == pytest.approx(want, rel=1e-9, abs=0), f"{name}: {key}={p[key]}, want {want:g}"


def test_schematic_shows_the_sizes_of_each_kind(schematic_dir):
    sch = (schematic_dir / "gm_cell.sch").read_text()
    for k, (gate, drain, nkey, wn_key, wp_key, l_key) in TABLE_ROWS.items():
        block = re.search(rf"^T \{{INV{k} \(\w+\): {gate} -> {drain}\n(.*?)\}}", sch, re.M | re.S)
        assert block, f"no size text for INV{k}"
        for key in (nkey, wn_key, wp_key, l_key):
            assert f"{key} = {SIZES[key]}" in block.group(1), (k, key, block.group(1))


def test_symbol_pin_order(schematic_dir):
    for path in (schematic_dir / "gm_cell.sym", REPO / "xschem" / "gm_cell.sym"):
        assert check_sizes.check_symbol(path.read_text()) == [], path


def test_design_sizes_are_the_committed_schematic(tmp_path, tmp_path_factory):
    """design/lpf4_sizes.toml [cells.gm] has every key; xschem/gm_cell.sch/.sym are what
    gen_gm_cell.py makes of it by default (no hand edits, no stale copy), they say so, and their
    netlist holds its sizes."""
    real = gen_gm_cell.load_sizes(TOML, TABLE)
    assert set(real) == {k for row in TABLE_ROWS.values() for k in row[2:]}
    assert gen_gm_cell.main(["--out-dir", str(tmp_path)]) == 0
    sch = (REPO / "xschem" / "gm_cell.sch").read_text()
    assert "generated from design/lpf4_sizes.toml [cells.gm] by xschem/gen_gm_cell.py" in sch.lower()
    for f in ("gm_cell.sch", "gm_cell.sym"):
        assert (tmp_path / f).read_text() == (REPO / "xschem" / f).read_text(), \
            f"xschem/{f} is stale: run make -f mk/xschem.mk schematic"
    assert check_sizes.compare(make_netlist(tmp_path_factory), real) == []


def run_generator(toml, out):
    return subprocess.run([sys.executable, str(REPO / "xschem" / "gen_gm_cell.py"),
                           "--toml", str(toml), "--out-dir", str(out)],
                          capture_output=True, text=True, timeout=60)


def assert_refused(tmp_path, text, key, words):
    bad = tmp_path / "sizes.toml"
    bad.write_text(text)
    out = tmp_path / "out"
    r = run_generator(bad, out)
    assert r.returncode != 0
    assert "Traceback" not in r.stderr
    err = r.stderr.strip()
    assert "\n" not in err, f"want a one-line error:\n{err}"
    assert key in err and words in err and str(bad) in err, err
    assert not (out / "gm_cell.sch").exists() and not (out / "gm_cell.sym").exists()
    with pytest.raises(gen_gm_cell.SizeError, match=re.escape(key)):
        gen_gm_cell.load_sizes(bad)


@pytest.mark.parametrize("key", ["wp_um", "wn_self_um", "nf_cross", "l_um"])
def test_generator_fails_on_missing_key(tmp_path, key):
    assert_refused(tmp_path, toml_text(SIZES, drop=[key]), key, "lacks")


@pytest.mark.parametrize("key, value, words", [
    ("nf_self", 3, "even"),                # odd finger count
    ("nf_cross", 0, "even count >= 2"),
    ("wp_cross_um", 0.295, "below 0.3"),   # on the grid, one grid step under a contacted finger
    ("wn_um", 0.295, "below 0.3"),
    ("wn_self_um", 0.502, "grid"),
    ("l_um", 0.125, "below 0.13"),
    ("l_self_um", 0.125, "below 0.13"),
    ("l_cross_um", 0.125, "below 0.13"),
    ("l_self_um", 0.1625, "grid"),
    ("l_cross_um", 0.1325, "grid"),
    ("l_cancel_um", 0.13, "unknown key"),  # the retired key is refused, not read as either length
    ("l_self", 0.13, "unknown key"),       # a misspelt key is not left out silently
])
def test_generator_refuses_bad_size(tmp_path, key, value, words):
    assert_refused(tmp_path, toml_text(dict(SIZES, **{key: value})), key, words)


def test_generator_refuses_missing_and_garbled_toml(tmp_path):
    r = run_generator(tmp_path / "none.toml", tmp_path / "out")
    assert r.returncode != 0 and "Traceback" not in r.stderr and "no such file" in r.stderr, r.stderr
    assert_refused(tmp_path, "[cells.gm]\nl_um = 0.2\nwn_um = \n", "cells.gm", "not valid TOML")
    assert_refused(tmp_path, toml_text(SIZES, table="cells.gq1"), "[cells.gm]", "no [cells.gm] table")
    assert_refused(tmp_path, toml_text(SIZES, table="gm_cell"), "[cells.gm]", "no [cells.gm] table")
    assert_refused(tmp_path, toml_text(SIZES).replace("nf_self = 2", "nf_self = true"), "nf_self", "want an integer")


# the layout against the schematic

def test_layout_devices_equal_schematic_netlist(netlist):
    """For the tests' mixed-length sizes, the layout generator's subcircuit, two levels deep
    (gm_cell / core / the two arrays, X lines of subcircuits), flattened, and xschem's netlist
    hold the same devices: model, nets and sizes, one for one (names differ: the arrays number
    their inverters by slot)."""
    from euclay.blocks.gm_cell import gm_cell
    from euclay.spice import flatten
    prim = gm_cell("gm_cell", dict(SIZES))
    flat = flatten(prim.spice, "gm_cell")
    assert {path.count("/") for path, *_ in flat} == {2}, "the devices sit two levels down"
    key = lambda model, nets, params: (model, tuple(nets), tuple(check_sizes.spice_number(params[k]) for k in ("w", "l", "ng", "m")))
    layout = sorted(key(model, nets, params) for _, model, nets, params in flat)
    schem = sorted(key(d["model"], d["nets"], d["params"]) for d in check_sizes.parse_devices(netlist).values())
    assert len(layout) == len(DEVICES) == 12
    assert layout == schem


def test_drawn_array_has_the_schematic_lengths(netlist):
    """The drawn array, slot by slot (ORDER), has the finger count, finger widths and gate length
    of the schematic's inverter in that slot; its dummies the length of their neighbours."""
    from euclay.blocks.gm_cell import gm_cell
    arr = gm_cell("gm_cell", dict(SIZES)).manifest["array"]
    schem = check_sizes.parse_devices(netlist)
    num = lambda name, key: check_sizes.spice_number(schem[name]["params"][key])
    for slot, k in enumerate(ORDER):
        ng = int(num(f"XMN{k}", "ng"))
        assert arr["fingers"][slot] == ng, (slot, k)
        assert arr["gate_l_nm"][slot] == round(num(f"XMN{k}", "l") * 1e9) == round(num(f"XMP{k}", "l") * 1e9), (slot, k)
        assert arr["wn_nm"][slot] * ng == round(num(f"XMN{k}", "w") * 1e9), (slot, k)
        assert arr["wp_nm"][slot] * ng == round(num(f"XMP{k}", "w") * 1e9), (slot, k)
    assert arr["dummy_l_nm"] == [arr["gate_l_nm"][0], arr["gate_l_nm"][-1]]


@pytest.mark.parametrize("change, wrong", [
    ({"l_self_um": "l_um"}, (3, 6)),                        # self-loaded at the signal length
    ({"l_cross_um": "l_um"}, (4, 5)),                       # cross-coupled at the signal length
    ({"l_self_um": "l_cross_um"}, (3, 6)),                  # self-loaded at the cross-coupled length
    ({"l_cross_um": "l_self_um"}, (4, 5)),
    ({"l_self_um": "l_cross_um", "l_cross_um": "l_self_um"}, (3, 4, 5, 6)),   # the two swapped
    ({"l_self_um": "l_um", "l_cross_um": "l_um"}, (3, 4, 5, 6)),              # one length for all
])
def test_length_of_the_other_kind_is_caught(netlist, sizes, change, wrong):
    """A netlist checked against sizes that give a kind another kind's length is not this cell:
    exactly that kind's devices are named, with the key of their length."""
    other = dict(sizes, **{key: sizes[src] for key, src in change.items()})
    errs = check_sizes.compare(netlist, other)
    assert sorted(e.split(":")[0] for e in errs) == sorted(f"XM{t}{k}" for k in wrong for t in "NP"), errs
    assert all(" l=" in e for e in errs), errs
    for e in errs:
        assert TABLE_ROWS[int(e.split(":")[0][-1])][5] in e, e


# variant cells

def sch_devices(sch):
    """{name: {attr: value}} of every sg13g2_pr device in an xschem schematic's text."""
    out = {}
    for sym, body in re.findall(r"^C \{sg13g2_pr/(\w+)\.sym\} [^{]*\{(.*?)\}", sch, re.M | re.S):
        attrs = dict(line.split("=", 1) for line in body.splitlines() if "=" in line)
        out[attrs["name"]] = dict(attrs, sym=sym)
    return out


def test_write_views_any_cell(tmp_path):
    """write_views(size, cell, out_dir) writes CELL.sch/.sym for a size dict (here a variant at
    1.848 times the widths, on the grid), with each device's own size."""
    scale = {k: round(v * 1.848 / 0.005) * 0.005 if k.startswith("w") else v for k, v in SIZES.items()}
    sch, sym = gen_gm_cell.write_views(scale, "gm_cell_gq1", tmp_path)
    assert (sch.name, sym.name) == ("gm_cell_gq1.sch", "gm_cell_gq1.sym")
    assert check_sizes.check_symbol(sym.read_text()) == []
    devs = sch_devices(sch.read_text())
    assert sorted(devs) == sorted(DEVICES)
    for name, attrs in devs.items():
        k, kind = int(name[-1]), name[2]
        gate, drain, nkey, wn_key, wp_key, l_key = TABLE_ROWS[k]
        finger = scale[wn_key] if kind == "N" else scale[wp_key]
        assert attrs["sym"] == ("sg13_lv_nmos" if kind == "N" else "sg13_lv_pmos")
        assert check_sizes.spice_number(attrs["w"]) == pytest.approx(scale[nkey] * finger * 1e-6, rel=1e-9)
        assert check_sizes.spice_number(attrs["l"]) == pytest.approx(scale[l_key] * 1e-6, rel=1e-9)
        assert int(attrs["ng"]) == scale[nkey]


@pytest.mark.parametrize("cell, size, words", [
    ("gm_cell_gq1", dict(SIZES, nf_cross=5), "nf_cross"),
    ("gm_cell_gq1", dict(SIZES, l_self_um=0.125), "l_self_um"),
    ("gm_cell_gq1", dict(SIZES, l_cross_um=0.1325), "l_cross_um"),
    ("gm_cell_gq1", dict(SIZES, l_cancel_um=0.2), "l_cancel_um"),
    ("gm cell", dict(SIZES), "cell name"),
])
def test_write_views_refuses(tmp_path, cell, size, words):
    with pytest.raises(gen_gm_cell.SizeError, match=words):
        gen_gm_cell.write_views(size, cell, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_cli_writes_a_variant_table(tmp_path):
    toml = tmp_path / "variants.toml"
    toml.write_text(toml_text(SIZES, table="cells.damp"))
    r = subprocess.run([sys.executable, str(REPO / "xschem" / "gen_gm_cell.py"), "--toml", str(toml),
                        "--table", "cells.damp", "--cell", "gm_cell_damp", "--out-dir", str(tmp_path / "out")],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["gm_cell_damp.sch", "gm_cell_damp.sym"]
    sch = (tmp_path / "out" / "gm_cell_damp.sch").read_text()
    assert "GENERATED from variants.toml [cells.damp] by xschem/gen_gm_cell.py" in sch


def test_half_width_pmos_is_caught(netlist, sizes):
    line = next(ln for ln in netlist.splitlines() if ln.startswith("XMP4 "))
    w = check_sizes.spice_number(re.search(r"\bw=(\S+)", line).group(1))
    edited = netlist.replace(line, re.sub(r"\bw=\S+", f"w={w / 2:.6g}", line))
    assert edited != netlist
    errs = check_sizes.compare(edited, sizes)
    assert len(errs) == 1 and errs[0].startswith("XMP4: w="), errs
    assert "wp_cross_um" in errs[0], errs


def test_width_of_another_kind_is_caught(netlist, sizes):
    """A netlist sized with the signal inverters' finger width everywhere is not the cell."""
    wrong = dict(sizes, wn_self_um=sizes["wn_um"], wp_self_um=sizes["wp_um"],
                 wn_cross_um=sizes["wn_um"], wp_cross_um=sizes["wp_um"])
    errs = check_sizes.compare(netlist, wrong)
    assert sorted(e.split(":")[0] for e in errs) == sorted(f"XM{t}{k}" for k in (3, 4, 5, 6) for t in "NP"), errs


def test_checker_fails_on_missing_or_garbled_inputs(tmp_path, own_toml, netlist):
    """check_sizes.py: a missing netlist, symbol or toml, an empty or cut netlist, a bad toml: never OK."""
    good = tmp_path / "good.spice"
    good.write_text(netlist)
    sym = REPO / "xschem" / "gm_cell.sym"
    assert check_sizes.main([str(good), "--toml", str(own_toml), "--sym", str(sym)]) == 0
    assert check_sizes.main([str(tmp_path / "none.spice"), "--toml", str(own_toml), "--sym", str(sym)]) == 2
    assert check_sizes.main([str(good), "--toml", str(tmp_path / "none.toml"), "--sym", str(sym)]) == 2
    assert check_sizes.main([str(good), "--toml", str(own_toml), "--sym", str(tmp_path / "none.sym")]) == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert check_sizes.main([str(empty), "--toml", str(own_toml), "--sym", str(sym)]) == 1
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(netlist.splitlines()[:-4]) + "\n")
    assert check_sizes.main([str(cut), "--toml", str(own_toml), "--sym", str(sym)]) == 1
    bad = tmp_path / "bad.toml"
    bad.write_text(toml_text(dict(SIZES, wn_um=0.502)))
    assert check_sizes.main([str(good), "--toml", str(bad), "--sym", str(sym)]) == 2
