"""The reader of transient waveforms that ngspice's wrdata writes."""

import numpy as np

from .values import FigureError, number, read_text


def trace(x, y, what, xname="time", ydtype=float, min_points=2):
    """(x, y) as two equal finite 1-D numpy arrays, x increasing strictly, at least min_points
    points; FigureError naming what otherwise. The one check of every measurement's input arrays
    (settle, fft, butter)."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=ydtype)
    except (TypeError, ValueError) as err:
        raise FigureError(f"{what} is not numeric: {err}") from None
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise FigureError(f"{xname} {x.shape} and {what} {y.shape} are not two equal 1-D arrays")
    if x.size < min_points:
        raise FigureError(f"{what} holds {x.size} points, fewer than {min_points}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FigureError(f"{what} holds a non-finite value")
    if not np.all(np.diff(x) > 0):
        i = int(np.argmin(np.diff(x) > 0))
        raise FigureError(f"{xname} values do not increase at point {i + 1} ({x[i]:g} then {x[i + 1]:g})")
    return x, y


def read_wrdata(path, nvec):
    """(t, [v1, ..., v_nvec]) as numpy arrays from a wrdata file of nvec real vectors."""
    if isinstance(nvec, bool) or not isinstance(nvec, int) or nvec < 1:
        raise FigureError(f"{path}: asked for {nvec!r} vectors")
    text = read_text(path)
    rows = []
    for n, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            raise FigureError(f"{path} line {n}: blank (wrdata writes none; two runs in one file?)")
        if len(fields) != 2 * nvec:
            raise FigureError(f"{path} line {n}: {len(fields)} fields, want {2 * nvec} (time and value of {nvec} vectors)")
        rows.append([number(field, f"{path} line {n}") for field in fields])
    if len(rows) < 2:
        raise FigureError(f"{path}: {len(rows)} time points")
    data = np.array(rows)
    t = data[:, 0]
    for k in range(1, nvec):
        if not np.allclose(data[:, 2 * k], t, rtol=1e-9, atol=1e-18):
            raise FigureError(f"{path}: the time column of vector {k + 1} differs from the first")
    if not np.all(np.diff(t) > 0):
        i = int(np.argmin(np.diff(t) > 0))
        raise FigureError(f"{path}: time does not increase at line {i + 2} ({t[i]:g} then {t[i + 1]:g} s)")
    return t, [data[:, 2 * k + 1] for k in range(nvec)]


def write_wrdata(path, t, vectors):
    """The same format, for test cases written by the project (tests/cases/)."""
    t = np.asarray(t, dtype=float)
    cols = []
    for v in vectors:
        cols += [t, np.asarray(v, dtype=float)]
    data = np.column_stack(cols)
    with open(path, "w") as out:
        for row in data:
            out.write(" " + " ".join(f"{x: .8e}" for x in row) + "\n")
