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
