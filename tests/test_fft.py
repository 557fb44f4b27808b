"""The coherent FFT figures, their refusals, the thd and im3 posts and the benches' mechanics."""

import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from euclay.measure import fft
from euclay.measure.values import FigureError, bench_figures
from euclay.measure.wave import read_wrdata, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fft"
_spec = importlib.util.spec_from_file_location("fft_cases", CASES / "make_cases.py")
made = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(made)

F0, F1, F2 = made.F0, made.F1, made.F2
LIMIT_DB = -40.0

def fourier_log(thd_db):
    """The deck's run log as far as the post reads it: ngspice's print of thd_fourier_db."""
    return f"vtune_v = 1.1486400000e+00\nNo. of Data Rows : 5001\nthd_fourier_db = {thd_db:.10e}\n"


def case(name):
    t, (v,) = read_wrdata(CASES / f"{name}.txt", 1)
    return t, v


def test_cases_are_those_the_generator_writes(tmp_path):
    """The committed files are exactly the generator's output (no hand edits, no drift)."""
    for name, (parts, t0, span, n, _) in made.CASES.items():
        t, v = made.make(name, parts, t0, span, n)
        write_wrdata(tmp_path / "x.txt", t, [v])
        assert (tmp_path / "x.txt").read_text() == (CASES / f"{name}.txt").read_text(), name
    for name, (text, _) in made.GARBLED.items():
        assert (CASES / f"{name}.txt").read_text() == text
    for name, text in made.decks().items():
        assert (CASES / name).read_text() == text


# thd on constructed tones

@pytest.mark.parametrize("name, meets", [("thd_inside", True), ("thd_outside", False)])
def test_thd_either_side_of_the_limit(name, meets):
    """Harmonics 2-7 set to -40.05 / -39.95 dB; a DC offset, a spur at 1.5 f0 (-30 dBc) and the 8th
    harmonic (-35 dBc) are in the file and must not count."""
    expected = made.CASES[name][4]
    got = fft.thd_db(*case(name), F0)
    assert got == pytest.approx(expected, abs=0.01)
    assert (got <= LIMIT_DB) == meets


def test_thd_by_hand():
    """A 1 V tone, 10 mV at 3 f0 and 5 mV at 5 f0: 10 log10(1e-4 + 2.5e-5) = -39.03 dB."""
    t = made.grid(0.0, 100e-9, 200)
    v = np.sin(2 * np.pi * F0 * t) + 0.01 * np.sin(6 * np.pi * F0 * t + 1) + 0.005 * np.cos(10 * np.pi * F0 * t)
    assert fft.thd_db(t, v, F0) == pytest.approx(10 * math.log10(1.25e-4), abs=1e-6)
    assert 10 * math.log10(1.25e-4) == pytest.approx(-39.03, abs=0.005)


def test_thd_counts_only_harmonics_2_to_7():
    t = made.grid(0.0, 100e-9, 200)
    base = np.sin(2 * np.pi * F0 * t) + 0.01 * np.sin(6 * np.pi * F0 * t)
    ref = fft.thd_db(t, base, F0)
    for extra_hz in (0.5 * F0, 1.5 * F0, 8 * F0, 9 * F0):
        assert fft.thd_db(t, base + 0.1 * np.sin(2 * np.pi * extra_hz * t), F0) == pytest.approx(ref, abs=1e-9)
    assert fft.thd_db(t, base + 0.01 * np.sin(14 * np.pi * F0 * t), F0) == pytest.approx(ref + 10 * math.log10(2), abs=1e-9)


# refusals

@pytest.mark.parametrize("name", ["thd_incoherent", "thd_open_window", "thd_nonuniform", "thd_nyquist", "thd_few"])
def test_thd_refuses(name):
    words = made.CASES[name][4]
    with pytest.raises(FigureError, match=words):
        fft.thd_db(*case(name), F0)


@pytest.mark.parametrize("name", list(made.GARBLED))
def test_garbled_file_refused(name):
    with pytest.raises(FigureError, match=made.GARBLED[name][1]):
        case(name)
    assert fft.main(["thd", str(CASES / f"{name}.txt"), "--f0", "20e6"]) == 1


def test_missing_file_refused(capsys):
    with pytest.raises(FigureError, match="cannot read"):
        case("no_such_case")
    assert fft.main(["thd", str(CASES / "no_such_case.txt"), "--f0", "20e6"]) == 1
    assert capsys.readouterr().out.startswith("Error: ")


def test_a_tone_off_its_bin_refused():
    """A window of whole periods of 20 MHz is not one of 20.1 MHz (f T = 2.01)."""
    t, v = case("thd_inside")
    with pytest.raises(FigureError, match="not on a bin"):
        fft.thd_db(t, v, 20.1e6)
    t2, v2 = t[:-1], v[:-1]
    with pytest.raises(FigureError, match="not on a bin"):
        fft.thd_db(t2, v2, F0)


@pytest.mark.parametrize("jitter, accepted", [(0.5e-3, True), (2e-3, False)])
def test_grid_tolerance(jitter, accepted):
    """A sample may sit 1e-3 of a step off the grid (wrdata's rounding is ~1e-5 at 0.1 ns, 1 us)."""
    t, v = case("thd_inside")
    t = t.copy()
    t[57] += jitter * (t[1] - t[0])
    if accepted:
        assert fft.thd_db(t, v, F0) == pytest.approx(-40.05, abs=0.01)
    else:
        with pytest.raises(FigureError, match="not uniform"):
            fft.thd_db(t, v, F0)


@pytest.mark.parametrize("bad", [
    dict(v="nan"), dict(v="short"), dict(t="flat"), dict(f0=0.0), dict(f0=-20e6), dict(f0=float("nan")),
    dict(v="zero")])
def test_bad_input_refused(bad):
    t, v = case("thd_inside")
    f0 = bad.get("f0", F0)
    if bad.get("v") == "nan":
        v = v.copy()
        v[10] = np.nan
    if bad.get("v") == "short":
        v = v[:-1]
    if bad.get("v") == "zero":
        v = np.zeros_like(v)
    if bad.get("t") == "flat":
        t = np.full_like(t, 1e-7)
    with pytest.raises(FigureError):
        fft.thd_db(t, v, f0)


# im3 on constructed two-tones

@pytest.mark.parametrize("name, big", [("two_tone_1big", 1), ("two_tone_2big", 2)])
def test_im3_against_the_smaller_tone_either_order(name, big):
    """Tones of 25 and 20 mV peak in either order; the product at 2 f1 - f2 = 100 MHz is -55 dBc of
    the 20 mV one (it would read -56.94 dBc against the 25 mV one); the larger product 2 f2 - f1 =
    73.75 MHz (-45 dBc) and the second-order products must not be taken."""
    found = fft.two_tone(*case(name), F1, F2)
    assert found["im3_dbc"] == pytest.approx(made.IM3_DBC, abs=0.05)
    assert fft.im3_dbc(*case(name), F1, F2) == found["im3_dbc"]
    levels = {1: found["tone1_dbv"], 2: found["tone2_dbv"]}
    assert levels[big] == pytest.approx(20 * math.log10(made.BIG / math.sqrt(2)), abs=0.01)
    assert levels[3 - big] == pytest.approx(20 * math.log10(made.SMALL / math.sqrt(2)), abs=0.01)
    assert found["im3_dbv"] - min(levels.values()) == pytest.approx(found["im3_dbc"], abs=1e-9)
    against_big = made.IM3_DBC + 20 * math.log10(made.SMALL / made.BIG)
    assert abs(found["im3_dbc"] - against_big) > 1.9


def test_im3_product_order_matters():
    """f1 and f2 swapped take the other product, 2 f2 - f1 = 73.75 MHz, at -45 dBc."""
    found = fft.two_tone(*case("two_tone_1big"), F2, F1)
    assert found["im3_dbc"] == pytest.approx(-45.0, abs=0.05)


def test_im3_refuses():
    with pytest.raises(FigureError, match="not on a bin"):
        fft.two_tone(*case("two_tone_incoherent"), F1, F2)
    t, v = case("two_tone_1big")
    with pytest.raises(FigureError, match="one frequency"):
        fft.two_tone(t, v, F1, F1)
    with pytest.raises(FigureError, match="not a positive frequency"):
        fft.two_tone(t, v, 40e6, 82.5e6)              # 2 f1 - f2 below zero
    with pytest.raises(FigureError, match="2 f2"):
        fft.two_tone(t, v, 30e6, 20e6)                # 2 f1 - f2 = 40 MHz = 2 f2
    with pytest.raises(FigureError, match="Nyquist"):
        fft.two_tone(t, v, 250e6, 187.5e6)            # product at 312.5 MHz = Nyquist of 1.6 ns
    with pytest.raises(FigureError, match="not on a bin"):
        fft.two_tone(t, v, 91.3e6, F2)


# fourier, command line, posts

def test_the_deck_takes_ngspice_fourier_over_harmonics_2_to_7():
    """benches/lpf4/thd.sp: nfreqs = 8 (harmonics 0..7) set before its one fourier of the output,
    whose THD vector (thd11, per cent) it prints in dB; the window is written after linearize."""
    lines = [line.strip() for line in (ROOT / "benches/lpf4/thd.sp").read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[1:3] == ["set num_threads=1", ".include tune.inc"]
    assert [line for line in control if line.startswith("fourier")] == ["fourier 20e6 v(outp,outn)"]
    four = control.index("fourier 20e6 v(outp,outn)")
    assert "set nfreqs=8" in control[:four]
    assert control[four + 1:four + 3] == ["let thd_fourier_db = 20*log10(thd11/100)", "print thd_fourier_db"]
    assert control.index("linearize v(outp) v(outn)") < control.index("wrdata lpf4_thd.txt vd")


def test_agreement():
    fft.agree(-70.0, -70.99)
    with pytest.raises(FigureError, match="differ by more than 1 dB"):
        fft.agree(-70.0, -71.01)


def run_post(script, signoff_dir):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, f"benches/lpf4/{script}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("log, status, words", [
    (fourier_log(-40.05), 0, "thd_db = "),
    (fourier_log(-40.9), 0, "thd_db = "),
    (fourier_log(-41.2), 1, "differ by more than 1 dB"),
    (fourier_log(-38.9), 1, "differ by more than 1 dB"),
    ("vtune_v = 1.15\n", 1, "not printed: thd_fourier_db"),
    (fourier_log(-40) + fourier_log(-40), 1, "printed twice"),
    ("thd_fourier_db = nan\n", 1, "not a number"),
    (None, 1, "run.log: cannot read"),
    # cut short
    (fourier_log(-40.05)[:-5], 1, "has no end of line: cut short"),
    ("thd_fourier_db = -4.005e+0\n", 1, "exponent is cut short"),
    ("thd_fourier_db = -40.\n", 1, "'-40.' is not a number"),
])
def test_thd_post(tmp_path, log, status, words):
    shutil.copy(CASES / "thd_inside.txt", tmp_path / "lpf4_thd.txt")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    done = run_post("thd_post.py", tmp_path)
    assert (done.returncode != 0) == bool(status), done.stdout + done.stderr
    assert words in done.stdout
    if status:
        assert done.stdout.startswith("Error: ") and "thd_db" not in done.stdout
    else:
        assert bench_figures(done.stdout, ["thd_db"])["thd_db"] == pytest.approx(-40.05, abs=0.01)
        assert "thd_fourier_db" not in done.stdout      # the deck prints it, once


def test_thd_post_without_its_window(tmp_path):
    (tmp_path / "run.log").write_text(fourier_log(-40.05))
    done = run_post("thd_post.py", tmp_path)
    assert done.returncode != 0 and "lpf4_thd.txt: cannot read" in done.stdout


@pytest.mark.parametrize("name, status", [("two_tone_1big", 0), ("two_tone_2big", 0), ("two_tone_incoherent", 1),
                                          ("garbled_word", 1), (None, 1)])
def test_im3_post(tmp_path, name, status):
    if name is not None:
        shutil.copy(CASES / f"{name}.txt", tmp_path / "lpf4_im3.txt")
    done = run_post("im3_post.py", tmp_path)
    assert (done.returncode != 0) == bool(status), done.stdout + done.stderr
    if status:
        assert done.stdout.startswith("Error: ") and "im3_dbc" not in done.stdout
    else:
        found = bench_figures(done.stdout, ["im3_dbc", "tone1_dbv", "tone2_dbv", "im3_dbv"])
        assert found["im3_dbc"] == pytest.approx(made.IM3_DBC, abs=0.05)


def test_posts_without_their_folder(tmp_path):
    for script in ("thd_post.py", "im3_post.py"):
        unset = run_post(script, None)
        assert unset.returncode != 0 and "SIGNOFF_DIR is not set" in unset.stdout
        gone = run_post(script, tmp_path / "nowhere")
        assert gone.returncode != 0 and "not a folder" in gone.stdout


def test_module_command_line(tmp_path):
    run = [sys.executable, "-m", "euclay.measure.fft"]
    ok = subprocess.run(run + ["thd", str(CASES / "thd_outside.txt"), "--f0", "20e6"], cwd=ROOT,
                        capture_output=True, text=True, timeout=120)
    assert ok.returncode == 0 and bench_figures(ok.stdout, ["thd_db"])["thd_db"] == pytest.approx(-39.95, abs=0.01)
    for args in (["thd", str(CASES / "thd_incoherent.txt"), "--f0", "20e6"], ["thd"],
                 ["thd", str(CASES / "thd_outside.txt"), "--f0", "20e6", "--fourier-db", "-41.1"],
                 ["thd", str(CASES / "thd_outside.txt"), "--f0", "20e6", "--fourier-db", "abc"],
                 ["im3", str(CASES / "two_tone_1big.txt"), "--f1", "abc", "--f2", "82.5e6"]):
        bad = subprocess.run(run + args, cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert bad.returncode != 0 and bad.stdout.startswith("Error: "), args


# the benches' mechanics

def ngspice(deck, folder):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the simulator check cannot run, so it fails"
    with open(folder / "run.log", "w") as log:
        done = subprocess.run([exe, "-b", str(CASES / deck)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=300)
    assert done.returncode == 0, (folder / "run.log").read_text()


def test_ngspice_thd_deck(tmp_path):
    """tran from 0.2 us, fourier, linearize to 0.1 ns, wrdata, as benches/lpf4/thd.sp: the closed
    window of 5001 points, thd within 0.01 dB of the sources' -40.05 dB, as is the deck's fourier."""
    ngspice("thd_sources.sp", tmp_path)
    t, (v,) = read_wrdata(tmp_path / "lpf4_thd.txt", 1)
    assert len(t) == 5001 and t[0] == pytest.approx(0.2e-6, rel=1e-9) and t[-1] == pytest.approx(0.7e-6, rel=1e-9)
    done = run_post("thd_post.py", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert bench_figures(done.stdout, ["thd_db"])["thd_db"] == pytest.approx(-40.05, abs=0.01)
    fourier = bench_figures((tmp_path / "run.log").read_text(), ["thd_fourier_db"])["thd_fourier_db"]
    assert fourier == pytest.approx(-40.05, abs=0.05)


def test_ngspice_im3_deck(tmp_path):
    """As benches/lpf4/im3.sp: 800 ns window at 0.1 ns; the product at -55 dBc of the smaller tone."""
    ngspice("im3_sources.sp", tmp_path)
    t, (v,) = read_wrdata(tmp_path / "lpf4_im3.txt", 1)
    assert len(t) == 8001
    done = run_post("im3_post.py", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert bench_figures(done.stdout, ["im3_dbc"])["im3_dbc"] == pytest.approx(made.IM3_DBC, abs=0.05)
