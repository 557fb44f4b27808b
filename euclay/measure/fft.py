"""Coherent FFT figures of the lpf4 time-domain benches: thd and im3."""

import math
import sys

import numpy as np

from .values import ErrorParser, FigureError, bench_figures, number, read_text, report, signoff_folder
from .wave import read_wrdata, trace

REL_GRID = 1e-3        # a sample may sit this fraction of a step off the uniform grid (wrdata rounds)
REL_BIN = 1e-6         # f·T may miss an integer by this much
MIN_SAMPLES = 64
HARMONICS = range(2, 8)
FOURIER_AGREE_DB = 1.0  # the bench's FFT and ngspice's fourier agree within this


def _window(t, v):
    """(T, N, samples) of a closed window as linearize writes it, t0 .. t0 + T with both ends. The
    last point repeats the first a whole number of periods later and is dropped, so the N samples
    are one period of the periodic extension and the rectangular window is exact for tones on a
    bin. Refused: a sample more than REL_GRID of a step off the uniform grid, fewer than
    MIN_SAMPLES samples."""
    t, v = trace(t, v, "waveform")
    n = t.size - 1
    if n < MIN_SAMPLES:
        raise FigureError(f"the window holds {max(n, 0)} samples, fewer than {MIN_SAMPLES}")
    span = t[-1] - t[0]
    dt = span / n
    off = np.abs(t - (t[0] + dt * np.arange(n + 1))) / dt
    if off.max() > REL_GRID:
        i = int(np.argmax(off))
        raise FigureError(f"time step not uniform: sample {i} at {t[i]:.9g} s lies {off[i]:.3g} of a "
                          f"step ({dt:.4g} s) off the grid, more than {REL_GRID:g}; linearize the window")
    return span, n, v[:-1]


def _bin(f, span, n, what):
    """The bin of f in a window of length span and n samples: f·T an integer below Nyquist."""
    if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
        raise FigureError(f"{what}: {f!r} is not a positive frequency")
    cycles = f * span
    k = round(cycles)
    if k < 1 or abs(cycles - k) > REL_BIN:
        raise FigureError(f"{what}: {f:.9g} Hz is not on a bin: the window of {span:.9g} s holds "
                          f"{cycles:.9g} periods, not a whole number (coherent sampling)")
    if 2 * k >= n:
        raise FigureError(f"{what}: {f:.9g} Hz is at or above Nyquist {n / (2 * span):.9g} Hz "
                          f"({n} samples in {span:.9g} s)")
    return k


def spectrum(t, v):
    """(T, N, amplitudes): peak amplitude per bin k (frequency k/T) of the checked window."""
    span, n, samples = _window(t, v)
    return span, n, 2 * np.abs(np.fft.rfft(samples)) / n


def _positive(x, what):
    if not (math.isfinite(x) and x > 0):
        raise FigureError(f"{what} is {x:g}: no level to take a ratio of")
    return x


def thd_db(t, v, f0, harmonics=HARMONICS):
    """10 log10 of the summed power of harmonics 2..7 of f0 over the fundamental's, amplitudes
    taken at their bins (peak volts, 2|FFT|/N)."""
    span, n, amp = spectrum(t, v)
    k0 = _bin(f0, span, n, "fundamental")
    power = sum(amp[_bin(h * f0, span, n, f"harmonic {h}")] ** 2 for h in harmonics)
    fund = _positive(amp[k0], "the fundamental's amplitude")
    return 10 * math.log10(_positive(power, "the harmonics' power") / fund ** 2)


def dbv(amplitude):
    """rms level in dBV of a sine of this peak amplitude."""
    return 20 * math.log10(_positive(amplitude, "the tone's amplitude") / math.sqrt(2))


def two_tone(t, v, f1, f2):
    """{'im3_dbc', 'tone1_dbv', 'tone2_dbv', 'im3_dbv'} with the product at 2 f1 - f2."""
    span, n, amp = spectrum(t, v)
    if f1 == f2:
        raise FigureError(f"the two tones are one frequency, {f1:g} Hz")
    fp = 2 * f1 - f2
    k1, k2 = _bin(f1, span, n, "tone 1"), _bin(f2, span, n, "tone 2")
    kp = _bin(fp, span, n, "IM3 product 2 f1 - f2")
    others = {"f2 - f1": abs(k2 - k1), "f1 + f2": k1 + k2, "2 f1": 2 * k1, "2 f2": 2 * k2,
              "2 f2 - f1": 2 * k2 - k1, "3 f1": 3 * k1, "3 f2": 3 * k2}
    for name, k in others.items():
        if k == kp:
            raise FigureError(f"the IM3 product at {fp:g} Hz falls on the bin of {name}")
    a1, a2, ap = amp[k1], amp[k2], amp[kp]
    ref = _positive(min(a1, a2), "the smaller tone's amplitude")
    return {"im3_dbc": 20 * math.log10(_positive(ap, "the IM3 product's amplitude") / ref),
            "tone1_dbv": dbv(a1), "tone2_dbv": dbv(a2), "im3_dbv": dbv(ap)}


def im3_dbc(t, v, f1, f2):
    """The product at 2 f1 - f2 relative to the smaller tone, in dBc."""
    return two_tone(t, v, f1, f2)["im3_dbc"]


def agree(fft_db, fourier_db):
    """The FFT's thd and ngspice's fourier (harmonics 0..7 of the last period, the deck's
    thd_fourier_db) more than FOURIER_AGREE_DB apart fails."""
    if abs(fft_db - fourier_db) > FOURIER_AGREE_DB:
        raise FigureError(f"thd of the FFT {fft_db:.3f} dB and of ngspice's fourier {fourier_db:.3f} dB "
                          f"differ by more than {FOURIER_AGREE_DB:g} dB")


def main(argv=None):
    parser = ErrorParser(prog="python3 -m euclay.measure.fft",
                         description="thd or im3 from a wrdata file of a linearized window of v(outp,outn).")
    sub = parser.add_subparsers(dest="figure", required=True)
    p_thd = sub.add_parser("thd", help="harmonics 2-7 of one tone")
    p_thd.add_argument("file")
    p_thd.add_argument("--f0", required=True, help="the tone, Hz")
    p_thd.add_argument("--fourier-db", metavar="DB", help="ngspice's fourier THD of the deck, dB: must agree")
    p_im3 = sub.add_parser("im3", help="the product 2 f1 - f2 of two tones")
    p_im3.add_argument("file")
    p_im3.add_argument("--f1", required=True, help="tone 1, Hz")
    p_im3.add_argument("--f2", required=True, help="tone 2, Hz")
    args = parser.parse_args(argv)

    def compute():
        t, (v,) = read_wrdata(args.file, 1)
        if args.figure != "thd":
            return two_tone(t, v, number(args.f1, "--f1"), number(args.f2, "--f2"))
        found = {"thd_db": thd_db(t, v, number(args.f0, "--f0"))}
        if args.fourier_db is not None:
            agree(found["thd_db"], number(args.fourier_db, "--fourier-db"))
        return found
    return report(compute)


def post(signoff_dir, figure, *freqs):
    """A bench's post: thd from SIGNOFF_DIR/lpf4_thd.txt, checked against the deck's own
    'thd_fourier_db = ...' (ngspice's fourier) in SIGNOFF_DIR/run.log; im3 from SIGNOFF_DIR/lpf4_im3.txt."""
    try:
        folder = signoff_folder(signoff_dir)
        if figure == "thd":
            fourier_db = bench_figures(read_text(folder / "run.log"), ["thd_fourier_db"])["thd_fourier_db"]
    except FigureError as err:
        print(f"Error: {err}")
        return 1
    if figure == "thd":
        (f0,) = freqs
        return main(["thd", str(folder / "lpf4_thd.txt"), "--f0", repr(f0), "--fourier-db", repr(fourier_db)])
    f1, f2 = freqs
    return main(["im3", str(folder / "lpf4_im3.txt"), "--f1", repr(f1), "--f2", repr(f2)])


if __name__ == "__main__":
    sys.exit(main())
