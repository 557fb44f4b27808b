#!/usr/bin/env python3
"""Check of each transient bench's time step against a run at a tenth of it, on the extracted layout."""

import argparse
import datetime
import importlib.util
import math
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from euclay.blocks.lpf4.bench import runner  # noqa: E402
from euclay.measure import fft, settle  # noqa: E402
from euclay.measure.wave import read_wrdata  # noqa: E402
from euclay.measure.values import FigureError, number  # noqa: E402

BENCHES = ROOT / "benches" / "lpf4"
CELLS = ROOT / "build" / "signoff" / "lpf4" / "netlists" / "lpf4.spice"
WORK = ROOT / "study" / "work" / "steps"
OUT = BENCHES / "steps.md"

# largest difference from the tenth-step run that a bench's step may leave
TOLERANCE = {"tsettle_ns": (0.1, "ns"), "tsettle_worst_ns": (0.1, "ns"), "rep_tsettle_worst_ns": (0.1, "ns"),
             "ipd_ua": (0.01, "uA"), "thd_db": (0.1, "dB"), "im3_dbc": (0.1, "dB")}


def startup_figures(folder, values):
    return {"tsettle_ns": settle.startup(folder / "lpf4_startup.txt", values["vd_op_mv"] * 1e-3, values["pd_high_v"]) * 1e9}


def burst_figures(folder, values):
    tb = settle.burst(folder / "lpf4_burst.txt", values["vd_op_mv"] * 1e-3, values["pd_high_v"])
    rep = settle.burst(folder / "lpf4_burst_rep.txt", values["rep_op_mv"] * 1e-3, values["pd_high_v"])
    return {"tsettle_worst_ns": max(tb) * 1e9, "rep_tsettle_worst_ns": max(rep) * 1e9, "ipd_ua": values["ipd_ua"]}


def thd_figures(folder, values):
    t, (v,) = read_wrdata(folder / "lpf4_thd.txt", 1)
    return {"thd_db": fft.thd_db(t, v, 20e6)}


def im3_figures(folder, values):
    t, (v,) = read_wrdata(folder / "lpf4_im3.txt", 1)
    step = 4.375e6
    return {"im3_dbc": fft.im3_dbc(t, v, 100e6 - 2 * step, 100e6 - 4 * step)}


# bench: its figures from a run folder and the deck's printed values
CHECKS = {"startup": startup_figures, "burst": burst_figures, "thd": thd_figures, "im3": im3_figures}
TRAN = re.compile(r"^([ \t]*tran[ \t]+)(\S+)([ \t]+)(\S+)([ \t]+)(\S+)([ \t]+)(\S+)[ \t]*$", re.M)
GUIDE = re.compile(r"(?m)^\.include (\w+)_guide\.inc\s*$")


def make_guides(folder=BENCHES):
    """benches/lpf4/make_guides.py as a module: its SPANS name each guide's steps."""
    path = pathlib.Path(folder) / "make_guides.py"
    if not path.is_file():
        raise FigureError(f"{path}: missing, so the guides' steps are unknown")
    spec = importlib.util.spec_from_file_location("make_guides", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spans_text(spans, scale=1.0):
    return ", ".join(f"{step * scale:g}n to {end:g} ns" for step, end in spans)


def finer(text, spans=None):
    """(the deck with its one tran line's maximum step divided by ten and its step guide, if any,
    swapped for the guide's tenth; the step as written; the tenth)."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise FigureError(f"{len(lines)} 'tran TSTEP TSTOP TSTART TMAX' lines, want one")
    m = TRAN.search(text)
    tmax = m[8]
    if not tmax.endswith("n"):
        raise FigureError(f"tran maximum step {tmax!r} is not written in ns")
    value = number(tmax[:-1], "tmax")
    if not (math.isfinite(value) and value > 0):
        raise FigureError(f"tran maximum step {tmax!r} is not a positive step")
    fine = f"{value / 10:g}n"
    text = text[:m.start(8)] + fine + text[m.end(8):]
    guides = GUIDE.findall(text)
    if len(guides) > 1:
        raise FigureError(f"{len(guides)} step guides, want one at most")
    if guides:
        if not spans:
            raise FigureError("the deck includes a step guide, but its spans are not known")
        name = guides[0]
        text = GUIDE.sub(f".include {name}_guide_fine.inc", text)
        tmax = f"{tmax} ({spans_text(spans)} after release)"
        fine = f"{fine} ({spans_text(spans, 0.1)} after release)"
    return text, tmax, fine


def judge(got):
    """Table rows of {bench: {kind: {figure: value}}} and the figures whose difference is past its
    tolerance."""
    rows, past = [], []
    for bench, kinds in got.items():
        for name, base in kinds["step"].items():
            if name not in TOLERANCE:
                raise FigureError(f"{bench}: {name} has no tolerance")
            limit, unit = TOLERANCE[name]
            fine = kinds["tenth"][name]
            diff = base - fine
            if not (math.isfinite(diff) and abs(diff) <= limit):
                past.append(f"{bench} {name}: {base:.6g} against {fine:.6g} at a tenth of the step, "
                            f"more than {limit:g} {unit} apart")
            rows.append((bench, name, base, fine, diff, limit, unit))
    return rows, past


def document(rows, steps, cells, when):
    table = ["| bench | figure | step | value | step / 10 | value | difference | tolerance |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, name, base, fine, diff, limit, unit in rows:
        table.append(f"| {bench} | {name} | {steps[bench][0]} | {base:.4f} | {steps[bench][1]} | {fine:.4f} "
                     f"| {diff:+.4f} | {limit:g} {unit} |")
    text = [f"Generated by `python3 study/step_check.py` on {when}; do not edit by hand.", "",
            "# Step sizes of the lpf4 transient benches", "",
            f"Each transient bench is run once at tt 27 C on the extracted layout ({cells}) as committed,",
            "and once with its maximum step divided by ten, and its step guide's steps too (a second",
            "simulation, architecture Table 6). A difference past the tolerance fails the check.", ""] + table
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="each transient bench of lpf4 against a run at a tenth of its step")
    parser.add_argument("--cells", default=str(CELLS), help="the lpf4 netlist (default: the sign-off extraction)")
    parser.add_argument("--out", default=str(OUT), help="the table written (default: benches/lpf4/steps.md)")
    parser.add_argument("--work", default=str(WORK), help="the run folders")
    parser.add_argument("--workers", type=int, default=4, help="simulations at a time, one core each")
    args = parser.parse_args(argv)
    cells_path = pathlib.Path(args.cells)
    if not cells_path.is_file():
        raise FigureError(f"{cells_path}: no lpf4 netlist; `signoff run signoff/lpf4.toml` extracts it")
    cells = cells_path.read_text()
    if not re.search(r"(?im)^\.subckt\s+lpf4\s", cells):
        raise FigureError(f"{cells_path}: holds no .subckt lpf4")
    if args.workers < 1:
        raise FigureError(f"--workers {args.workers}: want at least one")
    spans = make_guides().SPANS
    work = pathlib.Path(args.work)
    jobs, steps = [], {}
    for bench in CHECKS:
        text = (BENCHES / f"{bench}.sp").read_text()
        fine_text, coarse, fine = finer(text, spans)
        steps[bench] = (coarse, fine)
        for kind, deck_text in (("tenth", fine_text), ("step", text)):
            deck_dir = work / f"{bench}_{kind}" / "deck"
            deck_dir.mkdir(parents=True, exist_ok=True)
            for inc in BENCHES.glob("*.inc"):
                shutil.copy(inc, deck_dir / inc.name)
            (deck_dir / f"{bench}.sp").write_text(deck_text)
            jobs.append(((bench, kind), dict(folder=work / f"{bench}_{kind}" / "run", bench=str(deck_dir / f"{bench}.sp"),
                                             corner="tt", temp=27, cells_text=cells, timeout=4 * 3600)))
    # the tenth-step runs are the long ones: they go first
    jobs.sort(key=lambda job: job[0][1] != "tenth")
    runs = runner().run_many(jobs, workers=args.workers)
    got = {}
    for bench, measure in CHECKS.items():
        got[bench] = {}
        for kind in ("step", "tenth"):
            values = runs[(bench, kind)]
            if isinstance(values, Exception):
                raise FigureError(f"{bench} ({kind}): {values}")
            got[bench][kind] = measure(work / f"{bench}_{kind}" / "run", values)
    rows, past = judge(got)
    try:
        shown = cells_path.resolve().relative_to(ROOT)
    except ValueError:
        shown = cells_path
    text = document(rows, steps, shown, datetime.date.today())
    pathlib.Path(args.out).write_text(text)
    print(text, end="")
    if past:
        print("Error: " + "; ".join(past))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FigureError as err:
        print(f"Error: {err}")
        sys.exit(1)
