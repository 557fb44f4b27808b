"""The project's own LU.b and wide-line spacing check on the drawn cases, and against the kit's deck."""

import atexit
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET

import klayout.rdb as rdb
import pytest

from euclay.kit_rules import LAYERS, LU_B_UM, WIDE_RULES, Violation, worse

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "tests" / "cases" / "kit_rules"
# GDS files are never committed: the cases are written by their generator once a session
CASES = pathlib.Path(tempfile.mkdtemp(prefix="kit_rules_cases_"))
atexit.register(shutil.rmtree, CASES, ignore_errors=True)
subprocess.run([sys.executable, str(SOURCE / "make_cases.py"), str(CASES)], check=True)
KLAYOUT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
DECK = KLAYOUT / "tech" / "drc"

FINDING = re.compile(r"^(?P<file>\S+): (?P<rule>LU\.b|M\d\.[ef]|TM2\.bR) (?P<layer>\w+) "
                     r"at \((?P<x>-?\d+\.\d{3}), (?P<y>-?\d+\.\d{3})\) um: (?P<text>.+)$")
TIE_DISTANCE = re.compile(r"^(\d+\.\d{3}) um from the nearest substrate tie, limit [\d.]+ um$")
SPACE = re.compile(r"^space (\d+\.\d{3}) um over a (\d+\.\d{3}) um run, limit [\d.]+ um$")
NO_TIE = "no substrate tie in the cell, limit 20 um"


def kit_rules(*paths):
    done = subprocess.run([sys.executable, "-m", "euclay.kit_rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines()


def findings(lines):
    """(file, rule, layer, x, y, value, run) for each violation line; every other line but the
    summary must be a file that was not checked."""
    out = []
    for line in lines[:-1]:
        match = FINDING.match(line)
        if not match:
            assert ": not checked: " in line, f"unparsed output line: {line!r}"
            continue
        text = match["text"]
        tie, space = TIE_DISTANCE.match(text), SPACE.match(text)
        if text == NO_TIE:
            value, run = None, None
        elif tie:
            value, run = float(tie[1]), None
        elif space:
            value, run = float(space[1]), float(space[2])
        else:
            raise AssertionError(f"unparsed violation: {line!r}")
        out.append((match["file"], match["rule"], match["layer"], float(match["x"]), float(match["y"]), value, run))
    return out


# the tables against the kit

def test_layers_are_the_kits():
    tree = ET.parse(KLAYOUT / "tech" / "sg13g2.lyp")
    kit = {p.findtext("name"): p.findtext("source") for p in tree.getroot().iter("properties")}
    for name, (layer, datatype) in LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        assert kit.get(key) == f"{layer}/{datatype}", f"{name}: {layer}/{datatype} here, {kit.get(key)} in the kit"


def test_limits_are_the_decks():
    values = json.loads((DECK / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == LU_B_UM
    for rule in WIDE_RULES:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule.name, f"Mn_{rule.name[-1]}")
        assert (values[key], values[f"{key}_w"], values[f"{key}_cr"]) == (rule.space, rule.width, rule.run), rule.name


def test_cases_are_written_alike_twice(tmp_path):
    """The generator writes no time stamp: a second run gives the same bytes."""
    subprocess.run([sys.executable, str(SOURCE / "make_cases.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    kept = sorted(path.name for path in CASES.glob("*.gds"))
    assert made == kept and made
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), f"{name} differs between two runs"


# just past each limit

@pytest.mark.parametrize("case, rule, layer, value, run", [
    ("lu_20p1", "LU.b", "Activ", 20.1, None),
    ("lu_diag_20p1", "LU.b", "Activ", 20.1, None),
    ("lu_part", "LU.b", "Activ", 24.0, None),
    ("lu_no_tie", "LU.b", "Activ", None, None),
    ("m1e_0p215", "M1.e", "Metal1", 0.215, 1.1),
    ("m1e_both_wide", "M1.e", "Metal1", 0.215, 1.1),
    ("m1f_0p59", "M1.f", "Metal1", 0.59, 10.1),
    ("m2e_0p235", "M2.e", "Metal2", 0.235, 1.1),
    ("m3f_0p59", "M3.f", "Metal3", 0.59, 10.1),
    ("tm2_4p9", "TM2.bR", "TopMetal2", 4.9, 51.0),
])
def test_flagged(case, rule, layer, value, run):
    code, lines = kit_rules(CASES / f"{case}.gds")
    found = findings(lines)
    assert code == 1, lines
    assert len(found) == 1, lines
    _, got_rule, got_layer, _, _, got_value, got_run = found[0]
    assert (got_rule, got_layer) == (rule, layer)
    if value is None:
        assert got_value is None
    else:
        assert got_value == pytest.approx(value, abs=0.0015)
    if run is not None:
        assert got_run == pytest.approx(run, abs=0.0015)
    assert lines[-1].startswith("kit rules: 1 violation in 1 file (")


@pytest.mark.parametrize("case", ["lu_19p9", "lu_diag_19p9", "lu_nwell", "m1e_0p225", "m1e_run_0p9", "m1e_width_0p29",
                                  "m1f_0p61", "m2e_0p245", "m3f_0p61", "tm2_5p1", "tm2_ind"])
def test_clean(case):
    code, lines = kit_rules(CASES / f"{case}.gds")
    assert (code, lines) == (0, ["kit rules: no violations in 1 file"])


# two violations, in both orders

@pytest.mark.parametrize("case, rule, values, worst", [
    ("lu_two_a", "LU.b", [25.0, 30.0], "30.000"),
    ("lu_two_b", "LU.b", [25.0, 30.0], "30.000"),
    ("m2e_two_a", "M2.e", [0.215, 0.23], "0.215"),
    ("m2e_two_b", "M2.e", [0.215, 0.23], "0.215"),
])
def test_two_violations(case, rule, values, worst):
    code, lines = kit_rules(CASES / f"{case}.gds")
    found = findings(lines)
    assert code == 1
    assert [f[1] for f in found] == [rule, rule]
    assert sorted(f[5] for f in found) == pytest.approx(values, abs=0.0015)
    assert lines[-1] == f"kit rules: 2 violations in 1 file ({rule} 2, worst {worst} um)"


def test_worse_in_both_orders():
    far, farther, no_tie = (Violation("LU.b", "Activ", 0, 0, value, 20.0) for value in (25.0, 30.0, None))
    assert worse(farther, far) and not worse(far, farther)
    assert worse(no_tie, farther) and not worse(farther, no_tie)
    close, closer = (Violation("M2.e", "Metal2", 0, 0, value, 0.24, 1.1) for value in (0.23, 0.215))
    assert worse(closer, close) and not worse(close, closer)


# inputs that must fail

@pytest.mark.parametrize("case, reason", [
    ("absent", "missing"),
    ("empty", "empty file"),
    ("garbled", "garbled GDS ("),
    ("no_cell", "no top cell"),
    ("blank_top", "top cell blank_top draws nothing"),
    ("two_tops", "2 top cells (top_a, top_b), expected one"),
])
def test_refused(case, reason):
    path = CASES / f"{case}.gds"
    code, lines = kit_rules(path)
    assert code == 2
    assert lines[0].startswith(f"{path}: not checked: {reason}"), lines
    assert lines[1:] == ["kit rules: 0 violations in 1 file, 1 file not checked"]


def test_refused_among_others():
    code, lines = kit_rules(CASES / "m1e_0p225.gds", CASES / "garbled.gds", CASES / "planted.gds")
    assert code == 2
    assert [f[1] for f in findings(lines)] == ["LU.b", "M2.e"]
    assert lines[-1].endswith(", 1 file not checked")


def test_no_input():
    code, _ = kit_rules()
    assert code == 2


# the kit's own deck on the planted case

def test_kit_deck_agrees_on_planted(tmp_path):
    runner = DECK / "run_drc.py"
    assert runner.is_file(), f"the kit's DRC runner {runner} is missing"
    assert shutil.which("klayout"), "klayout is missing: the kit's deck cannot run"
    planted = CASES / "planted.gds"

    # the full deck as installed, one process and one thread
    done = subprocess.run([sys.executable, str(runner), f"--path={planted}", f"--run_dir={tmp_path}",
                           "--mp=1", "--density_thr=1"], cwd=tmp_path, capture_output=True, text=True)
    reports = sorted(tmp_path.glob("*.lyrdb"))
    assert len(reports) == 1, f"the kit's deck left no report (exit {done.returncode}):\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    assert done.returncode == 1, f"the kit's deck exited {done.returncode}, expected 1 for a layout with violations"
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    deck = {}
    for category in database.each_category():
        for item in database.each_item_per_category(category.rdb_id()):
            for value in item.each_value():
                shape = value.polygon() if value.is_polygon() else value.edge_pair() if value.is_edge_pair() else None
                if shape is not None:
                    deck.setdefault(category.name(), []).append(shape.bbox())

    code, lines = kit_rules(planted)
    ours = {f[1]: (f[3], f[4]) for f in findings(lines)}
    assert code == 1
    for rule in ("LU.b", "M2.e"):
        assert len(deck.get(rule, [])) == 1, f"the kit's deck does not see {rule}: {sorted(deck)}"
        assert rule in ours, f"the script does not see {rule}: {lines}"
        box, (x, y) = deck[rule][0].enlarged(0.01, 0.01), ours[rule]
        assert box.left <= x <= box.right and box.bottom <= y <= box.top, f"{rule} at ({x}, {y}), the deck's marker at {box}"
    assert sorted(ours) == ["LU.b", "M2.e"]
