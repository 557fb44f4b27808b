#!/usr/bin/env python3
"""Study of the cancellation inverters' gate length and of the cells in each Gm2, judged on the filter."""

import contextlib
import csv
import datetime
import hashlib
import math
import pathlib
import re
import shutil
import sys
import threading
import time

import numpy as np
from scipy import stats

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from euclay import tables, tech                       # noqa: E402
from euclay.blocks.gm_cell import gm_cell_spice       # noqa: E402
from euclay.blocks.lpf4 import char as echar          # noqa: E402
from euclay.blocks.lpf4 import netlist as lpf4        # noqa: E402
from euclay.blocks.lpf4 import sizing                 # noqa: E402
from euclay.blocks.lpf4.bench import runner           # noqa: E402
from euclay.blocks.lpf4.netlist import lpf4_spice     # noqa: E402
from euclay.blocks.lpf4.sizes import load_sizes       # noqa: E402
from euclay.ngspice import need as need_figures       # noqa: E402
from euclay.measure import butter                     # noqa: E402
from euclay.measure.values import FigureError         # noqa: E402

WORK = ROOT / "study" / "work" / "cancel"
RESULTS = ROOT / "study" / "results"
DESIGN = ROOT / "design" / "lpf4_design.toml"
CHAR_SRC = ROOT / "design" / "lpf4_char.toml"
CURRENT_SRC = ROOT / "design" / "lpf4_sizes.toml"
CHAR0 = WORK / "inputs" / "lpf4_char.toml"          # copies taken at the start: others may rewrite design/
CURRENT = WORK / "inputs" / "lpf4_sizes.toml"
GM_BENCH = "benches/gm_cell/gm.sp"
MAX_RUNS = 5            # ngspice runs at once (a sign-off run goes at the same time)
PASSES = 3              # char + sizing passes
CENTRE_ROUNDS = 3       # ws pairs tried at most
SEEDS = range(1, 31)    # mismatch samples
MC_POINT = ("tt", 27)
MC_CLAMP_POINTS = [("ss", 125), ("ff", 125)]   # the tuning loop rests at its clamps there
SIGNAL = {"l_um": 0.20, "nf_signal": 2, "wn_um": 1.85, "wp_um": 3.70}
LIMITS = {"fc": (180.0, 220.0), "butter_dev": 1.0, "noise": 600.0, "idd": 8.0, "vtune": (1.0, 1.3)}  # Table 2

# tag, l_self_um, l_cross_um, wc (cross-coupled NMOS finger, um), note
STYLES = [
    ("L200", 0.20, 0.20, 1.78, "the landed cell's kind (its ws was 1.56)"),
    ("L160", 0.16, 0.16, 1.05, ""),
    ("L130", 0.13, 0.13, 1.05, ""),
    ("L135_130", 0.135, 0.13, 1.05, "the design's style (ws 0.88 there)"),
    ("L330_300", 0.33, 0.30, 1.885, "longer cancellation devices"),
    ("L220_200", 0.22, 0.20, 1.42, ""),
]
CHOSEN = "L135_130"
M2_DESIGN = {1: 2, 2: 2}
M2_OTHERS = [{1: 1, 2: 1}, {1: 2, 2: 1}]
# (style, m2): every style at the design's M2, then the chosen style and L220_200 at the others
RUNS = [(tag, M2_DESIGN) for tag, *_ in STYLES] + [(tag, m2) for tag in (CHOSEN, "L220_200") for m2 in M2_OTHERS]

BENCH = runner()
_slots = threading.BoundedSemaphore(MAX_RUNS)
_unbounded_run = BENCH.run


def _bounded_run(*args, **kwargs):
    with _slots:
        return _unbounded_run(*args, **kwargs)


# the characterisation shares this runner, and run_many looks its run up on the instance
BENCH.run = _bounded_run


class Refused(Exception):
    """Sizing refused the candidate: its result, not a failure."""


def grid(x_um):
    return round(round(x_um * 1000 / tech.GRID) * tech.GRID / 1000, 3)


def rel(path):
    return str(pathlib.Path(path).relative_to(ROOT))


def m2_name(m2):
    return f"{m2[1]}/{m2[2]}"


def m2_dir(m2):
    return f"m{m2[1]}{m2[2]}"


@contextlib.contextmanager
def with_m2(m2):
    """Gm2 of section k as m2[k] unit cells, its V2 node m2[k] c_side: in this process only, put back after."""
    saved = (lpf4.INSTANCES, lpf4.NODE_MULT)
    lpf4.INSTANCES, lpf4.NODE_MULT = lpf4.instances(m2), {"s1b": m2[1], "s2b": m2[2]}
    try:
        yield
    finally:
        lpf4.INSTANCES, lpf4.NODE_MULT = saved


def check_m2(text, sizes, m2, what):
    """The netlist has m2[k] Gm2 cells in section k, the sizes table c_side(V2) = m2[k] c_side."""
    for k, node in ((1, "s1b"), (2, "s2b")):
        n = len(re.findall(rf"(?m)^Xs{k}g2[a-d]? ", text))
        if n != m2[k]:
            raise FigureError(f"{what}: {n} Gm2 cells in section {k} of the netlist, want {m2[k]}")
        ratio = sizes["node"][node]["c_side_f"] / sizes["filter"]["c_side_f"]
        if abs(ratio - m2[k]) > 1e-3:
            raise FigureError(f"{what}: c_side of {node} is {ratio:.4f} c_side, want {m2[k]}")


def need(res, key, names, folder):
    """The run's figures, or FigureError naming its folder."""
    return need_figures(res[key], names, rel(folder))


def style(l_self, l_cross, ws, wc):
    return dict(SIGNAL, l_self_um=l_self, l_cross_um=l_cross, nf_self=2, wn_self_um=ws, wp_self_um=grid(2 * ws),
                nf_cross=2, wn_cross_um=wc, wp_cross_um=grid(2 * wc))


# the cell

def gm_nine(cell, folder, vt):
    """gm bench on one cell at the nine points, each at its vtune: {point: {gres_rel, acm, ...}}."""
    text = gm_cell_spice(cell)
    jobs = [(p, dict(folder=folder / f"{p[0]}_{p[1]}", bench=GM_BENCH, corner=p[0], temp=p[1], cells_text=text,
                     params={"vtune": vt[p]})) for p in BENCH.points]
    res = BENCH.run_many(jobs, MAX_RUNS)
    return {p: need(res, p, ("gres_rel", "acm", "gm_ms"), folder / f"{p[0]}_{p[1]}") for p in BENCH.points}


def solve_ws(ws_a, ra, ws_b, rb):
    """ws on the grid (0.30..4.00 um) whose interpolated (max + min)/2 of g_res/Gm is nearest 0."""
    best = None
    for i in range(741):                          # 0.300 .. 4.000 um in 5 nm steps
        ws = round(0.3 + i * 0.005, 3)
        r = [ra[p] + (rb[p] - ra[p]) * (ws - ws_a) / (ws_b - ws_a) for p in BENCH.points]
        mid = (max(r) + min(r)) / 2
        if best is None or abs(mid) < abs(best[1]):
            best = (ws, mid)
    return best


def centre(tag, l_self, l_cross, wc, vt, log):
    ws_a, ws_b = grid(0.8 * wc), grid(0.9 * wc)
    tried = []
    for round_ in range(CENTRE_ROUNDS):
        r = {}
        for ws in (ws_a, ws_b):
            r[ws] = gm_nine(style(l_self, l_cross, ws, wc), WORK / tag / f"gm_ws{ws:.3f}", vt)
        tried += [ws_a, ws_b]
        ws, mid = solve_ws(ws_a, {p: v["gres_rel"] for p, v in r[ws_a].items()},
                           ws_b, {p: v["gres_rel"] for p, v in r[ws_b].items()})
        log(f"  {tag}: pair {ws_a:.3f}/{ws_b:.3f} -> ws {ws:.3f} (interpolated centre {mid:+.4f})")
        if min(ws_a, ws_b) - 0.02 <= ws <= max(ws_a, ws_b) + 0.02:
            break
        ws_a, ws_b = grid(ws - 0.025), grid(ws + 0.025)
    else:
        raise FigureError(f"{tag}: ws not bracketed in {CENTRE_ROUNDS} pairs ({tried})")
    folder = WORK / tag / f"gm_ws{ws:.3f}"
    got = gm_nine(style(l_self, l_cross, ws, wc), folder, vt)
    return cell_figures(got, folder) | {"ws": ws, "ws_tried": " ".join(f"{w:.3f}" for w in tried), "centre_interp": mid}


def cell_figures(got, folder):
    g = {p: v["gres_rel"] for p, v in got.items()}
    lo, hi = min(g, key=g.get), max(g, key=g.get)
    return {"gres_min": g[lo], "gres_min_at": f"{lo[0]} {lo[1]}", "gres_max": g[hi], "gres_max_at": f"{hi[0]} {hi[1]}",
            "gres_spread": g[hi] - g[lo], "gres_centre": (g[hi] + g[lo]) / 2, "acm_tt27": got["tt", 27]["acm"],
            "gm_runs": rel(folder)}


# the filter

def design_copy(folder, tag, l_self, l_cross, ws, wc):
    """The design file with the candidate's [cell] style; every other table unchanged."""
    text = DESIGN.read_text()
    head = text.index("\n[cell]\n")
    end = text.index("\n[", head + 1)
    block = text[head:end]
    values = {"l_self_um": l_self, "l_cross_um": l_cross, "wn_self_um": ws, "wp_self_um": grid(2 * ws),
              "wn_cross_um": wc, "wp_cross_um": grid(2 * wc)}
    for key, value in values.items():
        block, n = re.subn(rf"(?m)^{key} = \S+", f"{key} = {value}", block)
        if n != 1:
            raise FigureError(f"{rel(DESIGN)}: [cell] {key} found {n} times, want once")
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "design.toml"
    out.write_text(f"# Generated by study/cancel_study.py on {datetime.date.today()}: {rel(DESIGN)} with the [cell]\n"
                   f"# style of candidate {tag}; do not edit by hand.\n" + text[:head] + block + text[end:])
    return out


def size_pass(design, char_path, out):
    try:
        sizes = sizing.size(sizing.read_design(design), sizing.read_char(char_path))
    except (sizing.SizingError, tech.RuleError) as error:
        raise Refused(f"sizing from {rel(char_path)}: {error}") from None
    sizing.write(sizes, design, char_path, out)
    return sizes["filter"]


def pass_trend(scales):
    """The width scale over the passes: its steps in %, and whether they keep their sign."""
    steps = [b / a - 1 for a, b in zip(scales, scales[1:])]
    turns = sum(1 for a, b in zip(steps, steps[1:]) if a * b < 0)
    word = "monotone" if turns == 0 else ("alternates" if turns == len(steps) - 1 else f"turns {turns}x")
    return steps, word


def passes(folder, design, m2, log, what):
    char_path, scales = CHAR0, []
    for i in range(1, PASSES + 1):
        f = size_pass(design, char_path, folder / f"sizes{i}.toml")
        scales.append(f["width_scale"])
        log(f"  {what}: pass {i}: width scale {f['width_scale']:.4f}, centre factor {f['centre_factor']:.4f}, "
            f"CM loop {f['cm_loop_s1']:.3f}/{f['cm_loop_s2']:.3f}, worst {f['cm_loop_worst']:.3f}")
        sizes = load_sizes(folder / f"sizes{i}.toml")
        check_m2(lpf4_spice(sizes), sizes, m2, rel(folder / f"sizes{i}.toml"))
        work = folder / f"char{i}"
        ch = echar.characterise(sizes, work)
        char_path = folder / f"char{i}.toml"
        echar.write(ch, folder / f"sizes{i}.toml", char_path, work)
    f = size_pass(design, char_path, folder / "sizes.toml")
    scales.append(f["width_scale"])
    log(f"  {what}: final: width scale {f['width_scale']:.4f}, centre factor {f['centre_factor']:.4f}")
    return folder / "sizes.toml", f, scales


def ac_post(folder, v):
    """fc, butter_dev (and where in f), gain at 1 kHz from the run's lpf4_ac.txt; fc checked against the deck's."""
    f, h = butter.read_wrdata(folder / "lpf4_ac.txt")
    fig = butter.figures(f, h)
    butter.agree(fig["fc_post_mhz"], v["fc_mhz"])
    dev, at = butter.worst_deviation(f, h, fig["fc_post_mhz"] * 1e6)
    if abs(f[0] / butter.F_START - 1) > 1e-6:
        raise FigureError(f"{rel(folder)}: grid starts at {f[0]:g} Hz, not 1 kHz")
    return dict(v, butter_dev_db=dev, dev_at_mhz=at / 1e6, gain_1k_db=20 * math.log10(abs(h[0])))


def pkey(p):
    return f"{p[0]}{p[1]}"


def filter_nine(folder, sizes_path, m2):
    sizes = load_sizes(sizes_path)
    text = lpf4_spice(sizes)
    check_m2(text, sizes, m2, rel(sizes_path))
    jobs = [((b, p), dict(folder=folder / f"{b}_{p[0]}_{p[1]}", bench=b, corner=p[0], temp=p[1], cells_text=text))
            for b in ("ac", "noise", "op") for p in BENCH.points]
    res = BENCH.run_many(jobs, MAX_RUNS)
    names = {"ac": ("vtune_v", "vtune_lock_v", "fc_mhz"), "noise": ("vn_uvrms",), "op": ("idd_ma",)}
    out = {key: need(res, key, names[key[0]], kw["folder"]) for key, kw in jobs}
    for p in BENCH.points:
        out["ac", p] = ac_post(folder / f"ac_{p[0]}_{p[1]}", out["ac", p])
    ac = {p: out["ac", p] for p in BENCH.points}
    at = lambda p: f"{p[0]} {p[1]}"                                          # noqa: E731
    worst = max(ac, key=lambda p: ac[p]["butter_dev_db"])
    fc = {p: v["fc_mhz"] for p, v in ac.items()}
    g1k = {p: v["gain_1k_db"] for p, v in ac.items()}
    noise = {p: out["noise", p]["vn_uvrms"] for p in BENCH.points}
    idd = {p: out["op", p]["idd_ma"] for p in BENCH.points}
    vt = [v["vtune_v"] for v in ac.values()]
    lock = [v["vtune_lock_v"] for v in ac.values()]
    pn, pi = max(noise, key=noise.get), max(idd, key=idd.get)
    fig = {"dev_max": ac[worst]["butter_dev_db"], "dev_at": f"{at(worst)}, {ac[worst]['dev_at_mhz']:.1f} MHz",
           "fc_min": min(fc.values()), "fc_min_at": at(min(fc, key=fc.get)),
           "fc_max": max(fc.values()), "fc_max_at": at(max(fc, key=fc.get)),
           "g1k_min": min(g1k.values()), "g1k_max": max(g1k.values()),
           "noise_max": noise[pn], "noise_at": at(pn), "idd_max": idd[pi], "idd_at": at(pi),
           "vtune_min": min(vt), "vtune_max": max(vt), "lock_min": min(lock), "lock_max": max(lock),
           "clamped": sum(1 for a, b in zip(vt, lock) if abs(a - b) > 0.005),
           "filter_runs": rel(folder) + "/{ac,noise,op}_<corner>_<temp>"}
    for p in [MC_POINT] + MC_CLAMP_POINTS:      # the plain-model figures where mismatch is run
        fig |= {f"dev_{pkey(p)}": ac[p]["butter_dev_db"], f"g1k_{pkey(p)}": ac[p]["gain_1k_db"],
                f"fc_{pkey(p)}": ac[p]["fc_mhz"], f"vtune_{pkey(p)}": ac[p]["vtune_v"]}
    return fig, ac


def sigma_ci(x, level=0.95):
    """Sample standard deviation and its chi-square confidence interval (normal samples)."""
    n, s = len(x), float(np.std(x, ddof=1))
    lo = s * math.sqrt((n - 1) / stats.chi2.ppf((1 + level) / 2, n - 1))
    hi = s * math.sqrt((n - 1) / stats.chi2.ppf((1 - level) / 2, n - 1))
    return s, lo, hi


def mismatch(folder, sizes_path, m2, point):
    sizes = load_sizes(sizes_path)
    text = lpf4_spice(sizes)
    check_m2(text, sizes, m2, rel(sizes_path))
    c, t = point
    jobs = [(s, dict(folder=folder / f"mc_{c}_{t}_s{s}", bench="ac", corner=c, temp=t, cells_text=text, mismatch=s))
            for s in SEEDS]
    res = BENCH.run_many(jobs, MAX_RUNS)
    got = {s: ac_post(kw["folder"], need(res, s, ("vtune_v", "vtune_lock_v", "fc_mhz"), kw["folder"])) for s, kw in jobs}
    dev = np.array([v["butter_dev_db"] for v in got.values()])
    g1k = np.array([v["gain_1k_db"] for v in got.values()])
    fc = np.array([v["fc_mhz"] for v in got.values()])
    vt = np.array([v["vtune_v"] for v in got.values()])
    clamped = sum(1 for v in got.values() if abs(v["vtune_v"] - v["vtune_lock_v"]) > 0.005)
    worst = max(got, key=lambda s: got[s]["butter_dev_db"])
    gs, glo, ghi = sigma_ci(g1k)
    fs, flo, fhi = sigma_ci(fc)
    k = "mc" if point == MC_POINT else f"mc_{pkey(point)}"
    return {f"{k}_dev_worst": float(dev.max()), f"{k}_dev_worst_seed": worst, f"{k}_dev_mean": float(dev.mean()),
            f"{k}_dev_median": float(np.median(dev)), f"{k}_g1k_var": float(g1k.var(ddof=1)),
            f"{k}_g1k_sigma": gs, f"{k}_g1k_sigma_lo": glo, f"{k}_g1k_sigma_hi": ghi, f"{k}_g1k_mean": float(g1k.mean()),
            f"{k}_fc_sigma": fs, f"{k}_fc_sigma_lo": flo, f"{k}_fc_sigma_hi": fhi, f"{k}_fc_mean": float(fc.mean()),
            f"{k}_vtune_min": float(vt.min()), f"{k}_vtune_max": float(vt.max()), f"{k}_clamped": clamped,
            f"{k}_n": len(got), f"{k}_runs": rel(folder) + f"/mc_{c}_{t}_s1..s{SEEDS[-1]}"}


def mc_points(tag):
    return [MC_POINT] + (MC_CLAMP_POINTS if tag in (CHOSEN, "current") else [])


# the study

def sha(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:12]


def main():
    """For each style the cell step centres g_res/Gm over the nine points by the self-loaded finger;
    the filter step sizes the filter in three passes of characterisation and sizing and runs the
    ac, noise and op benches; the chosen style and the current sizes also get 30 mismatch samples.
    Writes study/results/cancel_study.csv and .md, and exits 1 where a run gave no figure."""
    t0 = time.time()
    (WORK / "inputs").mkdir(parents=True, exist_ok=True)
    logf = (WORK / "study.log").open("w")

    def log(msg):
        line = f"[{time.time() - t0:6.0f} s] {msg}"
        print(line, flush=True)
        logf.write(line + "\n")
        logf.flush()

    if dict(lpf4.M2) != M2_DESIGN:
        print(f"cancel_study: the design's M2 is {lpf4.M2}; this study "
              f"was written for {M2_DESIGN}", file=sys.stderr)
        return 1
    shutil.copyfile(CHAR_SRC, CHAR0)
    shutil.copyfile(CURRENT_SRC, CURRENT)
    inputs = {"char": (rel(CHAR_SRC), sha(CHAR0)), "sizes": (rel(CURRENT_SRC), sha(CURRENT)),
              "design": (rel(DESIGN), sha(DESIGN))}
    log(f"inputs: {rel(CHAR_SRC)} sha256 {inputs['char'][1]}, {rel(CURRENT_SRC)} sha256 {inputs['sizes'][1]} "
        f"(copied to {rel(WORK / 'inputs')})")

    rows, failed = [], []
    # step 0: the current sizes table at the design's M2: its lock vtune at each point, its own figures
    cur = {"tag": "current", "m2": m2_name(M2_DESIGN), "l_self": "", "l_cross": "", "wc": "",
           "note": f"{rel(CURRENT_SRC)} as it stood at the start (sha256 {inputs['sizes'][1]})"}
    try:
        with with_m2(M2_DESIGN):
            size_cur = sizing.read_design(DESIGN)["cell"]
            cur.update(l_self=size_cur.get("l_self_um"), l_cross=size_cur.get("l_cross_um"), wc=size_cur["wn_cross_um"],
                       ws=size_cur["wn_self_um"])
            folder = WORK / "current" / m2_dir(M2_DESIGN)
            fig, ac = filter_nine(folder, CURRENT, M2_DESIGN)
            vt = {p: ac[p]["vtune_v"] for p in BENCH.points}
            log("lock vtune of the current sizes: " + ", ".join(f"{c} {t}: {vt[c, t]:.3f}" for c, t in BENCH.points))
            gm_cur = tables.read(CURRENT, "the current sizes", FigureError)["cells"]["gm"]
            cur.update(cell_figures(gm_nine(gm_cur, WORK / "current" / "gm_cells.gm", vt), WORK / "current" / "gm_cells.gm"))
            cur.update(fig)
            for p in mc_points("current"):
                cur.update(mismatch(folder, CURRENT, M2_DESIGN, p))
            f = tables.read(CURRENT, "the current sizes", FigureError)["filter"]
            cur.update(width_scale=f["width_scale"], cm_loop=max(f["cm_loop_s1"], f["cm_loop_s2"]),
                       cm_loop_worst=f["cm_loop_worst"], result="measured")
        log(f"current: butter_dev {cur['dev_max']:.3f} dB at {cur['dev_at']}, fc {cur['fc_min']:.1f}..{cur['fc_max']:.1f}, "
            f"MC g1k sigma {cur['mc_g1k_sigma']:.3f} dB")
    except (FigureError, ValueError, OSError, KeyError) as error:
        log(f"current: FAILED: {error}")
        print(f"cancel_study: the current sizes failed: {error}", file=sys.stderr)
        return 1
    rows.append(cur)

    cells = {}          # style tag -> its cell figures, or the error that voided them
    spec = {tag: (l_self, l_cross, wc, note) for tag, l_self, l_cross, wc, note in STYLES}
    for tag, m2 in RUNS:
        l_self, l_cross, wc, note = spec[tag]
        what = f"{tag} M2 {m2_name(m2)}"
        row = {"tag": tag, "m2": m2_name(m2), "l_self": l_self, "l_cross": l_cross, "wc": wc, "note": note}
        log(f"{what}: L self {l_self} / cross {l_cross}, wc {wc}")
        try:
            if tag not in cells:
                try:
                    cells[tag] = centre(tag, l_self, l_cross, wc, vt, log)
                    c = cells[tag]
                    log(f"  {tag}: ws {c['ws']:.3f}: g_res/Gm {c['gres_min']:+.4f}..{c['gres_max']:+.4f}, "
                        f"acm tt 27 {c['acm_tt27']:.3f}")
                except (FigureError, ValueError, OSError) as error:
                    cells[tag] = error
            if isinstance(cells[tag], Exception):
                raise FigureError(f"cell step: {cells[tag]}")
            row.update(cells[tag])
            folder = WORK / tag / m2_dir(m2)
            with with_m2(m2):
                design = design_copy(folder, tag, l_self, l_cross, row["ws"], wc)
                sizes_path, f, scales = passes(folder, design, m2, log, what)
                steps, trend = pass_trend(scales)
                row.update(width_scale=f["width_scale"], width_scale_last_char=scales[-2],
                           cm_loop=max(f["cm_loop_s1"], f["cm_loop_s2"]), cm_loop_worst=f["cm_loop_worst"],
                           pass_scales=" ".join(f"{x:.4f}" for x in scales),
                           pass_steps=" ".join(f"{x * 100:+.1f}" for x in steps), pass_trend=trend)
                fig, _ = filter_nine(folder, sizes_path, m2)
                row.update(fig)
                for p in mc_points(tag):
                    row.update(mismatch(folder, sizes_path, m2, p))
            row["result"] = "measured"
            log(f"  {what}: butter_dev {row['dev_max']:.3f} dB at {row['dev_at']}, fc {row['fc_min']:.1f}..{row['fc_max']:.1f}, "
                f"noise {row['noise_max']:.1f}, idd {row['idd_max']:.2f}, MC dev {row['mc_dev_worst']:.3f}, "
                f"MC g1k sigma {row['mc_g1k_sigma']:.3f}")
        except Refused as why:
            row["result"] = f"refused: {why}"
            log(f"  {what}: REFUSED: {why}")
        except (FigureError, ValueError, OSError, KeyError) as error:
            row["result"] = f"FAILED: {error}"
            failed.append(what)
            log(f"  {what}: FAILED: {error}")
        rows.append(row)

    minutes = (time.time() - t0) / 60
    write_csv(rows)
    write_md(rows, minutes, inputs)
    log(f"done in {minutes:.1f} min; {rel(RESULTS / 'cancel_study.md')}, {rel(RESULTS / 'cancel_study.csv')}")
    if failed:
        print(f"cancel_study: runs failed for {', '.join(failed)}: no figures for them", file=sys.stderr)
        return 1
    return 0


def _mc_cols(k):
    return [f"{k}_n", f"{k}_dev_worst", f"{k}_dev_worst_seed", f"{k}_dev_median", f"{k}_dev_mean", f"{k}_g1k_mean", f"{k}_g1k_sigma",
            f"{k}_g1k_sigma_lo", f"{k}_g1k_sigma_hi", f"{k}_fc_mean", f"{k}_fc_sigma", f"{k}_fc_sigma_lo",
            f"{k}_fc_sigma_hi", f"{k}_vtune_min", f"{k}_vtune_max", f"{k}_clamped", f"{k}_runs"]


CSV_COLUMNS = (["tag", "m2", "l_self", "l_cross", "wc", "ws", "result", "gres_min", "gres_min_at", "gres_max", "gres_max_at",
                "gres_spread", "gres_centre", "acm_tt27", "pass_scales", "pass_steps", "pass_trend", "width_scale_last_char",
                "width_scale", "cm_loop", "cm_loop_worst", "dev_max", "dev_at", "fc_min", "fc_min_at", "fc_max", "fc_max_at",
                "g1k_min", "g1k_max", "noise_max", "noise_at", "idd_max", "idd_at", "vtune_min", "vtune_max", "lock_min",
                "lock_max", "clamped"]
               + [f"{q}_{pkey(p)}" for p in [MC_POINT] + MC_CLAMP_POINTS for q in ("dev", "g1k", "fc", "vtune")]
               + _mc_cols("mc") + [c for p in MC_CLAMP_POINTS for c in _mc_cols(f"mc_{pkey(p)}")]
               + ["ws_tried", "centre_interp", "gm_runs", "filter_runs", "note"])


def _fmt(v):
    if isinstance(v, float):
        return f"{v:.6g}"
    return "" if v is None else str(v)


def write_csv(rows):
    RESULTS.mkdir(parents=True, exist_ok=True)
    with (RESULTS / "cancel_study.csv").open("w", newline="") as fh:
        fh.write(f"# Generated by study/cancel_study.py on {datetime.date.today()}; runs in {rel(WORK)}/<tag>/m<M2>/; "
                 "m2 = unit cells of Gm2 in section 1/section 2; do not edit by hand.\n")
        w = csv.writer(fh)
        w.writerow(CSV_COLUMNS)
        for r in rows:
            w.writerow([_fmt(r.get(c)) for c in CSV_COLUMNS])


def write_md(rows, minutes, inputs):
    ok = [r for r in rows if r.get("result") == "measured"]
    L = [f"# lpf4: the gate length of the cancellation inverters INV3-INV6, and M2",
         "",
         f"Generated by `python3 study/cancel_study.py` on {datetime.date.today()} ({minutes:.1f} min); do not edit by "
         f"hand. Runs in `{rel(WORK)}/<tag>/` (git-ignored); log `{rel(WORK)}/study.log`.",
         "",
         "## Method",
         "",
         "The question of \"euclay — architecture of the IF channel filter\" §2.1 and \"Design review of the filter "
         "plan\" R13, R14: which gate lengths for the self-loaded (INV3/INV6) and cross-coupled (INV4/INV5) "
         "inverters, judged on the filter at the nine points (tt, ss, ff x -40, 27, 125 C); and, for two styles, how "
         "the number M2 of unit cells that make Gm2 of each section (its V2 node sized to M2 c_side, the impedance "
         "scaling of the second integrator under eq. 3, §2.2) changes the figures. M2 is written section 1/section 2; "
         f"the design's is {m2_name(M2_DESIGN)}. Design inputs: {inputs['design'][0]} (sha256 {inputs['design'][1]}). "
         "Every candidate keeps the "
         "signal inverters at L = 0.20 um, wn 1.85 / wp 3.70 um at width scale 1, two fingers a kind, P/N = 2 for "
         "every kind, and sets the cross-coupled NMOS finger wc. "
         "(1) Cell: the gm bench on the unit cell at width scale 1, at each point at the vtune that the tuning loop "
         "settles to there in the current sizes table (the `current` ac runs); g_res/Gm from two ws values, "
         "interpolated linearly per point, gives the ws on the 5 nm grid that centres g_res/Gm over the nine points; "
         "that ws is then run, and its measured spread and acm (tt 27 C) are the figures. The cell does not depend on "
         "M2: one cell step a style serves all its M2 rows. "
         "(2) Filter: a copy of the design file with the style, three passes of sizing and characterisation "
         f"(the first from the design's characterisation table, sha256 {inputs['char'][1]}, copied at the start), "
         "the final sizing, then the ac, noise and op benches at the nine points with the tuning loop; butter_dev, fc "
         "and the 1 kHz gain from each ac run's response (fc checked against the deck's own within 0.5 %). M2 is set "
         "inside the study's process only (the block's instance list and the node multipliers of the block and of "
         "sizing, put back after each candidate); every netlist is checked for M2 Gm2 cells a section and every "
         "sizes table for c_side(V2) = M2 c_side. The damping and vcm cells come from the design file unchanged. "
         "Passes: the width scale of passes 1-3 and of the final sizing, and the steps between them; `alternates` "
         "means every step reverses the one before (the passes oscillate rather than converge). "
         "CM loop: the sizing's common-mode loop gain at the nominal point (the greater of the two sections) / the "
         "worst of the nine points as the last characterisation measured it. A point is clamped where the loop's "
         "lock point (found past the clamp) lies more than 5 mV beyond the vtune it rests at. "
         f"(3) Mismatch: the ac bench with the kit's mismatch models, seeds {SEEDS[0]}..{SEEDS[-1]}, at "
         f"{MC_POINT[0]} {MC_POINT[1]} C for every row, and at "
         + " and ".join(f"{c} {t} C" for c, t in MC_CLAMP_POINTS)
         + f" (where the tuning loop rests at a clamp) for {CHOSEN} and `current`; sigma is the sample standard "
         "deviation, in brackets its 95 % interval (chi-square, normal samples; with 30 samples about 0.80-1.34 "
         "sigma); p is the two-sided F test of equal variance of the 1 kHz gain between two M2 of a style. The "
         "same seed in two netlists of different M2 is not the same sample. "
         f"Row `current` is the design's sizes table as it stood at the start ({inputs['sizes'][0]}, not yet "
         f"committed, sha256 {inputs['sizes'][1]}, copied to `{rel(CURRENT)}`), run through the same benches at M2 "
         f"{m2_name(M2_DESIGN)}; its cell columns are its own [cells.gm] at its width scale. Table 2 limits: fc "
         "180-220 MHz, butter_dev <= 1.0 dB, noise <= 600 uVrms, idd <= 8 mA, vtune 1.0-1.3 V.",
         "",
         "## Cell (gm bench at each point's lock vtune; independent of M2)",
         "",
         "| tag | L self / cross um | wc um | ws um | ws pairs run | g_res/Gm min (at) | max (at) | spread | centre | acm tt 27 | runs |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    seen = set()
    for r in rows:
        if r["tag"] in seen:
            continue
        seen.add(r["tag"])
        if "gres_min" not in r:
            L.append(f"| {r['tag']} | {r['l_self']} / {r['l_cross']} | {r['wc']} | - | {r.get('ws_tried', '')} | "
                     f"{r['result']} | | | | | |")
            continue
        L.append(f"| {r['tag']} | {r['l_self']} / {r['l_cross']} | {r['wc']} | {r['ws']:.3f} | {r.get('ws_tried', '-')} | "
                 f"{r['gres_min']:+.4f} ({r['gres_min_at']}) | {r['gres_max']:+.4f} ({r['gres_max_at']}) | "
                 f"{r['gres_spread']:.4f} | {r['gres_centre']:+.4f} | {r['acm_tt27']:.3f} | `{r['gm_runs']}` |")
    L += ["",
          "## Filter (nine points, tuning loop)",
          "",
          "| tag | M2 | result | passes: width scale 1, 2, 3, final (steps %; trend) | CM loop nominal / worst | "
          "butter_dev max dB (at) | fc MHz min (at) .. max (at) "
          "| gain 1 kHz dB | noise max uVrms (at) | idd max mA (at) | vtune V (lock; points clamped) | runs |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.get("result") != "measured":
            L.append(f"| {r['tag']} | {r['m2']} | {r['result']} |" + " |" * 9)
            continue
        passes_txt = (f"{r['pass_scales']} ({r['pass_steps']}; {r['pass_trend']})" if r.get("pass_scales")
                      else f"{r['width_scale']:.4f} (the table)")
        L.append(f"| {r['tag']} | {r['m2']} | measured | {passes_txt} | {r['cm_loop']:.3f} / {r['cm_loop_worst']:.3f} "
                 f"| {r['dev_max']:.3f} ({r['dev_at']}) "
                 f"| {r['fc_min']:.1f} ({r['fc_min_at']}) .. {r['fc_max']:.1f} ({r['fc_max_at']}) "
                 f"| {r['g1k_min']:+.3f} .. {r['g1k_max']:+.3f} | {r['noise_max']:.1f} ({r['noise_at']}) "
                 f"| {r['idd_max']:.2f} ({r['idd_at']}) | {r['vtune_min']:.3f}..{r['vtune_max']:.3f} "
                 f"({r['lock_min']:.3f}..{r['lock_max']:.3f}; {r['clamped']}) | `{r['filter_runs']}` |")
    for p in [MC_POINT] + MC_CLAMP_POINTS:
        k = "mc" if p == MC_POINT else f"mc_{pkey(p)}"
        sub = [r for r in ok if f"{k}_n" in r]
        if not sub:
            continue
        L += ["",
              f"## Mismatch ({p[0]} {p[1]} C, seeds {SEEDS[0]}..{SEEDS[-1]}) against the plain models there",
              "",
              "| tag | M2 | vtune plain V | MC vtune V (clamped) | butter_dev plain dB | MC butter_dev worst (seed) / median / mean dB "
              "| gain 1 kHz plain dB | MC mean, sigma (95 %) dB | fc plain MHz | MC mean, sigma (95 %) MHz | runs |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in sub:
            q = pkey(p)
            L.append(f"| {r['tag']} | {r['m2']} | {r[f'vtune_{q}']:.3f} | {r[f'{k}_vtune_min']:.3f}..{r[f'{k}_vtune_max']:.3f} "
                     f"({r[f'{k}_clamped']}/{r[f'{k}_n']}) | {r[f'dev_{q}']:.3f} "
                     f"| {r[f'{k}_dev_worst']:.3f} ({r[f'{k}_dev_worst_seed']}) / {r[f'{k}_dev_median']:.3f} / {r[f'{k}_dev_mean']:.3f} "
                     f"| {r[f'g1k_{q}']:+.3f} | {r[f'{k}_g1k_mean']:+.3f}, {r[f'{k}_g1k_sigma']:.3f} "
                     f"({r[f'{k}_g1k_sigma_lo']:.3f}-{r[f'{k}_g1k_sigma_hi']:.3f}) | {r[f'fc_{q}']:.1f} "
                     f"| {r[f'{k}_fc_mean']:.1f}, {r[f'{k}_fc_sigma']:.2f} ({r[f'{k}_fc_sigma_lo']:.2f}-{r[f'{k}_fc_sigma_hi']:.2f}) "
                     f"| `{r[f'{k}_runs']}` |")
    L += ["", "## Findings (from the numbers above)", ""] + findings(rows, ok) + [""]
    (RESULTS / "cancel_study.md").write_text("\n".join(L))


def name(r):
    return f"{r['tag']} ({r['m2']})"


def overlap(a, b, k="mc"):
    """Whether the 95 % intervals of the 1 kHz gain's sigma of two rows overlap."""
    return a[f"{k}_g1k_sigma_lo"] <= b[f"{k}_g1k_sigma_hi"] and b[f"{k}_g1k_sigma_lo"] <= a[f"{k}_g1k_sigma_hi"]


def f_test(a, b, k="mc"):
    """Two-sided p of the F test of equal variance of the 1 kHz gain of rows a and b."""
    f = a[f"{k}_g1k_var"] / b[f"{k}_g1k_var"]
    d1, d2 = a[f"{k}_n"] - 1, b[f"{k}_n"] - 1
    return float(min(1.0, 2 * min(stats.f.sf(f, d1, d2), stats.f.cdf(f, d1, d2))))


def findings(rows, ok):
    out = []
    for r in rows:
        if r.get("result", "").startswith(("refused", "FAILED")):
            out.append(f"- {name(r)}: {r['result']}.")
    cand = [r for r in ok if r["tag"] != "current" and r["m2"] == m2_name(M2_DESIGN)]
    if not cand:
        return out + [f"- No candidate was measured at M2 {m2_name(M2_DESIGN)}."]
    lo_fc, hi_fc = LIMITS["fc"]
    for r in ok:
        miss = []
        if r["dev_max"] > LIMITS["butter_dev"]:
            miss.append(f"butter_dev {r['dev_max']:.3f} dB at {r['dev_at']}")
        if r["fc_min"] < lo_fc or r["fc_max"] > hi_fc:
            miss.append(f"fc {r['fc_min']:.1f}..{r['fc_max']:.1f} MHz")
        if r["noise_max"] > LIMITS["noise"]:
            miss.append(f"noise {r['noise_max']:.1f} uVrms")
        if r["idd_max"] > LIMITS["idd"]:
            miss.append(f"idd {r['idd_max']:.2f} mA")
        margin = LIMITS["butter_dev"] - r["dev_max"]
        out.append(f"- {name(r)}: " + (f"misses Table 2 on {'; '.join(miss)}." if miss else
                   f"meets fc, butter_dev, noise and idd at the nine points; butter_dev margin {margin:.3f} dB, "
                   f"fc {r['fc_min']:.1f}..{r['fc_max']:.1f} MHz.") +
                   (f" The loop rests on a clamp at {r['clamped']} of 9 points (lock {r['lock_min']:.3f}..{r['lock_max']:.3f} V)."
                    if r["clamped"] else ""))
    by = lambda key: min(cand, key=lambda r: r[key])                                  # noqa: E731
    out.append(f"- At M2 {m2_name(M2_DESIGN)}: least butter_dev max: {by('dev_max')['tag']} ({by('dev_max')['dev_max']:.3f} dB); "
               f"least cell spread: {by('gres_spread')['tag']} ({by('gres_spread')['gres_spread']:.4f}); least mismatch sigma "
               f"of the 1 kHz gain: {by('mc_g1k_sigma')['tag']} ({by('mc_g1k_sigma')['mc_g1k_sigma']:.3f} dB); least MC "
               f"butter_dev worst: {by('mc_dev_worst')['tag']} ({by('mc_dev_worst')['mc_dev_worst']:.3f} dB); least idd max: "
               f"{by('idd_max')['tag']} ({by('idd_max')['idd_max']:.2f} mA).")
    spread = sorted(cand, key=lambda r: r["gres_spread"])
    dev = sorted(cand, key=lambda r: r["dev_max"])
    out.append(f"- At M2 {m2_name(M2_DESIGN)}, order by cell spread: " + ", ".join(r["tag"] for r in spread)
               + "; by filter butter_dev max: " + ", ".join(r["tag"] for r in dev) + ".")
    # M2
    for tag in (CHOSEN, "L220_200"):
        sub = sorted((r for r in ok if r["tag"] == tag), key=lambda r: r["m2"])
        if len(sub) < 2:
            continue
        out.append(f"- {tag} over M2 " + ", ".join(r["m2"] for r in sub) + ": sigma of the 1 kHz gain at tt 27 C "
                   + ", ".join(f"{r['mc_g1k_sigma']:.3f} ({r['mc_g1k_sigma_lo']:.3f}-{r['mc_g1k_sigma_hi']:.3f})" for r in sub)
                   + " dB; sigma of fc " + ", ".join(f"{r['mc_fc_sigma']:.2f}" for r in sub)
                   + " MHz; MC butter_dev worst " + ", ".join(f"{r['mc_dev_worst']:.3f}" for r in sub)
                   + " dB; butter_dev max (plain) " + ", ".join(f"{r['dev_max']:.3f}" for r in sub)
                   + " dB; idd max " + ", ".join(f"{r['idd_max']:.2f}" for r in sub)
                   + " mA; noise max " + ", ".join(f"{r['noise_max']:.1f}" for r in sub) + " uVrms.")
        lo = min(sub, key=lambda r: r["mc_g1k_sigma"])
        hi = max(sub, key=lambda r: r["mc_g1k_sigma"])
        out.append(f"  The least and greatest gain sigma ({lo['m2']}, {hi['m2']}) have 95 % intervals that "
                   + ("overlap" if overlap(lo, hi) else "do not overlap") + f"; F test p = {f_test(hi, lo):.2f}.")
    for p in MC_CLAMP_POINTS:
        k = f"mc_{pkey(p)}"
        sub = [r for r in ok if f"{k}_n" in r]
        if sub:
            out.append(f"- Mismatch at {p[0]} {p[1]} C: " + "; ".join(
                f"{name(r)} MC butter_dev worst {r[f'{k}_dev_worst']:.3f} dB, mean {r[f'{k}_dev_mean']:.3f} dB, gain sigma "
                f"{r[f'{k}_g1k_sigma']:.3f} dB, fc {r[f'{k}_fc_mean']:.1f} MHz sigma {r[f'{k}_fc_sigma']:.2f} MHz, "
                f"clamped {r[f'{k}_clamped']}/{r[f'{k}_n']}" for r in sub) + ".")
    allmc = [(name(r), p, r[k + "_dev_worst"]) for r in ok for p in [MC_POINT] + MC_CLAMP_POINTS
             for k in ["mc" if p == MC_POINT else f"mc_{pkey(p)}"] if f"{k}_n" in r]
    over = [f"{n} at {p[0]} {p[1]} C ({v:.3f} dB)" for n, p, v in allmc if v > LIMITS["butter_dev"]]
    out.append(f"- The worst of {SEEDS[-1]} mismatch samples exceeds 1.0 dB for " + ("; ".join(over) if over else "none")
               + f"; at {MC_POINT[0]} {MC_POINT[1]} C the MC mean butter_dev exceeds the plain-model one by "
               + f"{min(r['mc_dev_mean'] - r['dev_tt27'] for r in ok):.3f}..{max(r['mc_dev_mean'] - r['dev_tt27'] for r in ok):.3f} dB.")
    seeds = {}
    for r in ok:
        seeds.setdefault(r["mc_dev_worst_seed"], []).append(name(r))
    out.append(f"- At {MC_POINT[0]} {MC_POINT[1]} C the worst sample is seed " + "; seed ".join(
        f"{s} for {len(n)} of {len(ok)} rows ({', '.join(n)})" for s, n in sorted(seeds.items(), key=lambda x: -len(x[1])))
        + "; median MC butter_dev " + ", ".join(f"{name(r)} {r['mc_dev_median']:.3f}" for r in ok) + " dB.")
    passed = [r for r in ok if r.get("pass_trend")]
    alt = [name(r) for r in passed if r["pass_trend"] == "alternates"]
    last = [(name(r), r["width_scale"] / r["width_scale_last_char"] - 1) for r in passed]
    big = max(last, key=lambda x: abs(x[1]))
    first = sorted({r["pass_scales"].split()[0] for r in passed})
    out.append(f"- Pass 1 gives width scale {', '.join(first)} for every row: it is sized from the design's own "
               "characterisation table, whatever the style or M2.")
    out.append(f"- Passes: the width scale alternates over the passes (oscillates rather than converges) for {len(alt)} of "
               f"{len(passed)} rows" + (f" ({', '.join(alt)})" if alt else "") + "; the final sizing moves it from the last "
               f"characterised table by {min(x[1] for x in last) * 100:+.1f} .. {max(x[1] for x in last) * 100:+.1f} % "
               f"(largest: {big[0]}). The filter figures are of the final sizing, which no characterisation has measured.")
    cur = next((r for r in ok if r["tag"] == "current"), None)
    mine = next((r for r in cand if r["tag"] == CHOSEN), None)
    if cur and mine:
        out.append(f"- {CHOSEN} ({mine['m2']}) centred here at ws {mine['ws']:.3f} um (the design file has {cur['ws']}); its "
                   f"filter gives butter_dev {mine['dev_max']:.3f} dB, fc {mine['fc_min']:.1f}..{mine['fc_max']:.1f} MHz, "
                   f"noise {mine['noise_max']:.1f} uVrms, idd {mine['idd_max']:.2f} mA, gain sigma {mine['mc_g1k_sigma']:.3f} dB; "
                   f"the current sizes table gives {cur['dev_max']:.3f} dB, {cur['fc_min']:.1f}..{cur['fc_max']:.1f} MHz, "
                   f"{cur['noise_max']:.1f} uVrms, {cur['idd_max']:.2f} mA, {cur['mc_g1k_sigma']:.3f} dB.")
    return out


if __name__ == "__main__":
    sys.exit(main())
