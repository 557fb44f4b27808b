"""The crossings study's points, judging and refusals (study/crossings.py)."""

import importlib.util
import math
import pathlib
import sys

import pytest

from euclay.measure.values import FigureError, Figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "study" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def row(low=None, high=None, name="fc"):
    return crossings.Row(name, "ac", "fc_mhz", low, high, "MHz", False, ((),))


def test_the_eleven_points():
    points = {(p.process, p.res, p.cap, p.vdd, p.temp) for p in crossings.POINTS}
    assert len(crossings.POINTS) == 11 and len({p.name for p in crossings.POINTS}) == 11
    assert points == {
        ("ss", "wcs", "wcs", 1.32, -40),
        ("ff", "bcs", "bcs", 1.08, 125), ("ff", "wcs", "wcs", 1.08, 125),
        ("ss", "bcs", "bcs", 1.08, -40), ("ss", "bcs", "bcs", 1.08, 27), ("ss", "bcs", "bcs", 1.08, 125),
        ("ff", "wcs", "wcs", 1.32, -40), ("ff", "wcs", "wcs", 1.32, 27), ("ff", "wcs", "wcs", 1.32, 125),
        ("tt", "typ", "typ", 1.08, 27), ("tt", "typ", "typ", 1.32, 27),
    }
    assert crossings.NOMINAL not in crossings.POINTS


@pytest.mark.parametrize("value, low, high, verdict", [
    (200.0, 180, 220, "met"),
    (180.0, 180, 220, "met"),
    (220.0, 180, 220, "met"),
    (171.68, 180, 220, "missed"),
    (220.01, 180, 220, "missed"),
    (23.9, 22, None, "met"),
    (21.9, 22, None, "missed"),
    (8.98, None, 8, "missed"),
    (6.1, None, 8, "met"),
    (-0.1, None, 1, "missed"),      # meets a lone max only by being negative
    (-0.01, -0.03, 0.03, "met"),
    (math.nan, 180, 220, "failed"),
    (None, 180, 220, "failed"),
])
def test_judge(value, low, high, verdict):
    assert crossings.judge(value, row(low, high)) == verdict


@pytest.mark.parametrize("low, high, entries, expected", [
    (180, 220, [("a", 215.0), ("b", 190.0)], "a"),
    (180, 220, [("a", 171.7), ("b", 221.0)], "a"),
    (22, None, [("a", 23.0), ("b", 30.0)], "a"),
    (None, 8, [("a", 7.9), ("b", 6.1)], "a"),
    (None, 1, [("a", -0.2), ("b", 0.5)], "a"),
])
def test_worst_in_both_orders(low, high, entries, expected):
    assert crossings.worst(entries, row(low, high))[0] == expected
    assert crossings.worst(entries[::-1], row(low, high))[0] == expected


def test_worst_passes_over_a_failed_run():
    assert crossings.worst([("a", None), ("b", 200.0)], row(180, 220)) == ("b", 200.0)
    assert crossings.worst([("a", None)], row(180, 220)) is None


def test_rows_and_runs_from_the_configurations():
    lpf4 = crossings.BLOCKS["lpf4"]
    rows = crossings.rows_of(lpf4, crossings.read_config(lpf4.config)[0])
    fc = next(r for r in rows if r.name == "fc")
    assert (fc.bench, fc.figure, fc.low, fc.high) == ("ac", "fc_mhz", 180, 220)
    assert len(crossings.plan(lpf4, rows, crossings.POINTS)) == 22
    gm_cell = crossings.BLOCKS["gm_cell"]
    rows = crossings.rows_of(gm_cell, crossings.read_config(gm_cell.config)[0])
    jobs = crossings.plan(gm_cell, rows, (crossings.NOMINAL,))
    assert sorted(job.params for job in jobs) == [(("vtune", 1.0),), (("vtune", 1.15),), (("vtune", 1.3),)]


def post_printing(tmp_path, body):
    script = tmp_path / "post.py"
    script.write_text(body)
    return f"{sys.executable} {script}"


@pytest.mark.parametrize("body, words", [
    ("print('fc_post_mhz = 2.0e+0')\n", "not a number as printed"),
    ("print('fc_post_mhz = 200.', end='')\n", "cut short"),
    ("print('nothing measured')\n", "printed no figure"),
    ("print('Error: no wrdata file'); raise SystemExit(1)\n", "exited 1: Error: no wrdata file"),
])
def test_a_missing_or_garbled_post_fails(tmp_path, body, words):
    with pytest.raises(FigureError, match=words):
        crossings.run_post(post_printing(tmp_path, body), tmp_path)


def test_a_post_figure_is_read(tmp_path):
    figures = crossings.run_post(post_printing(tmp_path, "print('butter_dev_db = 0.15368')\n"), tmp_path)
    assert figures == {"butter_dev_db": 0.15368}


def test_a_name_of_deck_and_post_alike_is_no_figure():
    merged = crossings.merge(Figures(fc_mhz=200.0), Figures(fc_mhz=201.0, butter_dev_db=0.1))
    assert "fc_mhz" in merged.repeated and merged["butter_dev_db"] == 0.1
    with pytest.raises(FigureError, match="printed more than once"):
        crossings.ngspice.need(merged, ["fc_mhz"], "run")


class FailingRunner:
    def run(self, *args):
        raise FigureError("ngspice: Error: no such vector")


def test_a_failed_run_or_a_missing_figure_is_failed_never_met(tmp_path):
    block = crossings.BLOCKS["lpf4"]
    rows = crossings.rows_of(block, crossings.read_config(block.config)[0])
    jobs = crossings.plan(block, rows, (crossings.NOMINAL,))
    ac = next(job for job in jobs if job.bench == "ac")
    op = next(job for job in jobs if job.bench == "op")
    results = {ac: crossings.run_job(ac, FailingRunner(), "", None, tmp_path), op: Figures(ivdd_ua=0.16)}
    assert isinstance(results[ac], FigureError)
    judged = crossings.verdicts(block, rows, jobs, results)
    assert len(judged) == len(rows) and {verdict for *_, verdict, _ in judged} == {"failed"}


def test_the_worst_of_a_row_with_a_failed_run_is_failed():
    judged = [(crossings.POINTS[0], (), row(180, 220), None, "failed", "no figure"),
              (crossings.POINTS[1], (), row(180, 220), 200.0, "met", None)]
    table = crossings.worst_table([row(180, 220)], judged)
    assert table[-1].endswith("| failed at 1 of 2 |")


def test_signoff_run_figures(tmp_path):
    run = tmp_path / "spec" / "ac" / "tt_temp_27.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vtune_v = 1.2007300000e+00\nfc_mhz = 2.0043490000e+02\n")
    (run / "post.log").write_text("butter_dev_db = 0.15368\n")
    assert crossings.signoff_run(tmp_path, "ac") == {"vtune_v": 1.20073, "fc_mhz": 200.4349, "butter_dev_db": 0.15368}
    assert crossings.signoff_run(tmp_path, "op") is None
    (run / "post.log").write_text("butter_dev_db = 0.1536")
    with pytest.raises(FigureError, match="cut short"):
        crossings.signoff_run(tmp_path, "ac")
