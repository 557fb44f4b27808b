"""Settling of lpf4 after power-down release, for the startup and burst benches."""

import math
import sys

import numpy as np

from .values import ErrorParser, FigureError, bench_figures, number, read_text, signoff_folder
from .wave import read_wrdata, trace

WINDOW = 950e-9      # s: searched up to release + 950 ns
BAND = 0.01          # 1 % of abs(vd_op)
VD_MIN = 0.04        # V: abs(vd_op) below 40 mV fails
BURSTS = 8


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what} = {value!r} is not finite")
    return value


def _trace(t, y, what):
    """t and y as two equal finite 1-D arrays, t increasing strictly, at least two points."""
    return trace(t, y, what)


def _level(pd_high):
    pd_high = _finite(pd_high, "pd_high")
    if pd_high <= 0:
        raise FigureError(f"pd_high = {pd_high:g} V is not a positive level")
    return pd_high / 2


def _crossings(t, pd, level):
    """(falling, rising) times of pd through level, linearly interpolated; a sample exactly at
    the level counts as low."""
    high = pd > level
    out = ([], [])
    for i in np.flatnonzero(high[:-1] != high[1:]):
        t_x = t[i] + (level - pd[i]) * (t[i + 1] - t[i]) / (pd[i + 1] - pd[i])
        out[0 if high[i] else 1].append(float(t_x))
    return out


def releases(t, pd, pd_high):
    """The times of pd's 50 % falling edges (level pd_high/2), linearly interpolated; pd must start
    above that level. Rising edges in between (bursts) are allowed."""
    level = _level(pd_high)
    t, pd = _trace(t, pd, "pd")
    if not pd[0] > level:
        raise FigureError(f"pd starts at {pd[0]:g} V, not above its 50 % level {level:g} V "
                          f"(pd_high = {2 * level:g} V): pd must start high (power-down)")
    return _crossings(t, pd, level)[0]


def tsettle(t, vd, vd_op, t_rel, window=WINDOW, band=BAND, vd_min=VD_MIN):
    """Seconds from t_rel to the last instant in [t_rel, t_rel + window] where
    abs(vd - vd_op) > band abs(vd_op), interpolated on the segment from the last out-of-band
    point to the next one (the band edge crossing). Fails when abs(vd_op) < vd_min, when the
    waveform does not span the window, when vd at t_rel + window is outside the band, and when vd
    is never outside the band in the window (no crossing)."""
    t, vd = _trace(t, vd, "vd")
    vd_op = _finite(vd_op, "vd_op")
    t_rel = _finite(t_rel, "release time")
    window, band, vd_min = (_finite(x, name) for x, name in
                            ((window, "window"), (band, "band"), (vd_min, "vd_min")))
    if window <= 0 or band <= 0 or vd_min < 0:
        raise FigureError(f"window {window:g} s, band {band:g}, vd_min {vd_min:g} V: "
                          "window and band must be positive")
    if abs(vd_op) < vd_min:
        raise FigureError(f"abs(vd_op) = {abs(vd_op) * 1e3:.4g} mV is below "
                          f"{vd_min * 1e3:g} mV: no settling figure")
    t_end = t_rel + window
    if t_rel < t[0]:
        raise FigureError(f"release at {t_rel * 1e9:.4f} ns lies before the waveform's start "
                          f"{t[0] * 1e9:.4f} ns")
    if t[-1] < t_end:
        raise FigureError(f"the waveform ends at {t[-1] * 1e9:.4f} ns, before release + "
                          f"{window * 1e9:g} ns = {t_end * 1e9:.4f} ns")
    edge = band * abs(vd_op)
    inside = (t > t_rel) & (t < t_end)
    ts = np.concatenate(([t_rel], t[inside], [t_end]))
    err = np.interp(ts, t, vd) - vd_op
    if abs(err[-1]) > edge:
        raise FigureError(f"vd at release + {window * 1e9:g} ns is {(err[-1] + vd_op) * 1e3:.4f} mV, "
                          f"{abs(err[-1]) / abs(vd_op) * 100:.3f} % from vd_op = {vd_op * 1e3:.4f} mV, "
                          f"outside the {band * 100:g} % band")
    out = np.flatnonzero(np.abs(err) > edge)
    if out.size == 0:
        raise FigureError(f"vd stays within {band * 100:g} % of vd_op = {vd_op * 1e3:.4f} mV "
                          f"from release to release + {window * 1e9:g} ns: no crossing")
    k = int(out[-1])
    target = math.copysign(edge, err[k])
    t_x = ts[k] + (target - err[k]) * (ts[k + 1] - ts[k]) / (err[k + 1] - err[k])
    return float(t_x - t_rel)


def _stays_on(rising, t_rel, window, what):
    """pd must not rise again between a release and the end of its window."""
    for t_r in rising:
        if t_rel < t_r <= t_rel + window:
            raise FigureError(f"{what}: pd rises at {t_r * 1e9:.4f} ns, within release at "
                              f"{t_rel * 1e9:.4f} ns + {window * 1e9:g} ns")


def _edges(path, pd_high):
    t, (pd, vd) = read_wrdata(path, 2)
    falling = releases(t, pd, pd_high)
    rising = _crossings(t, pd, _level(pd_high))[1]
    return t, vd, falling, rising


def startup(path, vd_op, pd_high, window=WINDOW):
    """tsettle in seconds from a wrdata file 't pd t vd' holding exactly one release."""
    t, vd, falling, rising = _edges(path, pd_high)
    if len(falling) != 1:
        raise FigureError(f"{path}: {len(falling)} falling edges of pd, the startup bench "
                          "releases power-down once")
    _stays_on(rising, falling[0], window, str(path))
    return tsettle(t, vd, vd_op, falling[0], window=window)


def burst(path, vd_op, pd_high, count=BURSTS, window=WINDOW):
    """The list of count tsettle values in seconds, one per release, each within its own window
    (release to release + window), from a wrdata file 't pd t vd' holding exactly count releases."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise FigureError(f"burst count {count!r} is not a positive whole number")
    t, vd, falling, rising = _edges(path, pd_high)
    if len(falling) != count:
        raise FigureError(f"{path}: {len(falling)} falling edges of pd, want {count} bursts")
    values = []
    for k, t_rel in enumerate(falling):
        what = f"{path} burst {k + 1}"
        if k + 1 < count and t_rel + window >= falling[k + 1]:
            raise FigureError(f"{what}: its window to {(t_rel + window) * 1e9:.4f} ns reaches the "
                              f"next release at {falling[k + 1] * 1e9:.4f} ns")
        _stays_on(rising, t_rel, window, what)
        try:
            values.append(tsettle(t, vd, vd_op, t_rel, window=window))
        except FigureError as err:
            raise FigureError(f"{what} (release at {t_rel * 1e9:.4f} ns): {err}") from None
    return values


def worst(values):
    """(worst value, its 1-based burst number); the first of equal values."""
    k = int(np.argmax(values))
    return values[k], k + 1


def main(argv=None):
    parser = ErrorParser(prog="python3 -m euclay.measure.settle",
                         description="Table 2 startup/burst settling time from a wrdata file of "
                                     "v(pd) and vd = v(outp,outn).")
    parser.add_argument("file", help="wrdata output 't pd t vd' of the transient")
    parser.add_argument("--vd-op-mv", metavar="X", required=True,
                        help="v(outp,outn) of the .op at pd = 0, mV")
    parser.add_argument("--pd-high-v", metavar="Y", required=True, help="pd's high level, V")
    parser.add_argument("--bursts", metavar="N", help="number of releases (burst bench)")
    parser.add_argument("--prefix", default="", help="put before each printed name (rep_: the replica)")
    args = parser.parse_args(argv)
    if args.prefix and not args.prefix.replace("_", "a").isalnum():
        print(f"Error: --prefix {args.prefix!r} is not a name")
        return 2
    try:
        vd_op = number(args.vd_op_mv, "--vd-op-mv") * 1e-3
        pd_high = number(args.pd_high_v, "--pd-high-v")
        if args.bursts is None:
            lines = [("tsettle_ns", startup(args.file, vd_op, pd_high) * 1e9, "%.4f")]
        else:
            count = number(args.bursts, "--bursts")
            if count != int(count) or count < 1:
                raise FigureError(f"--bursts: {args.bursts!r} is not a positive whole number")
            values = burst(args.file, vd_op, pd_high, count=int(count))
            value, k = worst(values)
            lines = [(f"tsettle_b{n}_ns", v * 1e9, "%.4f") for n, v in enumerate(values, start=1)]
            lines += [("tsettle_worst_ns", value * 1e9, "%.4f"), ("worst_burst", k, "%d")]
    except FigureError as err:
        print(f"Error: {err}")
        return 1
    for name, value, form in lines:
        print(f"{args.prefix}{name} = {form % value}")
    return 0


def post(signoff_dir, bursts=None, wave=None, ref="vd_op_mv", prefix=""):
    """The startup (or, with bursts, the burst) bench's post: vd_op_mv and pd_high_v from
    SIGNOFF_DIR/run.log, the waveform from SIGNOFF_DIR/lpf4_startup.txt (lpf4_burst.txt).
    wave, ref and prefix name another waveform, its reference and its printed names' prefix."""
    try:
        folder = signoff_folder(signoff_dir)
        found = bench_figures(read_text(folder / "run.log"), [ref, "pd_high_v"])
    except FigureError as err:
        print(f"Error: {err}")
        return 1
    wave = folder / (wave or ("lpf4_startup.txt" if bursts is None else "lpf4_burst.txt"))
    args = [str(wave), "--vd-op-mv", repr(found[ref]), "--pd-high-v", repr(found["pd_high_v"])]
    if prefix:
        args += ["--prefix", prefix]
    if bursts is not None:
        args += ["--bursts", str(bursts)]
    return main(args)


def post_replica(signoff_dir, bursts=BURSTS):
    """The burst bench's replica: SIGNOFF_DIR/lpf4_burst_rep.txt against rep_op_mv, printed as
    rep_tsettle_bK_ns, rep_tsettle_worst_ns and rep_worst_burst."""
    return post(signoff_dir, bursts=bursts, wave="lpf4_burst_rep.txt", ref="rep_op_mv", prefix="rep_")


if __name__ == "__main__":
    sys.exit(main())
