"""The step check of the lpf4 transient benches (study/step_check.py), without the simulator."""

import importlib.util
import math
import pathlib

import pytest

from euclay.measure.values import FigureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("step_check", ROOT / "study" / "step_check.py")
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)

SPANS = ((0.5, 24.0), (2.0, 96.0))
DECK = "t\n.include startup_guide.inc\n.control\ntran 0.1n 1.1u 0 20n\n.endc\n.end\n"


def test_every_checked_bench_has_one_tran_in_ns():
    spans = step_check.make_guides().SPANS
    for bench in step_check.CHECKS:
        text, coarse, fine = step_check.finer((step_check.BENCHES / f"{bench}.sp").read_text(), spans)
        assert len(step_check.TRAN.findall(text)) == 1 and not step_check.GUIDE.search(text)
        assert coarse.split()[0] == f"{float(fine.split()[0][:-1]) * 10:g}n"


def test_tenth_of_the_step_and_the_guide():
    text, coarse, fine = step_check.finer(DECK, SPANS)
    assert "tran 0.1n 1.1u 0 2n\n" in text and ".include startup_guide_fine.inc\n" in text
    assert coarse == "20n (0.5n to 24 ns, 2n to 96 ns after release)"
    assert fine == "2n (0.05n to 24 ns, 0.2n to 96 ns after release)"


def test_tenth_without_a_guide():
    text, coarse, fine = step_check.finer("t\ntran 0.25n 0.6u 0.1u 0.25n\n.end\n")
    assert "tran 0.25n 0.6u 0.1u 0.025n" in text and (coarse, fine) == ("0.25n", "0.025n")


@pytest.mark.parametrize("deck, words", [
    ("t\n.end\n", "0 'tran"),
    ("t\ntran 0.1n 1u 0 5n\ntran 0.1n 1u 0 5n\n.end\n", "2 'tran"),
    ("t\ntran 0.1n 1u 0\n.end\n", "0 'tran"),
    ("t\ntran 0.1n 1u 0 5e-9\n.end\n", "not written in ns"),
    ("t\ntran 0.1n 1u 0 5x0n\n.end\n", "not a number"),
    ("t\ntran 0.1n 1u 0 0n\n.end\n", "not a positive step"),
    (DECK.replace(".control", ".include burst_guide.inc\n.control"), "2 step guides"),
])
def test_garbled_decks_refused(deck, words):
    with pytest.raises(FigureError, match=words):
        step_check.finer(deck, SPANS)


def test_guide_without_its_spans_refused():
    with pytest.raises(FigureError, match="spans are not known"):
        step_check.finer(DECK)


def test_missing_generator_refused(tmp_path):
    with pytest.raises(FigureError, match="make_guides.py: missing"):
        step_check.make_guides(tmp_path)


def figures(bench, name, base, fine):
    return {bench: {"step": {name: base}, "tenth": {name: fine}}}


@pytest.mark.parametrize("name, limit", [(name, limit) for name, (limit, _) in step_check.TOLERANCE.items()])
def test_difference_at_the_tolerance_passes(name, limit):
    rows, past = step_check.judge(figures("b", name, 10.0 + limit * 0.999, 10.0))
    assert past == [] and rows[0][4] == pytest.approx(limit * 0.999)


@pytest.mark.parametrize("name, limit", [(name, limit) for name, (limit, _) in step_check.TOLERANCE.items()])
def test_difference_just_past_the_tolerance_fails(name, limit):
    _, past = step_check.judge(figures("b", name, 10.0, 10.0 + limit * 1.001))
    assert len(past) == 1 and name in past[0]


def test_figure_without_a_tolerance_or_a_number():
    with pytest.raises(FigureError, match="no tolerance"):
        step_check.judge(figures("b", "vd_op_mv", 1.0, 1.0))
    _, past = step_check.judge(figures("b", "thd_db", math.nan, -70.0))
    assert len(past) == 1


def test_document_table():
    rows, _ = step_check.judge(figures("thd", "thd_db", -68.4663, -68.4650))
    text = step_check.document(rows, {"thd": ("0.25n", "0.025n")}, "x/lpf4.spice", "2026-12-24")
    assert "| thd | thd_db | 0.25n | -68.4663 | 0.025n | -68.4650 | -0.0013 | 0.1 dB |" in text
    assert "extracted layout (x/lpf4.spice)" in text


@pytest.mark.parametrize("write, args, words", [
    (None, [], "no lpf4 netlist"),
    ("* empty\n.subckt other a b\n.ends\n", [], "holds no .subckt lpf4"),
    (".subckt lpf4 a b\n.ends\n", ["--workers", "0"], "want at least one"),
])
def test_inputs_refused_before_any_run(tmp_path, write, args, words):
    cells = tmp_path / "lpf4.spice"
    if write is not None:
        cells.write_text(write)
    with pytest.raises(FigureError, match=words):
        step_check.main(["--cells", str(cells), "--out", str(tmp_path / "steps.md"),
                         "--work", str(tmp_path / "work")] + args)
    assert not (tmp_path / "steps.md").exists()
