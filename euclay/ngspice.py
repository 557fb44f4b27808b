"""Run a bench deck outside signoff, composed as signoff composes it: the corner's models (Table 1 of
the architecture), .temp, {vdd}, the cells' netlist, the deck with its own .include files read in,
parameters last (the last .param wins). Used by the characterisation for sizing (euclay.char) and
by the studies, which try sizes that have no schematic view yet. One thread a run; a list of runs
goes to a pool of workers, each in its own folder.

A run fails (FigureError) on an ngspice error line, a failed measure, a non-zero exit or a time-out;
its figures are every 'name = value' line that ngspice printed; a garbled one (a number cut short
too) or a cut last line fails it, and a name printed more than once is no figure: need() refuses it
(design review R18).
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess

from .measure.values import FigureError, printed_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
LIMITS = ROOT / "signoff" / "lpf4.limits.toml"
# lines that void a run: errors, a failed measure, a command ngspice does not know, a step too small,
# an aborted analysis, a file it cannot open, a parameter it cannot evaluate, a call with wrong pins
# (r3_cmc: the kit's .spiceinit names an osdi file the kit does not hold; ngspice goes on, kit notes)
BAD = re.compile(r"^\s*(Error|error:|Fatal)|meas\w*.*failed|failed!|no such command|Timestep too small|simulation\(s\) aborted|"
                 r"Unable to open|Undefined parameter|is not a valid|Too (few|many) parameters|Can't evaluate", re.I)


def table1(path=LIMITS):
    """Table 1 of the architecture as the locked limits file writes it: ({corner: (process, res, cap,
    vdd)}, temperatures of the binding rows). Read, not restated (design review R19)."""
    import tomllib
    try:
        doc = tomllib.loads(pathlib.Path(path).read_text())
        corners = {c["name"]: (c["process"], c["res"], c["cap"], float(c["vdd"])) for c in doc["corner"]}
        temps = tuple(int(t) for t in next(row for row in doc["spec"] if row["name"] == "fc")["at"]["temp"])
    except (OSError, KeyError, StopIteration, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path}: no readable Table 1 ({error!r})") from None
    if set(corners) != {"tt", "ss", "ff"} or not temps:
        raise FigureError(f"{path}: Table 1 has corners {sorted(corners)} and temperatures {temps}")
    return corners, temps


CORNERS, TEMPS = table1()
POINTS = [(c, t) for c in CORNERS for t in TEMPS]


def deck_lines(path, seen=(), force_vtune=None):
    """The deck with its own .include files read in (signoff does the same), less title and comments.
    force_vtune: the tuning loop's include is replaced by a fixed vtune (a study of the clamp ends)."""
    out = []
    for line in pathlib.Path(path).read_text().split("\n"):
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and m[1] == "tune.inc" and force_vtune is not None:
            out += [f"alter vvt dc = {force_vtune}", f"let vtune_v = {force_vtune}", "print vtune_v"]
        elif m and (pathlib.Path(path).parent / m[1]).exists():
            out += deck_lines(pathlib.Path(path).parent / m[1], seen + (path,))
        elif line.strip() and not line.lstrip().startswith("*") and line.strip().lower() != ".end":
            out.append(line)
    return out


def compose(bench, corner, temp, cells_text, params=None, mismatch=False, force_vtune=None):
    """The deck's text. mismatch: a seed (1 or more) of the kit's mismatch models, as signoff draws a
    sample; None or False for the plain models."""
    process, res, cap, vdd = CORNERS[corner]
    end = "_mismatch" if mismatch else ""
    path = ROOT / bench if "/" in bench else ROOT / "benches" / "lpf4" / f"{bench}.sp"
    lines = deck_lines(path, force_vtune=force_vtune)[1:]
    head = [f"* {bench} at {corner} {temp} C: composed by euclay.ngspice",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
            f".lib {MODELS}/cornerRES.lib res_{res}{end}",
            f".temp {temp}", ".include cells.spice"] + [f".option seed={int(mismatch)}"] * bool(mismatch)
    tail = [f".param vdd={vdd}"] + [f".param {k}={v}" for k, v in (params or {}).items()]
    return "\n".join(head + lines + tail + [".end"]) + "\n"


def run(folder, bench, corner, temp, cells_text, params=None, timeout=900, force_vtune=None, mismatch=False):
    """{name: value} of every 'name = value' line; fails on an ngspice error, a failed measure, or a
    garbled or cut figure line; a repeated name is left out (euclay.measure.values.printed_figures)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    (folder / ".spiceinit").write_text((PDK / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(compose(bench, corner, temp, cells_text, params, mismatch, force_vtune))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK.parent), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
               SIGNOFF_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FigureError(f"{folder}: ngspice ran past {timeout} s") from None
    except FileNotFoundError:
        raise FigureError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = [l for l in (done.stdout + done.stderr).split("\n") if BAD.search(l) and "r3_cmc" not in l]
    if bad or done.returncode:
        raise FigureError(f"{folder}: ngspice: {bad[:2] or done.returncode}")
    return printed_figures(done.stdout, f"{folder}: ngspice")


def need(values, names, what):
    """A run's figures (values, or the FigureError run_many returned) holding every one of names as a
    finite number printed once; FigureError naming what otherwise."""
    import math
    if isinstance(values, Exception):
        raise FigureError(f"{what}: {values}")
    twice = [name for name in names if name in getattr(values, "repeated", ())]
    if twice:
        raise FigureError(f"{what}: printed more than once: {', '.join(twice)}")
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise FigureError(f"{what}: not printed: {', '.join(missing)}")
    return values


def run_many(jobs, workers=None):
    """jobs: list of (key, kwargs for run); returns {key: values, or the FigureError that voids it}.
    The caller decides; an exception is never a figure."""
    workers = workers or max(1, (os.cpu_count() or 2) - 1)
    out = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run, **kw): key for key, kw in jobs}
        for fut in concurrent.futures.as_completed(futures):
            try:
                out[futures[fut]] = fut.result()
            except (FigureError, OSError, ValueError) as error:
                out[futures[fut]] = error
    return out
