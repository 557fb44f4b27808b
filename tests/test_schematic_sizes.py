"""xschem/gm_cell.sch (netlisted by xschem through mk/xschem.mk) == the [gm_cell] sizes.

The generator and the checker are tested on a toml of the tests' own (in tmp_path, every kind
with its own finger count and widths, so that a width taken from the wrong kind shows); one
test holds the committed xschem/gm_cell.sch/.sym and their netlist to design/gm_cell.toml.
Nothing is skipped: without xschem, the kit or a netlist, these tests fail.
"""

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

TOML = REPO / "design" / "gm_cell.toml"
PORTS = ["inp", "inn", "outp", "outn", "vt", "vsl", "vss"]
# the cell as specified, written out here so that the test does not trust the generator's table:
# inverter k: (gate net, drain net, finger-count key, NMOS finger width key, PMOS finger width key)
TABLE = {
    1: ("inp", "outn", "nf_signal", "wn_um", "wp_um"),
    2: ("inn", "outp", "nf_signal", "wn_um", "wp_um"),
    3: ("outp", "outp", "nf_self", "wn_self_um", "wp_self_um"),
    4: ("outp", "outn", "nf_cross", "wn_cross_um", "wp_cross_um"),
    5: ("outn", "outp", "nf_cross", "wn_cross_um", "wp_cross_um"),
    6: ("outn", "outn", "nf_self", "wn_self_um", "wp_self_um"),
}
DEVICES = [f"XM{t}{k}" for k in TABLE for t in "NP"]
# the tests' own sizes: every finger count and width differs from kind to kind
SIZES = {
    "l_um": 0.15,
    "nf_signal": 8, "wn_um": 0.50, "wp_um": 1.20,
    "nf_self": 2, "wn_self_um": 0.30, "wp_self_um": 0.95,
    "nf_cross": 6, "wn_cross_um": 0.455, "wp_cross_um": 1.105,
}


def toml_text(sizes, drop=()):
    lines = ["# written by tests/test_schematic_sizes.py", "[gm_cell]"]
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
    path = tmp_path_factory.mktemp("sizes") / "gm_cell.toml"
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
    gate, drain, nkey, wn_key, wp_key = TABLE[k]
    nf = SIZES[nkey]
    finger = SIZES[wn_key] if kind == "N" else SIZES[wp_key]
    if kind == "N":
        want_nets, want_model = [drain, gate, "vsl", "vss"], "sg13_lv_nmos"
    else:
        want_nets, want_model = [drain, gate, "vt", "vt"], "sg13_lv_pmos"
    assert dev["nets"] == want_nets
    assert dev["model"] == want_model
    p = dev["params"]
    for key, want in (("w", nf * finger * 1e-6), ("l", SIZES["l_um"] * 1e-6), ("ng", nf), ("m", 1)):
        got = check_sizes.spice_number(p[key])
        assert got is not None, f"{name}: {key}={p[key]} is not a plain number"
        assert got == pytest.approx(want, rel=1e-9, abs=0), f"{name}: {key}={p[key]}, want {want:g}"


def test_schematic_shows_the_sizes_of_each_kind(schematic_dir):
    sch = (schematic_dir / "gm_cell.sch").read_text()
    for k, (gate, drain, nkey, wn_key, wp_key) in TABLE.items():
        block = re.search(rf"^T \{{INV{k} \(\w+\): {gate} -> {drain}\n(.*?)\}}", sch, re.M | re.S)
        assert block, f"no size text for INV{k}"
        for key in (nkey, wn_key, wp_key):
            assert f"{key} = {SIZES[key]}" in block.group(1), (k, key, block.group(1))


def test_symbol_pin_order(schematic_dir):
    for path in (schematic_dir / "gm_cell.sym", REPO / "xschem" / "gm_cell.sym"):
        assert check_sizes.check_symbol(path.read_text()) == [], path


def test_design_toml_is_the_committed_schematic(tmp_path, tmp_path_factory):
    """design/gm_cell.toml has every key; xschem/gm_cell.sch/.sym are what gen_gm_cell.py makes of
    it (no hand edits, no stale copy), and their netlist holds its sizes."""
    real = gen_gm_cell.load_sizes(TOML)
    assert set(real) == {k for row in TABLE.values() for k in row[2:]} | {"l_um"}
    assert gen_gm_cell.main(["--toml", str(TOML), "--out-dir", str(tmp_path)]) == 0
    for f in ("gm_cell.sch", "gm_cell.sym"):
        assert (tmp_path / f).read_text() == (REPO / "xschem" / f).read_text(), \
            f"xschem/{f} is stale: run make -f mk/xschem.mk schematic"
    assert check_sizes.compare(make_netlist(tmp_path_factory), real) == []


def run_generator(toml, out):
    return subprocess.run([sys.executable, str(REPO / "xschem" / "gen_gm_cell.py"),
                           "--toml", str(toml), "--out-dir", str(out)],
                          capture_output=True, text=True, timeout=60)


def assert_refused(tmp_path, text, key, words):
    bad = tmp_path / "gm_cell.toml"
    bad.write_text(text)
    out = tmp_path / "out"
    r = run_generator(bad, out)
    assert r.returncode != 0
    assert "Traceback" not in r.stderr
    err = r.stderr.strip()
    assert "\n" not in err, f"want a one-line error:\n{err}"
    assert key in err and words in err, err
    assert not (out / "gm_cell.sch").exists() and not (out / "gm_cell.sym").exists()
    with pytest.raises(gen_gm_cell.SizeError, match=re.escape(key)):
        gen_gm_cell.load_sizes(bad)


@pytest.mark.parametrize("key", ["wp_um", "wn_self_um", "nf_cross"])
def test_generator_fails_on_missing_key(tmp_path, key):
    assert_refused(tmp_path, toml_text(SIZES, drop=[key]), key, "lacks")


@pytest.mark.parametrize("key, value, words", [
    ("nf_self", 3, "even"),                # odd finger count
    ("nf_cross", 0, "must be > 0"),
    ("wp_cross_um", 0.295, "below 0.3"),   # on the grid, one grid step under a contacted finger
    ("wn_um", 0.295, "below 0.3"),
    ("wn_self_um", 0.502, "grid"),
    ("l_um", 0.125, "below 0.13"),
])
def test_generator_refuses_bad_size(tmp_path, key, value, words):
    assert_refused(tmp_path, toml_text(dict(SIZES, **{key: value})), key, words)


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
