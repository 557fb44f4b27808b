"""Reading signoff's values.csv and bench output; the tuning-window ratio."""

import pytest

from euclay.measure.values import FigureError, bench_figures, lookup, read_values
from euclay.measure.window import NEEDED, centred_fc_error, window

HEAD = "row,where,value,unit,netlist\n"


def csv_of(rows):
    return HEAD + "".join(f"gm,{c} temp={t} vtune={v},{g},mS,layout\n" for c, t, v, g in rows)


def full(ss_high=(1.2, 1.1, 1.0), ff_low=(0.9, 0.95, 1.0)):
    rows = [("ss", t, 1.3, g) for t, g in zip((-40, 27, 125), ss_high)]
    rows += [("ff", t, 1.0, g) for t, g in zip((-40, 27, 125), ff_low)]
    return read_values(csv_of(rows))


def test_window_picks_least_high_and_greatest_low():
    ratio, g_high, g_low, t_high, t_low = window(full())
    assert (g_high, g_low, t_high, t_low) == (1.0, 1.0, 125.0, 125.0)
    assert ratio == pytest.approx(1.0)


def test_window_unequal_values_in_both_orders():
    a = window(full(ss_high=(1.0, 1.1, 1.2), ff_low=(1.0, 0.95, 0.9)))
    b = window(full(ss_high=(1.2, 1.1, 1.0), ff_low=(0.9, 0.95, 1.0)))
    assert a[0] == b[0] == pytest.approx(1.0)
    assert (a[3], a[4]) == (-40.0, -40.0) and (b[3], b[4]) == (125.0, 125.0)


def test_window_just_past_the_need():
    """A ratio just under 1.0 misses the need; just over it meets it."""
    assert window(full(ss_high=(0.999, 1.2, 1.2)))[0] < NEEDED
    assert window(full(ss_high=(1.001, 1.2, 1.2)))[0] > NEEDED


def test_window_missing_point_fails():
    values = full()
    del values[("gm", "ff", (("temp", 27.0), ("vtune", 1.0)))]
    with pytest.raises(FigureError, match="no gm at ff"):
        window(values)


def test_window_rejects_sign_error():
    with pytest.raises(FigureError, match="not a positive"):
        window(full(ff_low=(0.9, -0.95, 1.0)))


def test_centred_error_hand_calculation():
    """r = 1.14: spread 1.2222/1.14 = 1.0721, each end sqrt(1.0721) - 1 = 3.54 %; r >= 1.2222 closes."""
    assert centred_fc_error(1.14) == pytest.approx(0.0354, abs=2e-4)
    assert centred_fc_error(1.25) == 0.0
    with pytest.raises(FigureError):
        centred_fc_error(0)


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("row,where\n", "header"),
    (HEAD + "gm,ss temp=27 vtune=1.3,abc,mS,layout\n", "not a number"),
    (HEAD + "gm,ss temp=27 vtune=1.3,nan,mS,layout\n", "not a number"),
    (HEAD + "gm,ss temp=27 vtune=1.3,1.0,mS\n", "fields"),
    (HEAD + "gm,temp=27 vtune=1.3,1.0,mS,layout\n", "names no corner"),
    (HEAD + "gm,ss temp27,1.0,mS,layout\n", "KEY=VALUE"),
    (HEAD, "no figure"),
    (HEAD + "gm,ss temp=27,1,mS,layout\ngm,ss temp=27,2,mS,layout\n", "twice"),
])
def test_values_garbled_or_missing_fail(text, words):
    with pytest.raises(FigureError, match=words):
        read_values(text)


def test_values_netlist_filter():
    text = HEAD + "gm,ss temp=27,1,mS,schematic\ngm,ss temp=27,2,mS,layout\n"
    assert lookup(read_values(text, netlist="layout"), "gm", "ss", temp=27) == 2.0
    with pytest.raises(FigureError, match="no figure of the x netlist"):
        read_values(text, netlist="x")


def test_bench_figures():
    out = "Note: x\ngm_ms = 1.25\n  acm = 6.1e-01\nfoo = bar\n"
    assert bench_figures(out, ["gm_ms", "acm"]) == {"gm_ms": 1.25, "acm": 0.61}


@pytest.mark.parametrize("out, words", [
    ("gm_ms = 1.25\n", "not printed: acm"),
    ("gm_ms = 1.25\nacm = \n", "not a number"),
    ("gm_ms = 1.25\nacm = 0.6 0.7\n", "not a number"),
    ("gm_ms = 1.25\nacm = inf\n", "not a number"),
    ("gm_ms = 1.25\ngm_ms = 1.3\nacm = 1\n", "twice"),
])
def test_bench_figures_garbled_or_missing_fail(out, words):
    with pytest.raises(FigureError, match=words):
        bench_figures(out, ["gm_ms", "acm"])


# cut lines, missing rows, unknown keys

import pathlib  # noqa: E402

from euclay.measure.values import complete, number, printed, printed_figures, read_text  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "values"
FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures"


@pytest.mark.parametrize("text, value", [("0.7", 0.7), ("7", 7.0), ("-7.5e-01", -0.75), (".5", 0.5), ("1e-05", 1e-05)])
def test_whole_numbers_read(text, value):
    assert printed(text, "x") == value == number(text, "x")


@pytest.mark.parametrize("text", ["0.", "1e-", "1e", "-", "1.2.3", "0x1", "1e+0.5"])
def test_number_cut_or_garbled_fails(text):
    """'gm_ms = 0.7' cut to '0.' or '1e-05' cut to '1e-': no number."""
    with pytest.raises(FigureError, match="is not a number"):
        number(text, "gm_ms")


@pytest.mark.parametrize("text", ["1.2654320808e+0", "1e-0", "1e5", "1.0E1"])
def test_printed_exponent_cut_fails(text):
    """printf (ngspice's print and wrdata, Python) writes an exponent's sign and two digits or more."""
    assert number(text, "x")   # a number as typed ...
    with pytest.raises(FigureError, match="cut short"):
        printed(text, "gm_ms")   # ... but not as printed


def test_complete_text():
    assert complete("a = 1\n", "x") == "a = 1\n"
    assert complete("", "x") == ""
    assert complete("a = 1\r\n", "x") == "a = 1\r\n"
    with pytest.raises(FigureError, match="x: its last line 'a = 1' has no end of line: cut short"):
        complete("a = 1", "x")
    with pytest.raises(ValueError, match="cut short"):
        complete("b = 2\na = 1", "x", ValueError)


def test_bench_output_case_reads():
    found = bench_figures(read_text(CASES / "bench_ok.out"), ["gm_ms", "acm"])
    assert found == {"gm_ms": 1.2654320808, "acm": 0.98473376953}
    assert printed_figures(read_text(CASES / "bench_ok.out"), "run") == found


@pytest.mark.parametrize("case, words", [
    ("bench_cut_after_point", "gm_ms: '0.' is not a number"),
    ("bench_cut_exponent_sign", "gm_ms: '1e-' is not a number"),
    ("bench_cut_exponent_digit", "gm_ms: '1.2654320808e\\+0' is not a number as printed \\(its exponent is cut short\\)"),
    ("bench_cut_last_line", "its last line 'gm_ms = 1.2654' has no end of line: cut short"),
    ("bench_no_acm", "not printed: acm"),
    ("bench_twice", "gm_ms is printed twice"),
    ("bench_interleaved", "gm_ms: '1.26Warning: singular matrix' is not a number"),
])
def test_bench_output_cut_missing_or_twice_fails(case, words):
    """Each file of tests/cases/values that a post reads from run.log (read_text, bench_figures)."""
    with pytest.raises(FigureError, match=words):
        bench_figures(read_text(CASES / f"{case}.out"), ["gm_ms", "acm"])


@pytest.mark.parametrize("case, words", [
    ("bench_cut_after_point", "gm_ms: '0.' is not a number"),
    ("bench_cut_exponent_sign", "gm_ms: '1e-' is not a number"),
    ("bench_cut_exponent_digit", "exponent is cut short"),
    ("bench_cut_last_line", "run: its last line 'gm_ms = 1.2654' has no end of line"),
    ("bench_interleaved", "is not a number"),
])
def test_ngspice_output_cut_fails(case, words):
    """The runner's reading of ngspice's output: every figure line, not only the wanted ones."""
    with pytest.raises(FigureError, match=words):
        printed_figures((CASES / f"{case}.out").read_text(), "run")


def test_ngspice_output_twice_is_no_figure():
    """A name printed twice (a loop of meas) is left out; asking for it fails, the others are read."""
    from euclay.ngspice import need
    found = printed_figures((CASES / "bench_twice.out").read_text(), "run")
    assert found == {"acm": 0.98473376953} and found.repeated == {"gm_ms"}
    assert need(found, ["acm"], "run")["acm"] == 0.98473376953
    with pytest.raises(FigureError, match="run: printed more than once: gm_ms"):
        need(found, ["gm_ms", "acm"], "run")
    with pytest.raises(FigureError, match="run: not printed: cside_pf"):
        need(found, ["acm", "cside_pf"], "run")


def test_meas_line_reads_its_value():
    """ngspice's meas writes the interval after the value (the burst bench's ipd_k); a cut one fails."""
    line = "ipd_k               =  8.786804e-07 from=  2.000000e-06 to=  2.100000e-06\n"
    assert printed_figures(line, "run") == {"ipd_k": 8.786804e-07}
    assert bench_figures(line, ["ipd_k"]) == {"ipd_k": 8.786804e-07}
    with pytest.raises(FigureError, match="'2.100000e-0' is not a number as printed"):
        printed_figures(line.replace("2.100000e-06", "2.100000e-0"), "run")
    with pytest.raises(FigureError, match="is not a number"):
        printed_figures(line.replace("to=", "until="), "run")


def test_values_case_reads():
    values = read_values(read_text(CASES / "values_ok.csv"))
    assert lookup(values, "gres", "ff", temp=27, vtune=1.0) == 1e-05
    assert len(values) == 4


@pytest.mark.parametrize("case, words", [
    ("values_cut_last_line", "values.csv: its last line .* has no end of line: cut short"),
    ("values_cut_after_point", "line 5 \\(gres\\): '0.' is not a number"),
    ("values_cut_exponent", "line 5 \\(gres\\): '1e-0' is not a number as printed"),
    ("values_short_line", "line 5: 3 fields, the header has 5"),
    ("values_unknown_netlist", "line 3: netlist 'lay' is not one of layout, schematic"),
    ("values_unknown_column", "header .* is not row,where,value,unit,netlist"),
    ("values_blank_line", "line 3: blank"),
    ("values_mixed_params", "line 3: gm at ff temp=27 names \\['temp'\\], its other points \\['temp', 'vtune'\\]"),
    ("values_unknown_param", "line 3: gm at ff temp=27 vtnue=1.0 names \\['temp', 'vtnue'\\]"),
])
def test_values_cut_or_unknown_fails(case, words):
    with pytest.raises(FigureError, match=words):
        read_values((CASES / f"{case}.csv").read_text())


def test_values_cut_line_of_a_row_passed_over_fails():
    """A row not asked for is passed over, but its line must still be whole."""
    assert read_values((CASES / "values_ok.csv").read_text(), rows=["gm"])
    with pytest.raises(FigureError, match="line 5: 3 fields"):
        read_values((CASES / "values_short_line.csv").read_text(), rows=["gm"])


def test_values_real_run_and_cut_in_half():
    """signoff's own values.csv (tests/fixtures, from 'signoff run signoff/gm_cell.toml'): CRLF lines,
    180 figures; cut in half, mid-line, it fails."""
    with open(FIXTURES / "gm_cell_values.csv", newline="") as src:
        text = src.read()
    assert text.endswith("\r\n")
    assert len(read_values(text)) == 180
    half = text[: len(text) // 2]
    assert not half.endswith("\n")
    with pytest.raises(FigureError, match="cut short"):
        read_values(half)


def test_values_missing_point_fails_at_lookup():
    text = (FIXTURES / "gm_cell_values.csv").read_text()
    values = read_values(text)
    assert lookup(values, "gm", "ss", temp=-40, vtune=1.3) > 0
    cut = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("gm,ss temp=-40 vtune=1.3,"))
    with pytest.raises(FigureError, match="no gm at ss"):
        lookup(read_values(cut), "gm", "ss", temp=-40, vtune=1.3)


def test_report_prints_figures_or_the_error(capsys):
    from euclay.measure.values import report
    assert report(lambda: {"fc_mhz": 200.04}) == 0
    assert capsys.readouterr().out == "fc_mhz = 200.04\n"

    def bad():
        raise FigureError("lpf4_ac.txt: cut short")
    assert report(bad) == 1
    assert capsys.readouterr().out == "Error: lpf4_ac.txt: cut short\n"
