"""The bench runner outside signoff and the tuning loop's settings."""

import pathlib

import pytest

from euclay import ngspice
from euclay.blocks.lpf4.bench import LIMITS, LOOP, LOOP_VARS, Loop, hold_vtune, loop, runner
from euclay.measure.values import FigureError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_corners_from_the_limits_file():
    corners, temps = ngspice.corners_of(LIMITS)
    assert corners == {"tt": ("tt", "typ", "typ", 1.2), "ss": ("ss", "wcs", "wcs", 1.08), "ff": ("ff", "bcs", "bcs", 1.32)}
    assert temps == (-40, 27, 125)
    assert len(runner().points) == 9


def test_a_new_corner_is_run(tmp_path):
    """A corner of any name, sf among them, is taken from the file; a row's temperatures add up."""
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text() + '\n[[corner]]\nname = "sf"\nprocess = "sf"\nvdd = 1.2\ntemp = 27\n'
                    'res = "typ"\ncap = "typ"\n')
    bench = ngspice.Runner(path, ROOT / "benches" / "lpf4")
    assert bench.corners["sf"] == ("sf", "typ", "typ", 1.2) and len(bench.points) == 12
    assert "cornerMOSlv.lib mos_sf\n" in bench.compose("ac", "sf", 27)


def test_a_corner_not_in_the_file_is_refused():
    with pytest.raises(FigureError, match="corner 'fs' is not in"):
        runner().compose("ac", "fs", 27)


@pytest.mark.parametrize("text, words", [
    ("", "no readable corners"),
    ("[[corner]]\nname = 'tt'\n", "no readable corners"),
    ("kind = 'analog'\n[[corner\n", "not valid TOML"),
    ("[[corner]]\nname = 'tt'", "cut short"),
])
def test_a_garbled_limits_file_is_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(FigureError, match=words):
        ngspice.corners_of(path)


def test_compose_loads_the_corner_and_the_sample():
    deck = runner().compose("ac", "ss", 125, mismatch=7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in deck and "cornerCAP.lib cap_wcs_mismatch" in deck
    assert ".option seed=7" in deck and ".temp 125" in deck and ".param vdd=1.08" in deck
    plain = runner().compose("ac", "ff", -40)
    assert "mos_ff\n" in plain and "cap_bcs\n" in plain and "seed" not in plain


def test_compose_reads_the_includes_or_holds_vtune():
    looped = runner().compose("ac", "tt", 27)
    assert "repeat 12" in looped and ".include" not in looped.split(".include cells.spice", 1)[1]
    assert "xdut inp inn outp outn" in looped
    held = runner().compose("ac", "tt", 27, replace=hold_vtune(1.3))
    assert "alter vvt dc = 1.3" in held and "repeat 12" not in held


def test_an_include_of_itself_is_refused(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("a deck that includes itself\n.include loop.sp\n.end\n")
    with pytest.raises(FigureError, match="included in itself"):
        ngspice.deck_lines(deck)


def test_a_deck_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\n.control\nrun\nnosuchcommand\n.endc\n.end\n")
    with pytest.raises(FigureError):
        runner().run(tmp_path / "run", str(deck), "tt", 27, "")


def deck_printing(tmp_path, *lines):
    deck = tmp_path / "figures.sp"
    deck.write_text("figures of a resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet gm_ms = 1.25\n"
                    + "".join(f"{line}\n" for line in lines) + ".endc\n.end\n")
    return str(deck)


def test_run_reads_whole_figures(tmp_path):
    values = runner().run(tmp_path / "run", deck_printing(tmp_path, "print gm_ms"), "tt", 27, "")
    assert ngspice.need(values, ["gm_ms"], "figures")["gm_ms"] == 1.25


@pytest.mark.parametrize("line, words", [
    ('echo "acm = 0."', "acm: '0.' is not a number"),                       # cut after the point
    ('echo "acm = 1e-"', "acm: '1e-' is not a number"),                     # cut in the exponent
    ('echo "acm = 9.84e-0"', "acm: '9.84e-0' is not a number as printed"),
])
def test_run_refuses_a_figure_cut_short(tmp_path, line, words):
    """A figure line cut mid-number voids the run, whichever figure it holds."""
    with pytest.raises(FigureError, match=words):
        runner().run(tmp_path / "run", deck_printing(tmp_path, "print gm_ms", line), "tt", 27, "")


def test_a_figure_printed_twice_is_no_figure(tmp_path):
    values = runner().run(tmp_path / "run", deck_printing(tmp_path, "print gm_ms", "print gm_ms"), "tt", 27, "")
    with pytest.raises(FigureError, match="printed more than once: gm_ms"):
        ngspice.need(values, ["gm_ms"], "figures")


def test_loop_settings_from_the_include():
    """The clamps, search bounds and fref that tune.inc reads are the characterisation's too."""
    settings = loop()
    assert settings == Loop(clamp_lo=1.0, clamp_hi=1.3, search_lo=0.7, search_hi=1.8, fref=200e6)
    tune = (ROOT / "benches" / "lpf4" / "tune.inc").read_text()
    assert ".include loop.inc" in tune and all(f"${name}" in tune for name in LOOP_VARS)
    assert "200e6" not in tune and " 1.3" not in tune


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("set tn_fref = 200e6", "set tn_fref = 200e"), "is not a number"),
    (lambda t: t.replace("set tn_fref = 200e6\n", ""), "sets no tn_fref"),
    (lambda t: t + "set tn_clamp_hi = 1.3\n", "tn_clamp_hi is set twice"),
    (lambda t: t + "set tn_step = 12\n", "is not 'set NAME = NUMBER'"),
    (lambda t: t + "alter vvt dc = 1.2\n", "is not 'set NAME = NUMBER'"),
    (lambda t: t.replace("tn_clamp_hi = 1.3", "tn_clamp_hi = 1.9"), "want search_lo < clamp_lo < clamp_hi < search_hi"),
    (lambda t: t[:-1], "cut short"),
])
def test_loop_settings_refused(tmp_path, edit, words):
    path = tmp_path / "loop.inc"
    path.write_text(edit(LOOP.read_text()))
    with pytest.raises(FigureError, match=words):
        loop(path)
