"""The fc cross-check of eq. 4."""

import math
import pathlib
import subprocess
import sys

import pytest

from euclay.blocks.lpf4 import fc_check
from euclay.blocks.lpf4.fc_check import FigureError, check, predicted_fc_hz, ratio, read_node

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fc_check"
GM, C, P = 1.6e-3, 0.9e-12, 0.3


def test_hand_calculation():
    """1.6 mS / (2 pi 0.9 pF) = 282.94 MHz; times (1 - 0.3): 198.06 MHz; measured 198.06: 1.000."""
    assert GM / (2 * math.pi * C) == pytest.approx(282.94e6, rel=2e-5)
    assert predicted_fc_hz(GM, C, 0.0) == pytest.approx(282.94e6, rel=2e-5)
    assert predicted_fc_hz(GM, C, P) == pytest.approx(198.06e6, rel=2e-5)
    assert ratio(198.06e6, GM, C, P) == pytest.approx(1.000, abs=1e-4)
    assert check(198.06e6, GM, C, P) == pytest.approx(1.000, abs=1e-4)


@pytest.mark.parametrize("factor, inside", [
    (2.0, False), (0.5, False),              # a factor of 2 each way: 396 MHz, 99 MHz
    (1.39, True), (1 / 1.39, True),          # just inside
    (1.41, False), (1 / 1.41, False),        # just outside
])
def test_window(factor, inside):
    fc = 198.06e6 * factor
    if inside:
        assert check(fc, GM, C, P) == pytest.approx(factor, rel=1e-4)
    else:
        with pytest.raises(FigureError, match=r"fc cross-check: ratio .* outside 1/1.4..1.4"):
            check(fc, GM, C, P)


@pytest.mark.parametrize("factor, inside", [(1.4, True), (1 / 1.4, True),
                                            (1.4 * (1 + 1e-6), False), (1 / 1.4 / (1 + 1e-6), False)])
def test_window_ends_included(factor, inside):
    """On the ends exactly (from the unrounded prediction 198.0595 MHz) passes; 1 ppm past fails."""
    fc = predicted_fc_hz(GM, C, P) * factor
    if inside:
        assert check(fc, GM, C, P) == pytest.approx(factor, rel=1e-12)
    else:
        with pytest.raises(FigureError, match="outside"):
            check(fc, GM, C, P)


@pytest.mark.parametrize("args", [
    (0.0, GM, C, P), (-1e8, GM, C, P), (float("nan"), GM, C, P), (float("inf"), GM, C, P),
    (2e8, 0.0, C, P), (2e8, -GM, C, P), (2e8, float("nan"), C, P),
    (2e8, GM, 0.0, P), (2e8, GM, -C, P), (2e8, GM, float("inf"), P),
    (2e8, GM, C, -0.01), (2e8, GM, C, 1.0), (2e8, GM, C, float("nan")),
    (2e8, GM, C, "0.3"), ("2e8", GM, C, P), (2e8, True, C, P),
])
def test_bad_inputs_refused(args):
    with pytest.raises(FigureError):
        ratio(*args)


def test_p_zero_allowed():
    assert ratio(282.94e6, GM, C, 0.0) == pytest.approx(1.0, abs=1e-4)


def test_read_node():
    assert read_node(CASES / "sizes.toml", "int1") == (0.9e-12, 0.3)


@pytest.mark.parametrize("path, node, words", [
    ("sizes.toml", "int9", r"no table \[node.int9\]"),
    ("sizes.toml", "no_p", "lacks p"),
    ("sizes.toml", "p_as_text", "not a finite number"),
    ("sizes.toml", "extra_key", "unknown key c_parr_f"),
    ("sizes_garbled.toml", "int1", "not valid TOML"),
    ("no_such.toml", "int1", "cannot read"),
    ("sizes_cut.toml", "int1", "cut short"),
])
def test_read_node_refuses(path, node, words):
    with pytest.raises(FigureError, match=words):
        read_node(CASES / path, node)


def run_cli(bench, sizes="sizes.toml", node="int1", capsys=None):
    status = fc_check.main(["--bench-out", str(bench), "--sizes", str(CASES / sizes), "--node", node])
    return status, capsys.readouterr().out


def test_cli_hand_case(capsys):
    status, out = run_cli(CASES / "bench_ok.out", capsys=capsys)
    assert status == 0 and out == "fc_ratio = 1\n"


@pytest.mark.parametrize("fc_mhz, status", [(396.12, 1), (99.03, 1), (198.06 * 1.39, 0),
                                            (198.06 / 1.39, 0), (198.06 * 1.41, 1),
                                            (198.06 / 1.41, 1)])
def test_cli_window(tmp_path, capsys, fc_mhz, status):
    bench = tmp_path / "run.log"
    bench.write_text(f"fc_mhz = {fc_mhz:.6g}\ngm_op_ms = 1.6\n")
    got, out = run_cli(bench, capsys=capsys)
    assert got == status
    if status:
        assert out.startswith("Error: fc cross-check: ratio") and "fc_ratio" not in out
    else:
        assert out.startswith("fc_ratio = ")


@pytest.mark.parametrize("bench, sizes, node, words", [
    ("bench_no_gm.out", "sizes.toml", "int1", "not printed: gm_op_ms"),
    ("bench_garbled.out", "sizes.toml", "int1", "not a number"),
    ("bench_twice.out", "sizes.toml", "int1", "printed twice"),
    ("no_such.log", "sizes.toml", "int1", "cannot read"),
    ("bench_ok.out", "sizes.toml", "int9", "no table"),
    ("bench_ok.out", "sizes.toml", "p_one", "not a number in"),
    ("bench_ok.out", "sizes.toml", "c_zero", "not a positive"),
    ("bench_ok.out", "sizes_garbled.toml", "int1", "not valid TOML"),
    ("bench_ok.out", "no_such.toml", "int1", "cannot read"),
    # cut short: no end of line, or a number cut after its point
    ("bench_cut.out", "sizes.toml", "int1", "its last line 'gm_op_ms = 1' has no end of line: cut short"),
    ("bench_cut_point.out", "sizes.toml", "int1", "gm_op_ms: '1.' is not a number"),
    ("bench_ok.out", "sizes_cut.toml", "int1", "its last line 'p = 0' has no end of line: cut short"),
])
def test_cli_refuses(capsys, bench, sizes, node, words):
    status, out = run_cli(CASES / bench, sizes, node, capsys=capsys)
    assert status != 0
    assert out.startswith("Error: ") and words in out


def test_module_exit_status(tmp_path):
    """The real process, inside and outside the window, and with an argument missing."""
    run = [sys.executable, "-m", "euclay.blocks.lpf4.fc_check", "--sizes", str(CASES / "sizes.toml"),
           "--node", "int1", "--bench-out"]
    ok = subprocess.run(run + [str(CASES / "bench_ok.out")], cwd=ROOT, capture_output=True,
                        text=True, timeout=120)
    assert ok.returncode == 0 and ok.stdout == "fc_ratio = 1\n", ok.stdout + ok.stderr
    far = tmp_path / "far.log"
    far.write_text("fc_mhz = 396.12\ngm_op_ms = 1.6\n")
    bad = subprocess.run(run + [str(far)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert bad.returncode != 0 and bad.stdout.startswith("Error: fc cross-check: ratio 2 outside")
    short = subprocess.run(run[:-1], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert short.returncode != 0 and short.stdout.startswith("Error: ")


def test_run_on_the_committed_sizes(tmp_path):
    """The cross-check as `make check` runs it (ngspice at tt 27 C), on a netlist written from the
    committed sizes table: eq. 4 holds within 1/1.4..1.4 (a second simulation of fc and gm_op)."""
    from euclay.blocks.lpf4.netlist import lpf4_spice
    from euclay.blocks.lpf4.sizes import load_sizes
    netlist = tmp_path / "lpf4.spice"
    netlist.write_text(lpf4_spice(load_sizes()))
    assert fc_check.main(["--run", "--netlist", str(netlist)]) == 0


def test_run_without_a_netlist_fails(tmp_path):
    assert fc_check.main(["--run", "--netlist", str(tmp_path / "none.spice")]) == 1


def test_run_with_an_extraction(tmp_path, capsys):
    """The extracted path's plumbing, with the schematic standing in for the extraction: fc from the
    ac bench, gm_op from the schematic at the vtune that bench's loop found, the ratio within the
    window; a missing extraction fails."""
    from euclay.blocks.lpf4.netlist import lpf4_spice
    from euclay.blocks.lpf4.sizes import load_sizes
    netlist = tmp_path / "lpf4.spice"
    netlist.write_text(lpf4_spice(load_sizes()))
    out = tmp_path / "bench.out"
    assert fc_check.main(["--run", "--netlist", str(netlist), "--extracted", str(netlist), "--bench-out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "fc_extracted_mhz = " in printed and "fc_ratio = " in printed
    assert fc_check.read_bench(out)[0] > 1e8
    assert fc_check.main(["--run", "--netlist", str(netlist), "--extracted", str(tmp_path / "none.spice")]) == 1
