"""The datasheet tables and their refusals."""

import pathlib
import re

import pytest

from euclay.datasheet import main, spec_points, table
from euclay.measure.values import FigureError, read_values

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
FIXTURES = HERE / "fixtures"
CASES = HERE / "cases" / "datasheet"
# signoff's values.csv of 'signoff run signoff/gm_cell.toml' and the configuration it ran (tests/fixtures)
GM_VALUES = FIXTURES / "gm_cell_values.csv"
GM_CONFIG = FIXTURES / "gm_cell.toml"

# one row missing at one point (gres at ff): written by hand
CSV_GAP = ("row,where,value,unit,netlist\n"
           "gm,ff temp=27 vtune=1.0,1.5,mS,layout\n"
           "gm,tt temp=27 vtune=1.0,1.25,mS,layout\n"
           "gres,tt temp=27 vtune=1.0,-0.01,,layout\n"
           "gm,tt temp=27 vtune=1.0,9.9,mS,schematic\n")
CSV = CSV_GAP + "gres,ff temp=27 vtune=1.0,0.02,,layout\n"


def test_table_orders_corners_and_takes_layout_values():
    text = table(read_values(CSV, netlist="layout"), "run X")
    lines = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")]
    assert lines[0].startswith("| tt") and "1.25" in lines[0] and "-0.01" in lines[0]
    assert lines[1].startswith("| ff") and "1.5" in lines[1] and "0.02" in lines[1]
    assert "9.9" not in text and "run X" in text


def test_table_refuses_a_row_missing_at_a_point():
    """Without a configuration every row must hold every point that any row holds: no blank cell."""
    with pytest.raises(FigureError, match="gres lacks a figure at 1 of its 2 points: ff temp=27 vtune=1"):
        table(read_values(CSV_GAP, netlist="layout"), "run X")


def test_missing_or_garbled_input_fails(tmp_path):
    config = str(CASES / "two_corners.toml")
    with pytest.raises(SystemExit, match="missing"):
        main([str(tmp_path / "none.csv"), str(tmp_path / "out.md"), "--config", config])
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nfc,tt temp=27,abc,MHz,layout\n")
    with pytest.raises(SystemExit, match="not a number"):
        main([str(bad), str(tmp_path / "out.md"), "--config", config])
    assert not (tmp_path / "out.md").exists()


def test_schematic_netlist_and_chosen_rows(tmp_path):
    """A block with no layout: --netlist schematic; --rows passes over rows of samples unread."""
    csv = ("row,where,value,unit,netlist\n"
           "fc,tt temp=27,200.1,MHz,schematic\n"
           "fc,ss temp=27,198.5,MHz,schematic\n"
           "fc_mc,tt temp=27 sample 3,190.0,MHz,schematic\n")
    src = tmp_path / "values.csv"
    src.write_text(csv)
    out = tmp_path / "out.md"
    config = ["--config", str(CASES / "two_corners.toml")]
    main([str(src), str(out), "--netlist", "schematic", "--rows", "fc", "--run", "run Y"] + config)
    text = out.read_text()
    assert "200.1" in text and "198.5" in text and "run Y" in text and "190" not in text
    with pytest.raises(SystemExit, match="no figure of the rows ipd"):
        main([str(src), str(out), "--netlist", "schematic", "--rows", "fc,ipd"] + config)
    with pytest.raises(SystemExit, match="names no corner|not KEY=VALUE"):
        main([str(src), str(out), "--netlist", "schematic"] + config)   # the sample rows cannot be tabulated by point


# a real gm_cell run

def gm_table(tmp_path, text=None, extra=()):
    src = GM_VALUES
    if text is not None:
        src = tmp_path / "values.csv"
        src.write_text(text)
    out = tmp_path / "table.md"
    if out.exists():
        out.unlink()
    main([str(src), str(out), "--config", str(GM_CONFIG), "--run", "run Z"] + list(extra))
    return out.read_text()


def lines_of(text):
    return text.splitlines(keepends=True)


def without(text, *starts):
    kept = [line for line in lines_of(text) if not line.startswith(starts)]
    assert len(kept) < len(lines_of(text)), starts
    return "".join(kept)


def test_points_of_the_configuration():
    points = spec_points(GM_CONFIG)
    assert set(points) == {"fu_at_1v0", "fu_at_1v3", "gres", "acm", "gq", "gm", "trip", "idd"}
    assert len(points["gm"][2]) == 27 and len(points["fu_at_1v0"][2]) == 9
    assert ("ss", (("temp", -40.0), ("vtune", 1.0))) in points["fu_at_1v0"][2]
    assert points["trip"][:2] == ("mV", True) and points["gres"][:2] == ("", False)


def test_real_run_tabulates_every_row_at_its_points(tmp_path):
    text = gm_table(tmp_path)
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss") or line.startswith("| ff")]
    assert len(rows) == 27 and all(len(line.split("|")) == 13 for line in rows)
    head = next(line for line in text.splitlines() if line.startswith("| corner"))
    assert "trip (mV)" in head and "idd (uA)" in head        # the stretch rows
    # fu at vtune 1.0 V only: n/a at 1.15 and 1.3 V, a figure at 1.0 V
    first = rows[0].split("|")
    assert first[1:4] == [" tt ", " -40 ", " 1 "] and first[5].strip() == "101.6" and first[6].strip() == "n/a"
    assert "| tt | -40 | 1.15 | 0.9927 | n/a | n/a |" in text
    assert "n/a: not a point of that row" in text and "run Z" in text


@pytest.mark.parametrize("drop, words", [
    (("gres,ss temp=-40 vtune=1.0,",), "gres lacks a figure at 1 of its 27 points: ss temp=-40 vtune=1$"),
    (("fu_at_1v3,ff temp=125 vtune=1.3,",), "fu_at_1v3 lacks a figure at 1 of its 9 points: ff temp=125 vtune=1.3"),
    # stretch rows: one point, and the whole row
    (("idd,ff temp=125 vtune=1.3,",), "idd lacks a figure at 1 of its 27 points: ff temp=125 vtune=1.3"),
    (("trip,",), "trip lacks a figure at 27 of its 27 points"),
    (("idd,tt", "idd,ss"), "idd lacks a figure at 18 of its 27 points"),
])
def test_real_run_missing_a_point_fails(tmp_path, drop, words):
    with pytest.raises(SystemExit, match=words):
        gm_table(tmp_path, without(GM_VALUES.read_text(), *drop))
    assert not (tmp_path / "table.md").exists()


def test_real_run_cut_at_a_line_or_mid_line_fails(tmp_path):
    lines = lines_of(GM_VALUES.read_text())
    half = len(lines) // 2
    with pytest.raises(SystemExit, match="lacks a figure at"):
        gm_table(tmp_path, "".join(lines[:half]))               # cut at the end of a line
    with pytest.raises(SystemExit, match="has no end of line: cut short"):
        gm_table(tmp_path, "".join(lines[:half]) + lines[half][:30])   # cut mid-line
    with pytest.raises(SystemExit, match="line 92: 3 fields"):
        gm_table(tmp_path, "".join(lines[:half + 1]) + lines[half + 1][:30] + "\n" + "".join(lines[half + 2:]))


@pytest.mark.parametrize("edit, words", [
    (lambda t: t + "gain,tt temp=27 vtune=1.0,1.0,,layout\n", "values.csv holds the row gain, which is not a row of the table"),
    (lambda t: t + "fu_at_1v0,tt temp=27 vtune=1.15,120.0,MHz,layout\n", "fu_at_1v0 has a figure at tt temp=27 vtune=1.15, which is not one of its points"),
    (lambda t: t + "gm,tt temp=27 vtune=1.2,1.0,mS,layout\n", "gm has a figure at tt temp=27 vtune=1.2"),
    (lambda t: t.replace(",mS,layout", ",uS,layout"), "gm is in 'uS', its row of .* in 'mS'|gq is in 'uS'"),
    (lambda t: t.replace("gm,tt temp=27 vtune=1.15,", "gm,tt temp=27 vtune=1.15 vdd=1.2,", 1), "gm at tt temp=27 vtune=1.15 vdd=1.2 names"),
    (lambda t: t.replace(",layout", ",lay", 1), "netlist 'lay'"),
])
def test_real_run_unknown_row_point_or_unit_fails(tmp_path, edit, words):
    with pytest.raises(SystemExit, match=words):
        gm_table(tmp_path, edit(GM_VALUES.read_text()))


def test_rows_asked_for(tmp_path):
    text = gm_table(tmp_path, extra=["--rows", "gm,trip"])
    assert "gm (mS)" in text and "trip (mV)" in text and "acm" not in text and "n/a" not in text
    with pytest.raises(SystemExit, match="--rows gm,gain: gain is not a row of"):
        gm_table(tmp_path, extra=["--rows", "gm,gain"])
    with pytest.raises(SystemExit, match="trip lacks a figure at 1 of its 27 points"):
        gm_table(tmp_path, without(GM_VALUES.read_text(), "trip,tt temp=27 vtune=1.15,"), ["--rows", "gm,trip"])


def test_config_is_needed(tmp_path, capsys):
    with pytest.raises(SystemExit) as info:
        main([str(GM_VALUES), str(tmp_path / "out.md")])
    assert info.value.code == 2 and "--config" in capsys.readouterr().err
    bad = tmp_path / "config.toml"
    bad.write_text(GM_CONFIG.read_text()[:-1])
    with pytest.raises(SystemExit, match="has no end of line: cut short"):
        main([str(GM_VALUES), str(tmp_path / "out.md"), "--config", str(bad)])
    bad.write_text(re.sub(r"(?s)\[\[spec\]\].*", "", GM_CONFIG.read_text()))
    with pytest.raises(SystemExit, match="no \\[\\[spec\\]\\] row"):
        main([str(GM_VALUES), str(tmp_path / "out.md"), "--config", str(bad)])


# a real lpf4 run

LPF4_VALUES = FIXTURES / "lpf4_values.csv"
LPF4_CONFIG = ROOT / "signoff" / "lpf4.toml"
LPF4_ROWS = re.search(r"(?m)^LPF4_ROWS := (\S+)$", (ROOT / "Makefile").read_text())[1]   # make datasheet's rows


def lpf4_table(tmp_path, text=None, rows=LPF4_ROWS):
    src = LPF4_VALUES
    if text is not None:
        src = tmp_path / "values.csv"
        src.write_text(text)
    out = tmp_path / "lpf4.md"
    main([str(src), str(out), "--config", str(LPF4_CONFIG), "--netlist", "schematic", "--rows", rows, "--run", "run L"])
    return out.read_text()


def test_lpf4_rows_of_make_datasheet(tmp_path):
    text = lpf4_table(tmp_path)
    assert "ipd (uA)" in text and "| ff | 125 |" in text and "n/a" not in text
    assert sum(line.startswith(("| tt", "| ss", "| ff")) for line in text.splitlines()) == 9


def test_lpf4_stretch_row_at_each_corner_alone_has_a_table(tmp_path):
    """im3 (stretch, no 'at'): signoff writes it at 'tt', 'ss', 'ff'; a table of its own."""
    text = lpf4_table(tmp_path, rows=LPF4_ROWS + ",im3")
    assert "| corner | im3 (dBc) |" in text and "| ff | -69.35 |" in text
    with pytest.raises(SystemExit, match="im3 lacks a figure at 1 of its 3 points: ss$"):
        lpf4_table(tmp_path, without(LPF4_VALUES.read_text(), "im3,ss,"), rows=LPF4_ROWS + ",im3")


@pytest.mark.parametrize("drop, words", [
    (("ipd,ss temp=125,",), "ipd lacks a figure at 1 of its 9 points: ss temp=125"),   # a stretch row
    (("ipd,",), "values.csv holds no figure of the rows ipd"),
    (("fc,ff temp=-40,",), "fc lacks a figure at 1 of its 9 points: ff temp=-40"),
])
def test_lpf4_missing_a_point_fails(tmp_path, drop, words):
    with pytest.raises(SystemExit, match=words):
        lpf4_table(tmp_path, without(LPF4_VALUES.read_text(), *drop))


@pytest.mark.parametrize("rows, words", [
    (None, "lpf4.toml: row fc_load at cout: '20f' is not a number"),        # every row of the configuration
    ("fc,fc_load", "row fc_load at cout: '20f' is not a number"),
    ("fc,fc_mc", "row fc_mc is over 30 mismatch samples"),
    ("fc,va_fc", "values.csv holds no figure of the rows va_fc"),           # no bench yet
    ("fc,offset", "row offset is over 30 mismatch samples"),
])
def test_lpf4_rows_that_cannot_be_tabulated_fail(tmp_path, rows, words):
    out = tmp_path / "lpf4.md"
    args = [str(LPF4_VALUES), str(out), "--config", str(LPF4_CONFIG), "--netlist", "schematic"]
    with pytest.raises(SystemExit, match=words):
        main(args + (["--rows", rows] if rows else []))
    assert not out.exists()
