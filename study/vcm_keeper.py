#!/usr/bin/env python3
"""The vcm keeper of lpf4: candidates against the vcm cell, their mismatch, the keeper in the filter and its operating points."""

import concurrent.futures
import contextlib
import datetime
import io
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from euclay.blocks.lpf4.bench import runner  # noqa: E402
from euclay.blocks.lpf4.keeper import KEEPER, KEEPER_DIV  # noqa: E402
from euclay.blocks.lpf4.netlist import lpf4_spice  # noqa: E402
from euclay.blocks.lpf4.sizes import load_sizes  # noqa: E402
from euclay.measure import settle  # noqa: E402
from euclay.measure.values import FigureError, printed_figures  # noqa: E402
from euclay.ngspice import need  # noqa: E402

WORK = ROOT / "study" / "work" / "vcm_keeper"
OUT = ROOT / "study" / "results" / "vcm_keeper.md"
FILTER_DECK = "study/keeper_pd.sp"
SWEEP_DECK = "study/keeper_sweep.sp"
# vtune where the ac bench's loop settles (the lpf4 sign-off run of 2026-12-24, values.csv)
VTUNE = {("tt", -40): 1.15949, ("tt", 27): 1.14864, ("tt", 125): 1.14813,
         ("ss", -40): 1.29125, ("ss", 27): 1.2936, ("ss", 125): 1.29996,
         ("ff", -40): 1.02509, ("ff", 27): 1.00488, ("ff", 125): 1.00004}
SEEDS = range(1, 31)
OFFSET_MV = (-8, -4, 0, 4, 8, 12)
OPTIONS = ("", ".option itl1=1000", ".option itl1=5000", ".option rshunt=1e9", ".option gmin=1e-9", ".option klu",
           ".option pivtol=1e-20 pivrel=1e-6")
INNER_UM = 0.18     # an inner node's diffusion between two gates of a stack, per side
TOLERANCE_POINTS = (("ff", -40), ("tt", 27), ("ss", -40), ("ff", 125))
GMIN = "Starting dynamic gmin stepping"
SOURCE = "Starting source stepping"
ITL1 = ".option itl1=200"   # twice ngspice's default limit of Newton iterations for an operating point
# the keeper before this study (commit 0b14139): per stack (L, NMOS W, PMOS W) of two strings of 16,
# every gate on out, over a footer copy of two NMOS w 0.8 um l 0.13 um
FORMER = {"sig": (0.2, 0.74, 1.76), "self": (0.135, 0.49, 1.17)}
FORMER_FOOT = (0.8, 0.13)


def nmos(name, d, g, s, b, w, l):
    return f"X{name} {d} {g} {s} {b} sg13_lv_nmos w={w:g}u l={l:g}u ng=1 m=1"


def pmos(name, d, g, s, b, w, l):
    return f"X{name} {d} {g} {s} {b} sg13_lv_pmos w={w:g}u l={l:g}u ng=1 m=1"


def divider(w, l, ground="vss"):
    """Two diode-connected PMOS of one size, vt to out and out to ground, each bulk on its source."""
    return [pmos("t", "out", "out", "vt", "vt", w, l), pmos("b", ground, ground, "out", "out", w, l)]


def strings(stacks, ground="vss"):
    """Per stack (k, L, NMOS W, PMOS W): k NMOS from out down to ground, k PMOS from vt down to out, gates on out."""
    lines = []
    for s, (k, l, wn, wp) in enumerate(stacks):
        nets = ["out"] + [f"n{s}_{j}" for j in range(1, k)] + [ground]
        lines += [nmos(f"n{s}_{j}", nets[j], "out", nets[j + 1], "vss", wn, l) for j in range(k)]
        nets = ["out"] + [f"p{s}_{j}" for j in range(1, k)] + ["vt"]
        lines += [pmos(f"p{s}_{j}", nets[j], "out", nets[j + 1], "vt", wp, l) for j in range(k)]
    return lines


def foot_copy(w, l):
    """Two NMOS from vsl_k down to vss, gates on vdd: the footer copy."""
    return [nmos("f1", "vsl_k", "vdd", "vf", "vss", w, l), nmos("f2", "vf", "vdd", "vss", "vss", w, l)]


def former(ground="vss"):
    body = strings([(16, l, wn, wp) for l, wn, wp in FORMER.values()], ground)
    return body + (foot_copy(*FORMER_FOOT) if ground == "vsl_k" else [])


def subckt(name, body):
    return [f".subckt {name} out vt vdd vss"] + body + [".ends"]


def candidates(sizes):
    """Each candidate's devices on ports out vt vdd vss, sinking into vss."""
    div = sizes["device"][KEEPER_DIV]
    return {
        f"divider, PMOS {div['w_um']:g} / {div['l_um']:g} (committed)": divider(div["w_um"], div["l_um"]),
        "divider, PMOS 0.6 / 6": divider(0.6, 6.0),
        "divider, PMOS 0.8 / 6": divider(0.8, 6.0),
        "divider, PMOS 0.6 / 8": divider(0.6, 8.0),
        "strings of 16, sig + self (the former keeper)": former(),
        "strings of 3, L 0.13, narrow": strings([(3, 0.13, 0.2, 0.3), (3, 0.13, 0.3, 0.4)]),
        "one inverter, L 8, NMOS 0.3 / PMOS 2.6": [nmos("n", "out", "out", "vss", "vss", 0.3, 8.0),
                                                   pmos("p", "out", "out", "vt", "vt", 2.6, 8.0)],
    }


def logged(folder):
    """The run's log: how many operating points of it stepped gmin, and how many stepped the sources."""
    log = (pathlib.Path(folder) / "run.log").read_text()
    return log.count(GMIN), log.count(SOURCE), log


def alone(sizes, cands, run):
    """Each candidate on its own supply beside the vcm cell (vsl on ground) at the nine points, each
    alone at the nine points (does its first Newton solve converge?), and its output over SEEDS
    mismatch samples at tt 27 C."""
    cells = [lpf4_spice(sizes)]
    deck = ["keeper study", "Vvt vt 0 1.15", "Vvc vt vtc 0", "Xvc vcm vcm vcm vcm vtc 0 0 gm_cell_vcm", "Vdd vdd 0 1.2"]
    for i, body in enumerate(cands.values()):
        cells += subckt(f"kp{i}", body)
        deck += [f"Vk{i} vt vt{i} 0", f"Xk{i} k{i} vt{i} vdd 0 kp{i}"]
    control = [".control", "set num_threads=1", "alter vvt dc = VTUNE", "op", "let vcm_v = v(vcm)", "print vcm_v"]
    for i in range(len(cands)):
        control += [f"let d{i}_mv = (v(k{i}) - v(vcm))*1e3", f"let i{i}_na = i(vk{i})*1e9", f"print d{i}_mv i{i}_na"]
    WORK.mkdir(parents=True, exist_ok=True)
    cells_text = "\n".join(cells) + "\n"
    jobs = []
    for (corner, temp), vt in VTUNE.items():
        path = WORK / f"side_{corner}_{temp}.sp"
        path.write_text("\n".join(deck + control + [".endc", ".end"]).replace("VTUNE", repr(vt)) + "\n")
        jobs.append((("side", corner, temp), dict(folder=WORK / f"side_{corner}_{temp}", bench=str(path), corner=corner,
                                                   temp=temp, cells_text=cells_text)))
        for i in range(len(cands)):
            path = WORK / f"alone_{i}_{corner}_{temp}.sp"
            path.write_text(f"keeper alone\nVvt vt 0 {vt}\nVdd vdd 0 1.2\nXk out vt vdd 0 kp{i}\n"
                            ".control\nop\nlet vo = v(out)\nprint vo\n.endc\n.end\n")
            jobs.append((("alone", i, corner, temp), dict(folder=WORK / f"alone_{i}_{corner}_{temp}", bench=str(path),
                                                           corner=corner, temp=temp, cells_text=cells_text)))
    path = WORK / "mc.sp"
    path.write_text("\n".join(["keeper mismatch", f"Vvt vt 0 {VTUNE[('tt', 27)]}", "Vdd vdd 0 1.2"]
                              + [f"Xk{i} k{i} vt vdd 0 kp{i}" for i in range(len(cands))]
                              + [".control", "set num_threads=1", "op"]
                              + [f"let o{i}_mv = v(k{i})*1e3\nprint o{i}_mv" for i in range(len(cands))] + [".endc", ".end"]) + "\n")
    jobs += [(("mc", seed), dict(folder=WORK / f"mc_{seed}", bench=str(path), corner="tt", temp=27, cells_text=cells_text,
                                 mismatch=seed)) for seed in SEEDS]
    runs = run.run_many(jobs, workers=6)
    rows = {}
    for i, name in enumerate(cands):
        d = np.array([need(runs[("side", c, t)], [f"d{i}_mv"], f"{name} at {c} {t}")[f"d{i}_mv"] for c, t in VTUNE])
        cur = np.array([abs(runs[("side", c, t)][f"i{i}_na"]) for c, t in VTUNE])
        stepped = 0
        for c, t in VTUNE:
            need(runs[("alone", i, c, t)], ["vo"], f"{name} alone at {c} {t}")
            stepped += logged(WORK / f"alone_{i}_{c}_{t}")[0] > 0
        out = np.array([need(runs[("mc", s)], [f"o{i}_mv"], f"{name}, seed {s}")[f"o{i}_mv"] for s in SEEDS])
        rows[name] = (d, cur, stepped, out.std(ddof=1))
    vcm = {p: runs[("side",) + p]["vcm_v"] for p in VTUNE}
    return rows, vcm


def keeper_swapped(sizes, body):
    """lpf4's netlist with the keeper's subcircuit replaced by body."""
    base = re.sub(rf"(\* [^\n]*\n)?\.subckt {KEEPER} .*?\.ends[^\n]*\n", "", lpf4_spice(sizes), flags=re.S)
    if base == lpf4_spice(sizes):
        raise FigureError(f"no .subckt {KEEPER} in lpf4_spice")
    return "\n".join(subckt(KEEPER, body)) + "\n" + base


def timed_runs(run, jobs):
    """run.run over jobs on six threads: {key: (values, seconds)}; a failed run raises."""
    def one(kw):
        t0 = time.monotonic()
        values = run.run(**kw)
        return values, time.monotonic() - t0

    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        futures = {pool.submit(one, kw): key for key, kw in jobs}
        return {futures[fut]: fut.result() for fut in concurrent.futures.as_completed(futures)}


def in_filter(sizes, run):
    """The filter at the nine points with the committed keeper (on the footer copy), the same divider
    on vss, a smaller divider, the former keeper and a short-string keeper: the vcm pin in power-down
    minus its level when on, ipd, and how many operating points of the deck stepped gmin."""
    div = sizes["device"][KEEPER_DIV]
    foot = sizes["device"]["keep_foot"]
    variants = {
        "divider on the footer copy (committed)": lpf4_spice(sizes),
        "the same divider on vss": keeper_swapped(sizes, divider(div["w_um"], div["l_um"])),
        "divider, PMOS 0.6 / 6, on the footer copy": keeper_swapped(
            sizes, divider(0.6, 6.0, "vsl_k") + foot_copy(foot["w_um"], foot["l_um"])),
        "strings of 16 on their footer copy (the former keeper)": keeper_swapped(sizes, former("vsl_k")),
        "strings of 3, L 0.13, narrow, on vss": keeper_swapped(sizes, strings([(3, 0.13, 0.2, 0.3), (3, 0.13, 0.3, 0.4)])),
    }
    jobs = [((name, c, t), dict(folder=WORK / f"filter_{i}_{c}_{t}", bench=FILTER_DECK, corner=c, temp=t, cells_text=text))
            for i, (name, text) in enumerate(variants.items()) for c, t in VTUNE]
    out = {}
    for key, (values, seconds) in timed_runs(run, jobs).items():
        values = need(values, ["dvcm_mv", "ipd_ua", "vsl_on_mv"], f"{key}")
        i = list(variants).index(key[0])
        gmin, _, _ = logged(WORK / f"filter_{i}_{key[1]}_{key[2]}")
        out[key] = (values["dvcm_mv"], values["ipd_ua"], values["vsl_on_mv"], gmin, seconds)
    return variants, out


def sweep(sizes, run):
    """The filter with the committed keeper, the same with ITL1, and with the former keeper at the
    nine points, an operating point at each vtune of the sweep deck with pd = 0 and again with
    pd = vdd: how many ops ran, stepped gmin or the sources, their Newton iterations all told, and
    the run's time."""
    variants = {"committed keeper": lpf4_spice(sizes),
                f"committed keeper, {ITL1}": f"{ITL1}\n" + lpf4_spice(sizes),
                "former keeper": keeper_swapped(sizes, former("vsl_k"))}
    jobs = [((name, c, t), dict(folder=WORK / f"sweep_{i}_{c}_{t}", bench=SWEEP_DECK, corner=c, temp=t, cells_text=text))
            for i, (name, text) in enumerate(variants.items()) for c, t in VTUNE]
    out = {}
    for key, (values, seconds) in timed_runs(run, jobs).items():
        values = need(values, ["sweep_ops"], f"sweep {key}")
        i = list(variants).index(key[0])
        gmin, source, log = logged(WORK / f"sweep_{i}_{key[1]}_{key[2]}")
        iterations = re.search(r"Total iterations\s*=\s*(\d+)", log)
        if iterations is None:
            raise FigureError(f"sweep {key}: no iteration count in the log")
        out[key] = (int(values["sweep_ops"]), gmin, source, int(iterations[1]), seconds)
    return variants, out


def solver_options(run):
    """The former keeper's strings alone at tt 27 C under each of OPTIONS, and once with the stacks'
    inner junctions as a shared-diffusion layout would have them: did the first Newton solve
    converge, and in how many iterations all told."""
    plain = "\n".join(subckt("kp", former())) + "\n"
    shared = re.sub(r"^(X[np]\d+_\d+ .* w=([\d.]+)u l=[\d.]+u ng=1 m=1)$",
                    lambda m: f"{m[1]} as={float(m[2]) * INNER_UM:g}p ad={float(m[2]) * INNER_UM:g}p ps={INNER_UM:g}u pd={INNER_UM:g}u",
                    plain, flags=re.M)
    cases = [(option, plain) for option in OPTIONS] + [("inner junctions of a shared diffusion", shared)]
    jobs = []
    for i, (option, cells) in enumerate(cases):
        path = WORK / f"options_{i}.sp"
        line = option if option.startswith(".option") else ""
        path.write_text(f"strings of 16 alone\nVvt vt 0 {VTUNE[('tt', 27)]}\nVdd vdd 0 1.2\nXk out vt vdd 0 kp\n{line}\n"
                        ".control\nop\nlet vo = v(out)\nprint vo\nrusage totiter\n.endc\n.end\n")
        jobs.append((i, dict(folder=WORK / f"options_{i}", bench=str(path), corner="tt", temp=27, cells_text=cells)))
    runs = run.run_many(jobs, workers=6)
    out = []
    for i, (option, _) in enumerate(cases):
        need(runs[i], ["vo"], f"strings of 16 alone, {option}")
        gmin, _, log = logged(WORK / f"options_{i}")
        iterations = re.search(r"Total iterations\s*=\s*(\d+)", log)
        if iterations is None:
            raise FigureError(f"strings of 16 alone, {option}: no iteration count in the log")
        out.append((option or "none", "gmin stepping" if gmin else "Newton", int(iterations[1])))
    return out


def tolerance(sizes, run):
    """The startup bench with a source in series with the keeper's output, so that the pin sits
    OFFSET_MV away from the keeper's level while off: tsettle at the points where start-up is
    tightest."""
    text = lpf4_spice(sizes)
    jobs = []
    for offset in OFFSET_MV:
        shifted = re.sub(rf"^Xkp vcm (.*) {KEEPER}$", rf"Xkp vcmk \1 {KEEPER}\nVoff vcm vcmk dc {offset / 1000}", text, flags=re.M)
        if shifted == text:
            raise FigureError("the keeper's instance line is not where the study looks for it")
        jobs += [((offset, c, t), dict(folder=WORK / f"tol_{offset}_{c}_{t}", bench="startup", corner=c, temp=t,
                                        cells_text=shifted, timeout=3600)) for c, t in TOLERANCE_POINTS]
    runs = run.run_many(jobs, workers=6)
    out = {}
    for key in runs:
        need(runs[key], ["vd_op_mv"], f"startup with the pin offset {key}")
        found = io.StringIO()
        with contextlib.redirect_stdout(found):
            rc = settle.post(str(WORK / f"tol_{key[0]}_{key[1]}_{key[2]}"))
        values = printed_figures(found.getvalue(), f"startup post {key}")
        if rc:
            raise FigureError(f"startup post {key}: {found.getvalue().strip()}")
        out[key] = need(values, ["tsettle_ns"], f"startup post {key}")["tsettle_ns"]
    return out


def table_lines(name, figures, points, fields):
    """Table lines of one variant: per (label, index, format) of fields, the figure at that index of
    figures[(name, corner, temp)] at each point; the first line carries the variant's name."""
    return [f"| {name + ': ' if j == 0 else ''}{label} | " + " | ".join(format(figures[(name, c, t)][i], fmt) for c, t in points) + " |"
            for j, (label, i, fmt) in enumerate(fields)]


def main():
    sizes = load_sizes()
    run = runner()
    cands = candidates(sizes)
    rows, vcm = alone(sizes, cands, run)
    variants, filt = in_filter(sizes, run)
    swept, ops = sweep(sizes, run)
    tol = tolerance(sizes, run)
    options = solver_options(run)
    points = list(VTUNE)
    head = " | ".join(f"{c} {t}" for c, t in points)
    text = [f"Generated by `python3 study/vcm_keeper.py` on {datetime.date.today()}; do not edit by hand.", "",
            "# The vcm keeper", "",
            "## Candidates beside the vcm cell", "",
            "Each candidate's output minus the vcm cell's output (mV), the vcm cell of the committed sizes with",
            "vsl on ground, at the vtune of the ac bench's loop, each candidate on its own supply and sinking",
            "into ground. 'gmin' counts the points (of nine) at which ngspice's first Newton solve of the",
            "candidate alone failed and fell back to gmin stepping. 'sigma' is the standard deviation of its",
            f"output over {len(SEEDS)} mismatch samples at tt 27 C (seeds 1 to 30). A divider is two",
            "diode-connected PMOS of the size named (W / L, um) in series from vtune to ground.", "",
            f"| keeper | spread | {head} | largest current (nA) | current at tt 27 C (nA) | gmin | sigma (mV) |",
            "|---|---|" + "---|" * len(points) + "---|---|---|---|"]
    for name, (d, cur, stepped, sigma) in rows.items():
        text.append(f"| {name} | {d.max() - d.min():.1f} | " + " | ".join(f"{x:+.1f}" for x in d)
                    + f" | {cur.max():.0f} | {cur[points.index(('tt', 27))]:.0f} | {stepped} | {sigma:.2f} |")
    text += ["", "vcm cell output (V): " + ", ".join(f"{c} {t}: {vcm[(c, t)]:.4f}" for c, t in points), "",
             "vtune / 2 minus the vcm cell output (mV): "
             + ", ".join(f"{c} {t}: {(VTUNE[(c, t)] / 2 - vcm[(c, t)]) * 1e3:+.1f}" for c, t in points), "",
             "## The keeper in the filter", "",
             f"The deck {FILTER_DECK}: the tuning loop with pd = 0, an operating point, then pd = vdd and a",
             "second one. Per point: the vcm pin in power-down minus its level when on (mV), ipd (uA), the",
             "operating points of the deck that fell back to gmin stepping, and the run's time (s, one thread).", "",
             f"| keeper | {head} |", "|---|" + "---|" * len(points)]
    for name in variants:
        text += table_lines(name, filt, points, (("dvcm (mV)", 0, "+.2f"), ("ipd (uA)", 1, ".3f"), ("gmin stepping", 3, ""),
                                          ("time (s)", 4, ".1f")))
    text += ["", "vsl when on (mV): " + ", ".join(f"{c} {t}: {filt[(next(iter(variants)), c, t)][2]:.2f}" for c, t in points)]
    text += ["", "## Operating points over vtune", "",
             f"The deck {SWEEP_DECK}: an operating point at each vtune from 0.95 V to 1.30 V in steps of",
             "10 mV, first with pd = 0, then with pd = vdd. Per point: the ops run, those that stepped gmin,",
             "those that stepped the sources, the Newton iterations of the whole run, and its time (s, one",
             f"thread). The second keeper's row is the same netlist under {ITL1}.", "",
             f"| keeper | {head} |", "|---|" + "---|" * len(points)]
    for name in swept:
        text += table_lines(name, ops, points, (("ops", 0, ""), ("gmin stepping", 1, ""), ("source stepping", 2, ""),
                                         ("iterations", 3, ""), ("time (s)", 4, ".1f")))
    text += ["", "## Start-up against the pin's level while off", "",
             "The startup bench with a source in series with the keeper's output, so that the pin sits the",
             "given offset above (+) or below (-) the committed keeper's level while off; tsettle (ns, the",
             "row's limit is 100 ns) at the points where start-up is tightest.", "",
             "| offset (mV) | " + " | ".join(f"{c} {t}" for c, t in TOLERANCE_POINTS) + " |",
             "|---|" + "---|" * len(TOLERANCE_POINTS)]
    for offset in OFFSET_MV:
        text.append(f"| {offset:+d} | " + " | ".join(f"{tol[(offset, c, t)]:.1f}" for c, t in TOLERANCE_POINTS) + " |")
    text += ["", "## Solver options for the former keeper", "",
             "The former keeper's strings alone at tt 27 C: whether ngspice's first Newton solve converged",
             "under each option, and the iterations of the whole op.", "",
             "| option | first solve | iterations |", "|---|---|---|"]
    text += [f"| {option} | {outcome} | {count} |" for option, outcome, count in options]
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FigureError as err:
        print(f"Error: {err}")
        sys.exit(1)
