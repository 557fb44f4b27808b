"""The ac bench's figures, the wrdata reader and the ac post."""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from euclay.measure import butter
from euclay.measure.butter import (FigureError, attenuation_db, butter_dev_db, fc_hz, read_wrdata,
                                   worst_deviation)
from euclay.measure.values import bench_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "butter"
FC = 200e6
NAMES = ["fc_post_mhz", "butter_dev_db", "att_2fc_db", "att_4fc_db"]


def grid(per_decade=100, lo=1e3, hi=2e9):
    """The bench's `ac dec N lo hi` grid."""
    n = round(per_decade * math.log10(hi / lo))
    return lo * 10 ** (np.arange(n + 1) / per_decade)


def butterworth(f, order=4, fc=FC):
    b, a = signal.butter(order, 2 * np.pi * fc, analog=True)
    return signal.freqs(b, a, worN=2 * np.pi * f)[1]


def bump_db(f, at_hz, height_db, width_dec=0.1):
    return height_db * np.exp(-0.5 * ((np.log10(f) - math.log10(at_hz)) / width_dec) ** 2)


def with_db(h, gain_db):
    return h * 10 ** (np.asarray(gain_db) / 20)


def write_wrdata(path, f, h):
    """The layout ngspice's wrdata writes for one complex vector: ' f  Re  Im ' per line."""
    path.write_text("".join(f" {a:.8e} {b.real: .8e} {b.imag: .8e} \n" for a, b in zip(f, h)))
    return path


# figures on hand-checked responses

def test_ideal_fourth_order():
    """Hand values: 10 log10(1 + 2^8) = 24.10 dB and 10 log10(1 + 4^8) = 48.17 dB at the true fc.
    fc is taken 3.000 dB down (the deck's own .meas does the same), which for this response lies
    at fc (10^0.3 - 1)^(1/8) = 0.99941 fc; at 2 and 4 times that, 24.08 and 48.14 dB."""
    f = grid()
    h = butterworth(f)
    fc = fc_hz(f, h)
    assert fc == pytest.approx(FC, rel=1e-3)
    assert fc == pytest.approx(FC * (10 ** 0.3 - 1) ** (1 / 8), rel=1e-4)
    assert butter_dev_db(f, h, fc) < 0.01
    x = fc / FC
    for n in (2, 4):
        att = attenuation_db(f, h, n * fc)
        assert att == pytest.approx(10 * math.log10(1 + n ** 8), abs=0.05)
        assert att == pytest.approx(10 * math.log10(1 + (n * x) ** 8), abs=5e-3)
    assert round(attenuation_db(f, h, 2 * fc), 1) == 24.1


def test_second_order_design_review_case_3():
    """A second-order Butterworth at 200 MHz, the filter half built, deviates 0.82 dB up to 0.8 fc,
    and its attenuation at 2 fc is 12.3 dB (10 log10(1 + 2^4)) against 24.1 dB, so butter_dev and
    att_2fc tell the two orders apart."""
    f = grid()
    h = butterworth(f, order=2)
    fc = fc_hz(f, h)
    assert fc == pytest.approx(FC, rel=2e-3)
    assert butter_dev_db(f, h, fc) == pytest.approx(0.82, abs=0.01)
    assert attenuation_db(f, h, 2 * fc) == pytest.approx(12.3, abs=0.05)


@pytest.mark.parametrize("error_db, over", [(-1.01, True), (-0.99, False), (1.01, True), (0.99, False)])
def test_flat_gain_error_either_side_of_the_limit(error_db, over):
    """butter_dev takes the absolute gain: a flat error is the deviation (limit 1.0 dB)."""
    f = grid()
    h = with_db(butterworth(f), error_db)
    fc = fc_hz(f, h)
    assert fc == pytest.approx(FC, rel=1e-3)       # fc is referred to 1 MHz: the error drops out
    dev = butter_dev_db(f, h, fc)
    assert dev == pytest.approx(abs(error_db), abs=4e-3)   # + the 3.000 dB fc's 0.003 dB at 0.8 fc
    assert (dev > 1.0) is over


@pytest.mark.parametrize("low_db, high_db", [(0.6, 0.4), (0.4, 0.6), (-0.6, 0.4), (0.4, -0.6)])
def test_worst_deviation_low_or_high_end(low_db, high_db):
    """A peak (or dip) at 10 kHz and one at 100 MHz; the larger one is the figure, either order."""
    f = grid()
    h = with_db(butterworth(f), bump_db(f, 1e4, low_db) + bump_db(f, 1e8, high_db))
    dev, where = worst_deviation(f, h, fc_hz(f, h))
    assert dev == pytest.approx(0.6, abs=0.01)
    assert where == pytest.approx(1e4 if abs(low_db) > abs(high_db) else 1e8, rel=0.03)
    assert butter_dev_db(f, h, fc_hz(f, h)) == dev


def test_worst_deviation_at_exactly_0p8_fc_between_grid_points():
    """Against the ideal at fc = 200 MHz, a tilt of 0.5 f/fc dB is worst at 0.8 fc = 160 MHz
    (0.40 dB), which lies between grid points; the last grid point below it (158.5 MHz) gives
    0.396 dB."""
    f = grid()
    h = with_db(butterworth(f), 0.5 * f / FC)
    assert not np.any(np.isclose(f, 0.8 * FC, rtol=1e-6))
    dev, where = worst_deviation(f, h, FC)
    assert where == pytest.approx(0.8 * FC, rel=1e-9)
    assert dev == pytest.approx(0.4, abs=3e-3)      # 0.002 dB: the dB interpolation of the roll-off
    assert dev > 0.5 * f[f < 0.8 * FC][-1] / FC + 1e-3


def test_fc_is_the_first_downward_crossing():
    """A 4 dB notch at 100 MHz crosses -3 dB before the roll-off does: that crossing is fc."""
    f = grid()
    h = with_db(butterworth(f), bump_db(f, 1e8, -4.0, width_dec=0.02))
    fc = fc_hz(f, h)
    assert 90e6 < fc < 100e6


def test_fc_hand_interpolation():
    """0 dB up to 1 MHz, then -2 dB at 100 MHz and -4 dB at 1 GHz: linear in dB against log f,
    the -3 dB crossing falls at 10^8.5 Hz. (The last steps are too wide for the figures, so the
    crossing itself is checked.)"""
    f = np.concatenate((grid(hi=1e6), [1e8, 1e9]))
    g = np.concatenate((np.zeros(len(f) - 2), [-2.0, -4.0]))
    assert butter._fc(np.log10(f), g) == pytest.approx(10 ** 8.5, rel=1e-12)


# refusals

@pytest.mark.parametrize("per_decade", [40, 49])
def test_fewer_than_fifty_points_a_decade_refused(per_decade):
    f = grid(per_decade=per_decade)
    h = butterworth(f)
    with pytest.raises(FigureError, match="points a decade"):
        fc_hz(f, h)
    with pytest.raises(FigureError, match="points a decade"):
        butter_dev_db(f, h, FC)


def test_fifty_points_a_decade_accepted():
    f = grid(per_decade=50)
    h = butterworth(f)
    assert fc_hz(f, h) == pytest.approx(FC, rel=1e-3)


@pytest.mark.parametrize("first, accepted", [(0, True), (1, False)])
def test_grid_start_just_past_1khz(first, accepted):
    """Starting at 1 kHz passes; starting one step later (1.023 kHz) fails."""
    f = grid()[first:]
    if accepted:
        assert fc_hz(f, butterworth(f)) > 0
    else:
        with pytest.raises(FigureError, match="starts at"):
            fc_hz(f, butterworth(f))


@pytest.mark.parametrize("end, accepted", [(8.1e8, True), (7.9e8, False)])
def test_grid_end_just_past_4fc(end, accepted):
    """fc = 199.87 MHz: 4 fc = 799.5 MHz; a grid ending at 810 MHz passes, at 790 MHz fails."""
    f = grid()
    f = np.append(f[f < end], end)
    if accepted:
        assert fc_hz(f, butterworth(f)) == pytest.approx(FC, rel=1e-3)
    else:
        with pytest.raises(FigureError, match="ends at"):
            fc_hz(f, butterworth(f))


@pytest.mark.parametrize("where", [1e4, 1e8, 6e8])
def test_one_sparse_step_refused(where):
    """100 points a decade except one step of 0.03 decade, in the passband or above fc."""
    f = grid()
    f = np.delete(f, [np.searchsorted(f, where), np.searchsorted(f, where) + 1])
    with pytest.raises(FigureError, match="points a decade"):
        fc_hz(f, butterworth(f))


def bad(kind):
    f = grid()
    h = butterworth(f)
    if kind == "nan":
        h[300] = np.nan
    elif kind == "inf_f":
        f[10] = np.inf
    elif kind == "zero":
        h[-1] = 0
    elif kind == "decreasing":
        f[200], f[201] = f[201], f[200]
    elif kind == "repeated":
        f[201] = f[200]
    elif kind == "late_start":
        f, h = f[31:], h[31:]           # starts at 2.04 kHz
    elif kind == "early_end":
        f, h = f[f <= 7e8], h[f <= 7e8]  # ends below 4 fc = 800 MHz
    elif kind == "flat":
        h = np.ones_like(h)
    elif kind == "rising":
        h = 1 + 1j * f / FC
    elif kind == "shallow":
        h = with_db(np.ones_like(h), -2.9 * (f > 1e6) * np.log10(np.maximum(f, 1e6) / 1e6) / 3.3)
    elif kind == "lengths":
        h = h[:-1]
    elif kind == "one_point":
        f, h = f[:1], h[:1]
    elif kind == "text":
        f = ["1k"] * len(h)
    return f, h


@pytest.mark.parametrize("kind, words", [
    ("nan", "non-finite"),
    ("inf_f", "non-finite"),
    ("zero", "zero"),
    ("decreasing", "do not increase"),
    ("repeated", "do not increase"),
    ("late_start", "starts at"),
    ("early_end", "ends at"),
    ("flat", "no -3 dB crossing"),
    ("rising", "no -3 dB crossing"),
    ("shallow", "no -3 dB crossing"),
    ("lengths", "equal"),
    ("one_point", "points"),
    ("text", "not numeric"),
])
def test_bad_response_refused(kind, words):
    with pytest.raises(FigureError, match=words):
        fc_hz(*bad(kind))


@pytest.mark.parametrize("kind", ["nan", "zero", "decreasing", "late_start", "lengths"])
def test_bad_response_refused_by_each_figure(kind):
    f, h = bad(kind)
    with pytest.raises(FigureError):
        butter_dev_db(f, h, FC)
    with pytest.raises(FigureError):
        attenuation_db(f, h, 2 * FC)


@pytest.mark.parametrize("fc", [float("nan"), -FC, 0.0, 5e5, "abc", None])
def test_bad_fc_refused(fc):
    f = grid()
    with pytest.raises(FigureError):
        butter_dev_db(f, butterworth(f), fc)


@pytest.mark.parametrize("at", [3e9, float("nan"), 1e5])
def test_attenuation_outside_the_grid_refused(at):
    f = grid()
    with pytest.raises(FigureError):
        attenuation_db(f, butterworth(f), at)


# the wrdata reader

def test_read_wrdata_layout():
    """ngspice-45 `wrdata FILE h` of the RC low-pass (R 1 k, C 0.8 p): f, Re h, Im h."""
    f, h = read_wrdata(CASES / "wrdata_rc_head.txt")
    assert f.tolist() == [1.0e3, 1.02329684e3, 1.04713643e3]
    assert h[0] == pytest.approx(1.0 - 5.02654825e-06j)
    assert h[0].imag == pytest.approx(-2 * math.pi * 1e3 * 1e3 * 0.8e-12, rel=1e-6)


def test_read_wrdata_round_trip(tmp_path):
    f = grid()
    h = butterworth(f)
    f2, h2 = read_wrdata(write_wrdata(tmp_path / "h.txt", f, h))
    assert np.allclose(f2, f, rtol=1e-8) and np.allclose(h2, h, rtol=1e-7, atol=1e-15)


@pytest.mark.parametrize("name, words", [
    ("no_such_file.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "line 2.*not a number"),
    ("wrdata_nan.txt", "line 2.*not a number"),
    ("wrdata_two_columns.txt", "line 2: 2 fields"),
    ("wrdata_two_vectors.txt", "line 1: 6 fields"),
])
def test_read_wrdata_refuses(name, words):
    with pytest.raises(FigureError, match=words):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("line", [" 1e3 inf 0 \n", " 1e3 1 -nan \n", "\n", " 1e3 1 0 0 \n"])
def test_read_wrdata_refuses_synthesised(tmp_path, line):
    path = tmp_path / "h.txt"
    path.write_text(" 1.0e2 1 0 \n" + line + " 1.0e4 1 0 \n")
    with pytest.raises(FigureError, match="line 2"):
        read_wrdata(path)


# main and its exit status

@pytest.fixture
def ideal_file(tmp_path):
    f = grid()
    return write_wrdata(tmp_path / "lpf4_ac.txt", f, butterworth(f))


def test_main_prints_the_four_figures(ideal_file, capsys):
    assert butter.main([str(ideal_file)]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == NAMES
    found = bench_figures(out, NAMES)
    assert found["fc_post_mhz"] == pytest.approx(200.0, rel=1e-3)
    assert found["att_2fc_db"] == pytest.approx(24.1, abs=0.05)
    assert found["att_4fc_db"] == pytest.approx(48.2, abs=0.06)


@pytest.mark.parametrize("scale, status", [(1.006, 1), (1 / 1.006, 1), (1.004, 0), (1 / 1.004, 0)])
def test_main_fc_deck_agreement(ideal_file, capsys, scale, status):
    f, h = read_wrdata(ideal_file)
    fc_mhz = fc_hz(f, h) / 1e6
    assert butter.main([str(ideal_file), "--fc-deck", f"{fc_mhz * scale:.9g}"]) == status
    out = capsys.readouterr().out
    if status:
        assert out.startswith("Error: fc of the deck") and "fc_post_mhz" not in out
    else:
        assert "Error" not in out and len(out.splitlines()) == 4


@pytest.mark.parametrize("args", [["wrdata_garbled.txt"], ["wrdata_empty.txt"], ["missing.txt"],
                                  ["wrdata_rc_head.txt"], ["LADDER", "--fc-deck", "abc"],
                                  ["LADDER", "--fc-deck", "nan"], ["LADDER", "--fc-deck", "-200"]])
def test_main_error_is_printed_and_non_zero(ideal_file, capsys, args):
    args = [str(ideal_file) if a == "LADDER" else str(CASES / a) if a.endswith(".txt") else a
            for a in args]
    assert butter.main(args) != 0
    out = capsys.readouterr().out
    assert out.startswith("Error: ") and not any(name in out for name in NAMES)


def test_module_exit_status(ideal_file, tmp_path):
    """The real process: `python3 -m euclay.measure.butter FILE [--fc-deck MHZ]`."""
    run = [sys.executable, "-m", "euclay.measure.butter"]
    ok = subprocess.run(run + [str(ideal_file)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    fc_mhz = bench_figures(ok.stdout, NAMES)["fc_post_mhz"]
    off = subprocess.run(run + [str(ideal_file), "--fc-deck", str(fc_mhz * 1.006)], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert off.returncode != 0 and off.stdout.startswith("Error: ")
    garbled = subprocess.run(run + [str(CASES / "wrdata_nan.txt")], cwd=ROOT,
                             capture_output=True, text=True, timeout=120)
    assert garbled.returncode != 0 and garbled.stdout.startswith("Error: ")
    no_file = subprocess.run(run, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert no_file.returncode != 0 and no_file.stdout.startswith("Error: ")


# the ac post

def ac_post(signoff_dir):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "benches/lpf4/ac_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("log, status, words", [
    ("fc_mhz = FC\n", 0, "fc_post_mhz = "),
    ("Note: x\nfc_hz = 2e8\nfc_mhz = FC\nvtune_v = 1.15\n", 0, "fc_post_mhz = "),
    ("fc_mhz = FC*1.006\n", 1, "differ by"),
    ("vtune_v = 1.15\n", 1, "not printed: fc_mhz"),
    ("fc_mhz = FC\nfc_mhz = FC\n", 1, "printed twice"),
    ("fc_mhz = abc\n", 1, "not a number"),
    (None, 1, "run.log"),
    # cut short
    ("vtune_v = 1.15\nfc_mhz = FC", 1, "has no end of line: cut short"),
    ("fc_mhz = 1.98e+0\n", 1, "exponent is cut short"),
    ("fc_mhz = 198.\n", 1, "'198.' is not a number"),
])
def test_ac_post(ideal_file, log, status, words):
    folder = ideal_file.parent
    f, h = read_wrdata(ideal_file)
    fc_mhz = fc_hz(f, h) / 1e6
    if log is not None:
        log = log.replace("FC*1.006", repr(fc_mhz * 1.006)).replace("FC", repr(fc_mhz))
        (folder / "run.log").write_text(log)
    done = ac_post(folder)
    assert (done.returncode != 0) == bool(status), done.stdout + done.stderr
    assert words in done.stdout
    if status:
        assert done.stdout.startswith("Error: ")


def test_ac_post_without_its_folder_or_file(tmp_path):
    assert "SIGNOFF_DIR is not set" in ac_post(None).stdout
    assert ac_post(None).returncode != 0
    gone = ac_post(tmp_path / "nowhere")
    assert gone.returncode != 0 and "not a folder" in gone.stdout
    (tmp_path / "run.log").write_text("fc_mhz = 200\n")
    empty = ac_post(tmp_path)
    assert empty.returncode != 0 and "lpf4_ac.txt: cannot read" in empty.stdout


# the real ngspice

def ngspice(deck, folder):
    """Runs a deck of tests/cases/butter in folder (its wrdata lands there); stdout is run.log."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the simulator check cannot run, so it fails"
    with open(folder / "run.log", "w") as log:
        done = subprocess.run([exe, "-b", str(CASES / deck)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=300)
    assert done.returncode == 0, (folder / "run.log").read_text()
    return read_wrdata(folder / "lpf4_ac.txt")


def test_ngspice_rc_low_pass(tmp_path):
    """R 1 k, C 0.8 p: 1/(2 pi R C) = 198.944 MHz; the 3.000 dB point is that times
    sqrt(10^0.3 - 1) = 198.472 MHz."""
    f, h = ngspice("rc_lowpass.sp", tmp_path)
    assert len(f) == 631 and f[0] == 1e3 and f[-1] == 2e9
    fc = fc_hz(f, h)
    hand = 1 / (2 * math.pi * 1e3 * 0.8e-12)
    assert fc == pytest.approx(hand, rel=5e-3)
    assert fc == pytest.approx(hand * math.sqrt(10 ** 0.3 - 1), rel=5e-4)
    done = ac_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert bench_figures(done.stdout, NAMES)["fc_post_mhz"] == pytest.approx(fc / 1e6, rel=1e-5)


def test_ngspice_ladder_fourth_order(tmp_path):
    """A doubly terminated LC Butterworth ladder at 200 MHz, buffered by 2: butter_dev near 0."""
    f, h = ngspice("ladder4.sp", tmp_path)
    fc = fc_hz(f, h)
    assert fc == pytest.approx(FC, rel=1e-3)
    assert butter_dev_db(f, h, fc) < 0.01
    done = ac_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = bench_figures(done.stdout, NAMES)
    assert found["att_2fc_db"] == pytest.approx(24.1, abs=0.05)
    assert found["att_4fc_db"] == pytest.approx(48.2, abs=0.06)
