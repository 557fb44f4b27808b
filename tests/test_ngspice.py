"""euclay.ngspice: Table 1 read from the locked limits file, decks composed as signoff composes
them, and runs that fail loudly."""

import pytest

from euclay import ngspice
from euclay.measure.values import FigureError


def test_table1_from_the_limits_file():
    corners, temps = ngspice.table1()
    assert corners == {"tt": ("tt", "typ", "typ", 1.2), "ss": ("ss", "wcs", "wcs", 1.08), "ff": ("ff", "bcs", "bcs", 1.32)}
    assert temps == (-40, 27, 125)
    assert len(ngspice.POINTS) == 9


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'tt'\n", "kind = 'analog'\n[[corner\n"])
def test_table1_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(FigureError, match="Table 1"):
        ngspice.table1(path)


def test_compose_loads_the_corner_and_the_sample():
    deck = ngspice.compose("ac", "ss", 125, "", mismatch=7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in deck and "cornerCAP.lib cap_wcs_mismatch" in deck
    assert ".option seed=7" in deck and ".temp 125" in deck and ".param vdd=1.08" in deck
    plain = ngspice.compose("ac", "ff", -40, "")
    assert "mos_ff\n" in plain and "cap_bcs\n" in plain and "seed" not in plain


def test_compose_reads_the_tuning_loop_or_holds_vtune():
    looped = ngspice.compose("ac", "tt", 27, "")
    assert "repeat 12" in looped and ".include tune.inc" not in looped
    held = ngspice.compose("ac", "tt", 27, "", force_vtune=1.3)
    assert "alter vvt dc = 1.3" in held and "repeat 12" not in held


def test_a_deck_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\n.control\nrun\nnosuchcommand\n.endc\n.end\n")
    with pytest.raises(FigureError):
        ngspice.run(tmp_path / "run", str(deck), "tt", 27, "")


def deck_printing(tmp_path, *lines):
    deck = tmp_path / "figures.sp"
    deck.write_text("figures of a resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet gm_ms = 1.25\n"
                    + "".join(f"{line}\n" for line in lines) + ".endc\n.end\n")
    return str(deck)


def test_run_reads_whole_figures(tmp_path):
    values = ngspice.run(tmp_path / "run", deck_printing(tmp_path, "print gm_ms"), "tt", 27, "")
    assert ngspice.need(values, ["gm_ms"], "figures")["gm_ms"] == 1.25


@pytest.mark.parametrize("line, words", [
    ('echo "acm = 0."', "acm: '0.' is not a number"),                       # cut after the point
    ('echo "acm = 1e-"', "acm: '1e-' is not a number"),                     # cut in the exponent
    ('echo "acm = 9.84e-0"', "acm: '9.84e-0' is not a number as printed"),
])
def test_run_refuses_a_figure_cut_short(tmp_path, line, words):
    """Design review R18: any figure line of ngspice's output cut mid-number voids the run."""
    with pytest.raises(FigureError, match=words):
        ngspice.run(tmp_path / "run", deck_printing(tmp_path, "print gm_ms", line), "tt", 27, "")


def test_a_figure_printed_twice_is_no_figure(tmp_path):
    values = ngspice.run(tmp_path / "run", deck_printing(tmp_path, "print gm_ms", "print gm_ms"), "tt", 27, "")
    with pytest.raises(FigureError, match="printed more than once: gm_ms"):
        ngspice.need(values, ["gm_ms"], "figures")
