"""A runner of bench decks outside signoff, composed as signoff composes them at the corners of a limits file."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

from . import tables
from .measure.values import FigureError, printed_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
# lines that void a run: errors, a failed measure, a command ngspice does not know, a step too small,
# an aborted analysis, a file it cannot open, a parameter it cannot evaluate, a call with wrong pins
# (r3_cmc: the kit's .spiceinit names an osdi file the kit does not hold; ngspice goes on, kit notes)
BAD = re.compile(r"^\s*(Error|error:|Fatal)|meas\w*.*failed|failed!|no such command|Timestep too small|simulation\(s\) aborted|"
                 r"Unable to open|Undefined parameter|is not a valid|Too (few|many) parameters|Can't evaluate", re.I)
INCLUDE = re.compile(r"\s*\.include\s+(\S+)", re.I)


def corners_of(path):
    """({corner: (process, res, cap, vdd)}, temperatures) of a limits file: every [[corner]] it holds,
    whatever its name, and every temperature a row is judged at (a row without at.temp at its
    corners' own)."""
    doc = tables.read(path, "the corners of a limits file", FigureError)
    try:
        found = {c["name"]: (c["process"], c["res"], c["cap"], float(c["vdd"])) for c in doc["corner"]}
        own = {int(c["temp"]) for c in doc["corner"]}
        temps = set().union(*({int(t) for t in row["at"]["temp"]} if "temp" in row.get("at", {}) else own
                              for row in doc.get("spec", [{}])))
    except (KeyError, TypeError, ValueError) as error:
        raise FigureError(f"{path}: no readable corners ({error!r})") from None
    if not found or not temps:
        raise FigureError(f"{path}: corners {sorted(found)} and temperatures {sorted(temps)}: nothing to run at")
    return found, tuple(sorted(temps))


def deck_lines(path, replace=None, seen=()):
    """The deck with its own .include files read in where they are, relative to the file that
    includes them, less comments, blank lines and .end: as signoff composes a deck. replace maps an
    include's name to the lines that stand in its place."""
    path = pathlib.Path(path)
    if path in seen:
        raise FigureError(f"{path}: included in itself ({' -> '.join(map(str, seen))})")
    out = []
    for line in path.read_text().split("\n"):
        m = INCLUDE.match(line)
        if m and replace and m[1] in replace:
            out += list(replace[m[1]])
        elif m and (path.parent / m[1]).exists():
            out += deck_lines(path.parent / m[1], replace, seen + (path,))
        elif line.strip() and not line.lstrip().startswith("*") and line.strip().lower() != ".end":
            out.append(line)
    return out


def need(values, names, what):
    """A run's figures (values, or the FigureError run_many returned) holding every one of names as a
    finite number printed once; FigureError naming what otherwise."""
    if isinstance(values, Exception):
        raise FigureError(f"{what}: {values}")
    twice = [name for name in names if name in getattr(values, "repeated", ())]
    if twice:
        raise FigureError(f"{what}: printed more than once: {', '.join(twice)}")
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise FigureError(f"{what}: not printed: {', '.join(missing)}")
    return values


class Runner:
    """Runs the decks of one bench folder at the corners and temperatures of one limits file."""

    def __init__(self, limits, benches):
        self.limits = pathlib.Path(limits)
        self.benches = pathlib.Path(benches)
        self.corners, self.temps = corners_of(self.limits)
        self.points = [(c, t) for c in self.corners for t in self.temps]

    def deck(self, bench):
        """A bench of the folder by name, or a deck by its path (relative to the repository)."""
        return ROOT / bench if "/" in bench else self.benches / f"{bench}.sp"

    def compose(self, bench, corner, temp, params=None, mismatch=False, replace=None):
        """The deck's text at a corner and temperature, the cells' netlist included as cells.spice and
        parameters last (the last .param wins). mismatch: a seed (1 or more) of the kit's mismatch
        models, as signoff draws a sample; None or False for the plain models."""
        if corner not in self.corners:
            raise FigureError(f"corner {corner!r} is not in {self.limits} ({', '.join(self.corners)})")
        process, res, cap, vdd = self.corners[corner]
        end = "_mismatch" if mismatch else ""
        lines = deck_lines(self.deck(bench), replace)[1:]
        head = [f"* {bench} at {corner} {temp} C: composed by euclay.ngspice",
                f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
                f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
                f".lib {MODELS}/cornerRES.lib res_{res}{end}",
                f".temp {temp}", ".include cells.spice"] + [f".option seed={int(mismatch)}"] * bool(mismatch)
        tail = [f".param vdd={vdd}"] + [f".param {k}={v}" for k, v in (params or {}).items()]
        return "\n".join(head + lines + tail + [".end"]) + "\n"

    def run(self, folder, bench, corner, temp, cells_text, params=None, timeout=900, mismatch=False, replace=None):
        """{name: value} of every 'name = value' line; fails on an ngspice error, a failed measure, or a
        garbled or cut figure line; a repeated name is left out (euclay.measure.values.printed_figures)."""
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(cells_text)
        (folder / ".spiceinit").write_text((PDK / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
        (folder / "deck.sp").write_text(self.compose(bench, corner, temp, params, mismatch, replace))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK.parent), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                   SIGNOFF_DIR=str(folder))
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FigureError(f"{folder}: ngspice ran past {timeout} s") from None
        except FileNotFoundError:
            raise FigureError("ngspice is not on PATH") from None
        (folder / "run.log").write_text(done.stdout + done.stderr)
        bad = [l for l in (done.stdout + done.stderr).split("\n") if BAD.search(l) and "r3_cmc" not in l]
        if bad or done.returncode:
            raise FigureError(f"{folder}: ngspice: {bad[:2] or done.returncode}")
        return printed_figures(done.stdout, f"{folder}: ngspice")

    def run_many(self, jobs, workers=None):
        """jobs: list of (key, keyword arguments of run); returns {key: values, or the FigureError that
        voids it}. The caller decides; an exception is never a figure."""
        workers = workers or max(1, (os.cpu_count() or 2) - 1)
        out = {}
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            futures = {pool.submit(self.run, **kw): key for key, kw in jobs}
            for fut in concurrent.futures.as_completed(futures):
                try:
                    out[futures[fut]] = fut.result()
                except (FigureError, OSError, ValueError) as error:
                    out[futures[fut]] = error
        return out
