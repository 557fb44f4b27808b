"""Figures of the lpf4 ac bench from the filter's frequency response: fc, butter_dev and the attenuations."""

import math
import pathlib
import sys

import numpy as np
from scipy import signal

from .values import ErrorParser, FigureError, bench_figures, read_text, number, report, signoff_folder
from .wave import trace

F_START = 1e3          # Hz: the grid starts here (Table 2's lower end)
F_REF = 1e6            # Hz: the gain that fc and the attenuations are referred to
DROP_DB = 3.0          # fc: G(1 MHz) - 3 dB
PASSBAND = 0.8         # butter_dev up to 0.8 fc
MIN_PER_DECADE = 50
ORDER = 4
FC_AGREE = 0.005       # the deck's own fc and this one agree within 0.5 %
REL = 1e-6             # rounding allowance on grid ends and steps (wrdata prints 9 digits)


def _grid(f, h):
    """(log10 f, gain dB) of a checked response: a grid from at most 1 kHz, increasing strictly,
    dense enough for the figures taken on it."""
    f, h = trace(f, h, "response", xname="frequency", ydtype=complex)
    if f[0] <= 0:
        raise FigureError(f"grid starts at {f[0]:g} Hz, not a positive frequency")
    if f[0] > F_START * (1 + REL):
        raise FigureError(f"grid starts at {f[0]:g} Hz, above {F_START:g} Hz")
    mag = np.abs(h)
    if not np.all(mag > 0):
        raise FigureError(f"response is zero at {f[int(np.argmin(mag))]:g} Hz")
    return np.log10(f), 20 * np.log10(mag)


def _dense(x, top_hz, why):
    """At least MIN_PER_DECADE points a decade on every grid step that touches 1 kHz..top_hz."""
    if x[-1] < math.log10(top_hz) - math.log10(1 + REL):
        raise FigureError(f"grid ends at {10 ** x[-1]:g} Hz, below {why} = {top_hz:g} Hz")
    step = np.diff(x)
    touches = (x[1:] > math.log10(F_START)) & (x[:-1] < math.log10(top_hz))
    worst = step[touches].max() if touches.any() else 0.0
    if worst > (1 + 1e-4) / MIN_PER_DECADE:
        i = int(np.flatnonzero(touches & (step == worst))[0])
        raise FigureError(f"grid has {1 / worst:.1f} points a decade at {10 ** x[i]:g} Hz, "
                          f"fewer than {MIN_PER_DECADE} (needed from {F_START:g} Hz to {why})")


def _at(x, g, at_hz, what):
    if not (math.isfinite(at_hz) and at_hz > 0):
        raise FigureError(f"{what}: {at_hz!r} is not a positive frequency")
    xa = math.log10(at_hz)
    if not (x[0] - 1e-9 <= xa <= x[-1] + 1e-9):
        raise FigureError(f"{what}: {at_hz:g} Hz lies outside the grid "
                          f"{10 ** x[0]:g}..{10 ** x[-1]:g} Hz")
    return float(np.interp(xa, x, g))


def _fc(x, g):
    g_ref = _at(x, g, F_REF, "gain at 1 MHz")
    target = g_ref - DROP_DB
    below = np.flatnonzero((x > math.log10(F_REF)) & (g < target))
    if below.size == 0:
        raise FigureError(f"the response never falls {DROP_DB:g} dB below its gain at 1 MHz "
                          f"({g_ref:.3f} dB) up to {10 ** x[-1]:g} Hz: no -3 dB crossing")
    k = int(below[0])
    x0, g0 = (x[k - 1], g[k - 1]) if x[k - 1] >= math.log10(F_REF) else (math.log10(F_REF), g_ref)
    x_c = x0 + (target - g0) * (x[k] - x0) / (g[k] - g0)
    return float(10 ** x_c)


def fc_hz(f, h):
    """-3 dB frequency of |H| referred to its gain at 1 MHz: the first downward crossing above 1 MHz."""
    x, g = _grid(f, h)
    fc = _fc(x, g)
    _dense(x, 4 * fc, "4 fc")
    return fc


def _check_fc(fc):
    try:
        value = float(fc)
    except (TypeError, ValueError):
        raise FigureError(f"fc = {fc!r} is not a number") from None
    if not (math.isfinite(value) and value > F_REF):
        raise FigureError(f"fc = {fc!r} Hz is not a finite frequency above 1 MHz")
    return value


def worst_deviation(f, h, fc):
    """(butter_dev in dB, the frequency where it occurs) over 1 kHz..0.8 fc, see butter_dev_db."""
    fc = _check_fc(fc)
    x, g = _grid(f, h)
    top = PASSBAND * fc
    _dense(x, top, "0.8 fc")
    lo, hi = math.log10(F_START), math.log10(top)
    inside = (x > lo) & (x < hi)
    xs = np.concatenate(([lo], x[inside], [hi]))
    gs = np.interp(xs, x, g)
    b, a = signal.butter(ORDER, 2 * np.pi * fc, analog=True)
    _, ideal = signal.freqs(b, a, worN=2 * np.pi * 10 ** xs)
    dev = np.abs(gs - 20 * np.log10(np.abs(ideal)))
    if not np.all(np.isfinite(dev)):
        raise FigureError("butter_dev: the ideal response is not finite on the grid")
    i = int(np.argmax(dev))
    return float(dev[i]), float(10 ** xs[i])


def butter_dev_db(f, h, fc):
    """Table 2: max over 1 kHz <= f <= 0.8 fc of |G(f) - Gideal(f)|, G absolute in dB, Gideal the
    0 dB fourth-order Butterworth (scipy.signal.butter, analog) at fc; every grid point in the
    range and the values interpolated at exactly 1 kHz and 0.8 fc."""
    return worst_deviation(f, h, fc)[0]


def attenuation_db(f, h, at_hz):
    """G(1 MHz) - G(at_hz) in dB, positive = attenuation."""
    x, g = _grid(f, h)
    if not (math.isfinite(at_hz) and at_hz > F_REF):
        raise FigureError(f"attenuation at {at_hz!r} Hz: not a frequency above 1 MHz")
    _dense(x, at_hz, f"{at_hz:g} Hz")
    return _at(x, g, F_REF, "gain at 1 MHz") - _at(x, g, at_hz, "attenuation")


def read_wrdata(path):
    """(f, h) from the file of `wrdata FILE h` for one complex ac vector: 'f Re(h) Im(h)' lines."""
    path = pathlib.Path(path)
    text = read_text(path)
    rows = []
    for n, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3:
            raise FigureError(f"{path} line {n}: {len(fields)} fields, wrdata of one complex "
                              "vector writes 3 (f, Re, Im)")
        rows.append([number(field, f"{path} line {n}") for field in fields])
    if not rows:
        raise FigureError(f"{path}: empty, no response written")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def figures(f, h):
    """{name: value} of the four figures the bench prints; fc in MHz, the rest in dB."""
    fc = fc_hz(f, h)
    return {
        "fc_post_mhz": fc / 1e6,
        "butter_dev_db": butter_dev_db(f, h, fc),
        "att_2fc_db": attenuation_db(f, h, 2 * fc),
        "att_4fc_db": attenuation_db(f, h, 4 * fc),
    }


def agree(fc_post_mhz, fc_deck_mhz):
    """The deck's own fc (its .meas) against this one: more than 0.5 % apart fails."""
    if not (math.isfinite(fc_deck_mhz) and fc_deck_mhz > 0):
        raise FigureError(f"deck fc = {fc_deck_mhz!r} MHz is not a positive frequency")
    apart = abs(fc_deck_mhz - fc_post_mhz) / fc_post_mhz
    if apart > FC_AGREE:
        raise FigureError(f"fc of the deck {fc_deck_mhz:.6g} MHz and of the post {fc_post_mhz:.6g} MHz "
                          f"differ by {apart * 100:.2f} %, more than {FC_AGREE * 100:g} %")


def main(argv=None):
    parser = ErrorParser(prog="python3 -m euclay.measure.butter",
                     description="Table 2 figures of the lpf4 ac bench from a wrdata file of h.")
    parser.add_argument("file", help="wrdata output of the complex ac vector h")
    parser.add_argument("--fc-deck", metavar="MHZ", help="fc printed by the deck's own .meas, MHz")
    args = parser.parse_args(argv)

    def compute():
        found = figures(*read_wrdata(args.file))
        if args.fc_deck is not None:
            agree(found["fc_post_mhz"], number(args.fc_deck, "--fc-deck"))
        return found
    return report(compute)


def post(signoff_dir):
    """The ac bench's post: SIGNOFF_DIR/lpf4_ac.txt, fc checked against SIGNOFF_DIR/run.log."""
    try:
        folder = signoff_folder(signoff_dir)
        log = folder / "run.log"
        fc_deck = bench_figures(read_text(log), ["fc_mhz"])["fc_mhz"]
    except FigureError as err:
        print(f"Error: {err}")
        return 1
    return main([str(folder / "lpf4_ac.txt"), "--fc-deck", repr(fc_deck)])


if __name__ == "__main__":
    sys.exit(main())
