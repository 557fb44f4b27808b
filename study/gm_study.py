#!/usr/bin/env python3
"""Schematic-level study of the Nauta Gm cell with its own bench."""

import csv
import itertools
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_bench as rb  # noqa: E402  (puts the project's root on sys.path)
from euclay import tech  # noqa: E402
from euclay.blocks.gm_cell import INVERTERS, MIN_W  # noqa: E402

HERE = Path(__file__).resolve().parent
RES = HERE / "results"
WORK = HERE / "work"
LS = (0.13, 0.20, 0.30)
RATIOS = (2.0, 3.0, 4.0)
GM_TARGET = 1.2566  # mS: 2*pi*200 MHz*1.0 pF
NS_LIST = (3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 20, 24)
GRID = tech.GRID / 1000          # um: SG13G2 Layout Rules §3.1
WN_MIN = MIN_W / 1000            # um: a contacted finger, Cnt.a + 2 Cnt.c (the generators' limit)
POINTS = [(c, t, v) for c in ("tt", "ss", "ff") for t in rb.TEMPS for v in rb.VTUNES]
NOMINAL = ("tt", 27, 1.15)
JOBS = 4


def fingers_total(ns, na, nb):
    """Fingers of the whole cell (NMOS or PMOS) with ns, na, nb fingers per signal, self-loaded and
    cross-coupled inverter, counted over the cell's inverters (euclay.blocks.gm_cell.INVERTERS)."""
    per = {"signal": ns, "self": na, "cross": nb}
    return sum(per[kind] for _, _, kind in INVERTERS.values())


def snap(x):
    return round(round(x / GRID) * GRID, 4)


def tag(L, r):
    return "L%.2f_r%.1f" % (L, r)


def bench(name, pt, cell):
    c, t, v = pt
    f = rb.run(WORK / name / ("%s_%d_%.2f" % (c, t, v)), c, t, v, cell)
    f.update(corner=c, temp=t, vtune=v)
    return f


def run_points(name, cell, points=POINTS):
    with ThreadPoolExecutor(JOBS) as ex:
        return list(ex.map(lambda p: bench(name, p, cell), points))


def find_wn(L, r, ns):
    """wn (5 nm grid) for Gm = GM_TARGET at the nominal point, ns signal fingers (signal-only cell)."""
    wn = 0.5
    for _ in range(4):  # bounded by count
        f = bench("wn_" + tag(L, r), NOMINAL, rb.standin(L, wn, snap(r * wn), ns, 0, 0))
        new = max(WN_MIN, snap(wn * GM_TARGET / f["gm_ms"]))
        if abs(new - wn) < GRID / 2:
            break
        wn = new
    return wn


def char():
    """per (L, wp/wn, Ns): wn for the Gm target, then the signal-only cell at the 27 points."""
    RES.mkdir(exist_ok=True)
    out = {}
    for L, r in itertools.product(LS, RATIOS):
        for ns in NS_LIST:
            wn = find_wn(L, r, ns)
            wp = snap(r * wn)
            rows = run_points("char_%s_ns%d" % (tag(L, r), ns), rb.standin(L, wn, wp, ns, 0, 0))
            for f in rows:  # per finger
                f["gm_f"] = f["gm_ms"] / ns
                f["a"] = 1.0 / f["gres_rel"]
                f["idd_f"] = f["idd_ua"] / fingers_total(ns, 0, 0)
            out["%s_ns%d" % (tag(L, r), ns)] = dict(L=L, ratio=r, wn=wn, wp=wp, ns=ns, rows=rows)
            print(tag(L, r), "Ns", ns, "wn", wn, "window", round(window(rows), 3), flush=True)
            if wn <= WN_MIN:  # narrower fingers are not allowed: larger Ns would miss the target
                break
    (RES / "char.json").write_text(json.dumps(out, indent=1))


def window(rows, key="gm_ms"):
    ss = min(f[key] for f in rows if f["corner"] == "ss" and f["vtune"] == 1.3)
    ff = max(f[key] for f in rows if f["corner"] == "ff" and f["vtune"] == 1.0)
    return ss / ff


def predict(rows, ns, na, nb):
    """g_res/Gm and |acm| per point from per-finger gm, go (all inverters at the trip point)."""
    out = []
    for f in rows:
        a = f["a"]
        gres = (ns / a + na * (1 + 1 / a) - nb * (1 - 1 / a)) / ns
        acm = ns / (ns / a + (na + nb) * (1 + 1 / a))
        out.append((gres, acm))
    return out


CAPF = {"tt": 1.0, "ss": 1.1, "ff": 0.9}


def quad(xs, ys, x):
    """value at x of the parabola through three points (Lagrange)."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def lock_points(rows, gres_of=None):
    """Per corner/temperature: the vtune where Gm/cap factor equals the nominal Gm (loop centred at
    tt 27 C 1.15 V; MIM pairing ss 1.1x, ff 0.9x), clamped to 1.0-1.3 V, and g_res/Gm there.
    gres_of(row) gives g_res/Gm of a row (default: the row's own). 40 bisection steps, by count."""
    gres_of = gres_of or (lambda f: f["gres_rel"])
    nom = [f for f in rows if (f["corner"], f["temp"], f["vtune"]) == NOMINAL][0]["gm_ms"]
    out = []
    for c in ("tt", "ss", "ff"):
        for t in rb.TEMPS:
            pts = sorted((f for f in rows if f["corner"] == c and f["temp"] == t), key=lambda f: f["vtune"])
            vs = [f["vtune"] for f in pts]
            g = lambda v: quad(vs, [f["gm_ms"] for f in pts], v) / CAPF[c] - nom
            lo, hi = 1.0, 1.3
            if g(lo) > 0:
                v = lo
            elif g(hi) < 0:
                v = hi
            else:
                for _ in range(40):
                    mid = 0.5 * (lo + hi)
                    lo, hi = (mid, hi) if g(mid) < 0 else (lo, mid)
                v = 0.5 * (lo + hi)
            out.append(dict(corner=c, temp=t, vlock=v, gres=quad(vs, [gres_of(f) for f in pts], v),
                            fc_err=(g(v) + nom) / nom - 1))
    return out


def choose(rows, ns, acm_max=0.7, band=0.03):
    """(Na, Nb): |acm| <= acm_max at every point; most points with |g_res/Gm| <= band; then
    smallest worst |g_res/Gm|; then nominal closest to 0; then fewest fingers."""
    nom = [i for i, f in enumerate(rows) if (f["corner"], f["temp"], f["vtune"]) == NOMINAL][0]
    best = None
    for na in range(0, 3 * ns):
        for nb in range(na, na + ns):
            p = predict(rows, ns, na, nb)
            if max(x[1] for x in p) > acm_max:
                continue
            inband = sum(abs(x[0]) <= band for x in p)
            key = (-inband, round(max(abs(x[0]) for x in p), 4), round(abs(p[nom][0]), 3), na + nb)
            if best is None or key < best[0]:
                best = (key, na, nb, p)
    return best


def size():
    """per (L, wp/wn, Ns): (Na, Nb) by choose(), predicted from the per-finger data."""
    ch = json.loads((RES / "char.json").read_text())
    out = {}
    for t, d in ch.items():
        rows, ns = d["rows"], d["ns"]
        nom = [i for i, f in enumerate(rows) if (f["corner"], f["temp"], f["vtune"]) == NOMINAL][0]
        key, na, nb, p = choose(rows, ns)
        nf = fingers_total(ns, na, nb)
        pr = {id(f): x[0] for f, x in zip(rows, p)}
        lk = lock_points(rows, lambda f: pr[id(f)])
        out[t] = dict(L=d["L"], ratio=d["ratio"], ns=ns, na=na, nb=nb, wn=d["wn"], wp=d["wp"],
                      window=window(rows), inband=-key[0], worst=key[1], nominal=p[nom][0],
                      gres_lo=min(x[0] for x in p), gres_hi=max(x[0] for x in p),
                      acm_max=max(x[1] for x in p),
                      a115=[min(f["a"] for f in rows if f["vtune"] == 1.15),
                            max(f["a"] for f in rows if f["vtune"] == 1.15)],
                      a_all=[min(f["a"] for f in rows), max(f["a"] for f in rows)],
                      trip=[min(f["trip_mv"] for f in rows), max(f["trip_mv"] for f in rows)],
                      lock_v=[min(x["vlock"] for x in lk), max(x["vlock"] for x in lk)],
                      lock_gres=[min(x["gres"] for x in lk), max(x["gres"] for x in lk)],
                      lock_fcerr=[min(x["fc_err"] for x in lk), max(x["fc_err"] for x in lk)],
                      idd_nom=rows[nom]["idd_f"] * nf, idd_max=max(f["idd_f"] for f in rows) * nf)
    (RES / "sizes.json").write_text(json.dumps(out, indent=1))
    L = ["| L um | wp/wn | Ns | wn/wp um | window | gm/go 9 pts @1.15 V | gm/go 27 pts | Na Nb | "
         "g_res/Gm 27 pts (pred.) | in ±0.03 | nominal | acm max | idd uA tt/worst | trip−vt/2 mV | "
         "lock vtune V | g_res/Gm at lock | fu error at clamp |",
         "|" + "---|" * 17]
    for t, o in out.items():
        L.append("| %.2f | %g | %d | %.3f/%.3f | %.3f | %.1f … %.1f | %.1f … %.1f | %d %d | %+.3f … %+.3f | %d | "
                 "%+.3f | %.2f | %.0f / %.0f | %+.0f … %+.0f | %.3f … %.3f | %+.3f … %+.3f | %+.1f … %+.1f %% |" % (
                     o["L"], o["ratio"], o["ns"], o["wn"], o["wp"], o["window"], *o["a115"], *o["a_all"],
                     o["na"], o["nb"], o["gres_lo"], o["gres_hi"], o["inband"], o["nominal"], o["acm_max"],
                     o["idd_nom"], o["idd_max"], *o["trip"], *o["lock_v"], *o["lock_gres"],
                     *[100 * x for x in o["lock_fcerr"]]))
    (RES / "sizes.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))


VERIFY_NS = (6, 7, 8, 10)


def verify():
    """the bench on the chosen (Na, Nb) of every (L, wp/wn, Ns in VERIFY_NS) at all 27 points."""
    sz = json.loads((RES / "sizes.json").read_text())
    out = {}
    for t, d in sz.items():
        if d["ns"] not in VERIFY_NS:
            continue
        cell = rb.standin(d["L"], d["wn"], d["wp"], d["ns"], d["na"], d["nb"])
        rows = run_points("verify_" + t, cell)
        out[t] = dict(L=d["L"], ratio=d["ratio"], sizing={k: d[k] for k in ("ns", "na", "nb", "wn", "wp")},
                      rows=rows)
        print(t, out[t]["sizing"], "window", round(window(rows), 3), flush=True)
    (RES / "verify.json").write_text(json.dumps(out, indent=1))
    with open(RES / "verify.csv", "w", newline="") as fh:
        keys = ["tag", "corner", "temp", "vtune", "trip_mv", "idd_ua", "gm_ms", "gres_rel", "acm", "gq_ms",
                "fu_mhz", "cside_pf"]
        w = csv.writer(fh)
        w.writerow(keys)
        for t, d in out.items():
            for f in d["rows"]:
                w.writerow([t] + [f.get(k, "") for k in keys[1:]])


def rng(vals, fmt="%.3g"):
    return (fmt + " … " + fmt) % (min(vals), max(vals))


def report():
    vf = json.loads((RES / "verify.json").read_text())
    L = ["| L um | wp/wn | Ns Na Nb | wn/wp um | window | g_res/Gm 27 pts | in ±0.03 | nominal | "
         "g_res/Gm at lock | acm max | gq_ms min | idd uA tt / worst | trip−vt/2 mV | fu MHz 27 pts |",
         "|" + "---|" * 14]
    for t, v in vf.items():
        rows = v["rows"]
        ok = [f for f in rows if all(k in f for k in ("gres_rel", "trip_mv", "gm_ms"))]
        nom = [f for f in rows if (f["corner"], f["temp"], f["vtune"]) == NOMINAL][0]
        lk = lock_points(rows)
        s = v["sizing"]
        L.append("| %.2f | %g | %d %d %d | %.3f/%.3f | %.3f | %s | %d/%d | %+.3f | %s | %.2f | %.3f | %.0f / %.0f | %s | %s |" % (
            v["L"], v["ratio"], s["ns"], s["na"], s["nb"], s["wn"], s["wp"], window(rows),
            rng([f["gres_rel"] for f in ok], "%+.3f"), sum(abs(f["gres_rel"]) <= 0.03 for f in ok), len(rows),
            nom["gres_rel"], rng([x["gres"] for x in lk], "%+.3f"), max(f["acm"] for f in ok),
            min(f["gq_ms"] for f in ok), nom["idd_ua"], max(f["idd_ua"] for f in ok),
            rng([f["trip_mv"] for f in ok], "%+.0f"), rng([f["fu_mhz"] for f in ok], "%.0f")))
    (RES / "verify.md").write_text("\n".join(L) + "\n")
    print("\n".join(L))


def points_table(t):
    vf = json.loads((RES / "verify.json").read_text())[t]
    keys = ["trip_mv", "gm_ms", "gres_rel", "acm", "gq_ms", "fu_mhz", "cside_pf", "idd_ua"]
    L = ["| corner | T °C | vtune V | " + " | ".join(keys) + " |", "|" + "---|" * (3 + len(keys))]
    for f in vf["rows"]:
        L.append("| %s | %d | %.2f | " % (f["corner"], f["temp"], f["vtune"]) +
                 " | ".join(("%.4g" % f[k]) if k in f else "—" for k in keys) + " |")
    return "\n".join(L)


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else "all"
    if what in ("char", "all"):
        char()
    if what in ("size", "all"):
        size()
    if what in ("verify", "all"):
        verify()
    if what in ("report", "all"):
        report()
    if what == "points":
        print(points_table(sys.argv[2]))
