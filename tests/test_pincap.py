"""The p/n pin-capacitance check on hand-written netlists."""

import pathlib
import shutil

import pytest

from euclay.measure import pincap
from euclay.measure.values import FigureError

CASES = pathlib.Path(__file__).parent / "cases" / "pincap"
NETS = ["outp", "outn", "inp", "inn"]


def caps(name):
    return pincap.pin_caps((CASES / name).read_text(), "gm_cell", NETS)


def test_sum_by_hand():
    """outp: 4 + 6 fF (the 3 fF inside outp does not load it); outn 4 + 6.195; inp, inn 2.5 + 1."""
    c = caps("sym_1p95.spice")
    assert c["outp"] == pytest.approx(10e-15, rel=1e-9)
    assert c["outn"] == pytest.approx(10.195e-15, rel=1e-9)
    assert c["inp"] == c["inn"] == pytest.approx(3.5e-15, rel=1e-9)


def test_just_inside_passes():
    results = pincap.check(caps("sym_1p95.spice"))
    assert [ok for *_, ok in results] == [True, True]
    assert results[0][2] == pytest.approx(0.0195, rel=1e-6)


@pytest.mark.parametrize("name, pair", [("sym_2p05.spice", 0), ("sym_2p05_other.spice", 0), ("inputs_2p05.spice", 1)])
def test_just_past_fails(name, pair):
    results = pincap.check(caps(name))
    assert results[pair][2] == pytest.approx(0.0205, rel=1e-6)
    assert not results[pair][3]
    assert results[1 - pair][3]


@pytest.mark.parametrize("name", ["sym_2p05.spice", "sym_2p05_other.spice", "inputs_2p05.spice"])
def test_cli_fails_past_2_percent(name, capsys):
    assert pincap.main([str(CASES / name)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_cli_passes_inside(capsys):
    assert pincap.main([str(CASES / "sym_1p95.spice")]) == 0
    out = capsys.readouterr().out
    assert "cap_outn_ff = 10.1950" in out and "pincap gm_cell: pass" in out


@pytest.mark.parametrize("name, words", [
    ("cut_short.spice", "has no .ends"),
    ("garbled.spice", "is not a number"),
    ("no_caps.spice", "holds no capacitor"),
    ("no_outn.spice", "no port outn"),
])
def test_bad_netlists_fail(name, words):
    with pytest.raises(FigureError, match=words):
        caps(name)
    assert pincap.main([str(CASES / name)]) == 1


def test_missing_file_and_top_fail(tmp_path):
    assert pincap.main([str(tmp_path / "none.spice")]) == 1
    with pytest.raises(FigureError, match="no .subckt nokit_cell"):
        pincap.pin_caps((CASES / "sym_1p95.spice").read_text(), "nokit_cell", NETS)


def test_mismatch_refuses_zero():
    with pytest.raises(FigureError):
        pincap.mismatch(0.0, 1e-15)


def test_sum_against_ngspice_ac(tmp_path):
    """Second computation: ngspice's .ac of the wiring gives each pin's capacitance; it agrees with
    the sum to 0.1 %, and a doubled coupling capacitor would be seen (inp-inn is 1 of 3.5 fF)."""
    assert shutil.which("ngspice"), "ngspice is missing: the cross-check cannot run"
    text = (CASES / "sym_1p95.spice").read_text()
    ac = pincap.ac_caps(text, "gm_cell", NETS, tmp_path)
    summed = pincap.pin_caps(text, "gm_cell", NETS)
    for n in NETS:
        assert ac[n] == pytest.approx(summed[n], rel=1e-3), n
    doubled = text.replace("C7 inp inn 1e-15", "C7 inp inn 2e-15")
    assert pincap.ac_caps(doubled, "gm_cell", ["inp"], tmp_path)["inp"] == pytest.approx(4.5e-15, rel=1e-3)
