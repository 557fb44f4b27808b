"""The row euclay:schematic:fc: its limits, points, worst figure and verdict."""

import math
import pathlib

import pytest

from euclay.blocks.lpf4 import schematic_fc
from euclay.blocks.lpf4.schematic_fc import (FigureError, fc_limits, judge, load_ends, pending_rows, verdict,
                                             where)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematic_fc"
NOM = ("ff", 125, None)
LOAD = ("ff", 125, (("cout", "20f"), ("crep", "0")))


def test_limits_of_the_locked_file():
    assert fc_limits() == (180.0, 220.0)
    assert fc_limits(CASES / "limits.toml") == (180.0, 220.0)


@pytest.mark.parametrize("case, words", [
    ("limits_no_max.toml", "row fc max = None is not a finite number"),
    ("limits_twice.toml", "2 rows named fc, not one"),
    ("limits_khz.toml", "in 'kHz', not MHz"),
    ("limits_reversed.toml", "min 220.0 and max 180.0"),
    ("no_such.toml", "cannot read"),
    ("config.toml", "0 rows named fc, not one"),
])
def test_limits_refused(case, words):
    with pytest.raises(FigureError, match=words):
        fc_limits(CASES / case)


def test_load_ends():
    """Every combination of the two ends of each range, as row fc_load of the configuration holds them."""
    want = [(("cout", "20f"), ("crep", "0")), (("cout", "20f"), ("crep", "20f")),
            (("cout", "100f"), ("crep", "0")), (("cout", "100f"), ("crep", "20f"))]
    assert load_ends(CASES / "config.toml") == want
    assert load_ends() == want


@pytest.mark.parametrize("case, words", [("config_no_crep.toml", "no list of crep values"),
                                         ("limits.toml", "0 rows named fc_load")])
def test_load_ends_refused(case, words):
    with pytest.raises(FigureError, match=words):
        load_ends(CASES / case)


def test_where():
    assert where(NOM) == "ff temp=125"
    assert where(LOAD) == "ff cout=20f crep=0 temp=125"


@pytest.mark.parametrize("fc, missed", [(220.0, False), (219.999, False), (220.001, True),
                                        (180.0, False), (180.001, False), (179.999, True)])
def test_just_past_each_limit(fc, missed):
    worst, misses = judge({NOM: fc, LOAD: 200.0}, 180, 220)
    assert worst == NOM
    assert misses == ([NOM] if missed else [])


@pytest.mark.parametrize("order", [(NOM, LOAD), (LOAD, NOM)])
def test_worst_in_both_orders(order):
    """219 MHz is 1 MHz from a limit, 182 MHz is 2 MHz from one: 219 is the worst, whichever comes first."""
    figures = {order[0]: {NOM: 219.0, LOAD: 182.0}[order[0]], order[1]: {NOM: 219.0, LOAD: 182.0}[order[1]]}
    assert judge(figures, 180, 220) == (NOM, [])
    figures = {order[0]: {NOM: 239.3, LOAD: 225.0}[order[0]], order[1]: {NOM: 239.3, LOAD: 225.0}[order[1]]}
    assert judge(figures, 180, 220) == (NOM, list(figures))


@pytest.mark.parametrize("bad", [math.nan, math.inf, "210", None, True])
def test_garbled_figure_refused(bad):
    with pytest.raises(FigureError, match="is not a finite number"):
        judge({NOM: bad, LOAD: 200.0}, 180, 220)


def test_no_figures_refused():
    with pytest.raises(FigureError, match="no figures"):
        judge({}, 180, 220)


def test_pending_rows():
    assert schematic_fc.ROW in pending_rows(CASES / "pending")
    assert schematic_fc.ROW not in pending_rows(CASES / "pending_without")
    with pytest.raises(FigureError, match="gives no reason"):
        pending_rows(CASES / "pending_no_reason")
    with pytest.raises(FigureError, match="cannot read"):
        pending_rows(CASES / "no_such")


@pytest.mark.parametrize("misses, pending, status, words", [
    ([], False, 0, "met"),
    ([NOM], False, 1, "missed"),
    ([NOM], True, 0, "missed, open in signoff/pending as euclay:schematic:fc"),
    ([], True, 1, "met, but euclay:schematic:fc is still in signoff/pending: remove the row"),
])
def test_verdict(misses, pending, status, words):
    assert verdict(misses, pending) == (status, words)


def test_cli_without_netlist(tmp_path, capsys):
    assert schematic_fc.main(["--netlist", str(tmp_path / "lpf4.spice"), "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("schematic_fc: ")
