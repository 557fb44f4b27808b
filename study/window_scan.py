#!/usr/bin/env python3
"""Scan of the bare window ratio of a signal-only cell against finger width, L and wp/wn."""

import csv
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_bench as rb  # noqa: E402

HERE = Path(__file__).resolve().parent
LS, WNS, RATIOS = (0.13, 0.20, 0.30), (0.15, 0.2, 0.3, 0.35, 0.5, 0.7, 1.0, 2.0), (2.0, 3.0, 4.0)
PTS = [("ss", t, 1.3) for t in rb.TEMPS] + [("ff", t, 1.0) for t in rb.TEMPS] + [("tt", 27, 1.15)]


def one(job):
    L, wn, r, p = job
    cell = rb.standin(L, wn, round(r * wn, 4), 2, 0, 0)
    f = rb.run(HERE / "work" / "wscan" / ("%g_%g_%g_%s_%d_%g" % (L, wn, r, *p)), *p, cell)
    return f["gm_ms"]


jobs = [(L, wn, r, p) for L, wn, r in itertools.product(LS, WNS, RATIOS) for p in PTS]
with ThreadPoolExecutor(4) as ex:
    g = list(ex.map(one, jobs))
rows = []
for i, (L, wn, r) in enumerate(itertools.product(LS, WNS, RATIOS)):
    x = g[i * len(PTS):(i + 1) * len(PTS)]
    rows.append(dict(L=L, wn=wn, ratio=r, window=min(x[:3]) / max(x[3:6]),
                     ss_worst_T=rb.TEMPS[x[:3].index(min(x[:3]))], ff_worst_T=rb.TEMPS[x[3:6].index(max(x[3:6]))],
                     gm_finger_ms=x[6] / 2))
with open(HERE / "results" / "window_scan.csv", "w", newline="") as fh:
    w = csv.DictWriter(fh, list(rows[0]))
    w.writeheader()
    w.writerows(rows)
for r in rows:
    print("L %.2f wn %.2f wp/wn %g  window %.3f  (ss worst %d C, ff worst %d C)  gm/finger %.4f mS" % (
        r["L"], r["wn"], r["ratio"], r["window"], r["ss_worst_T"], r["ff_worst_T"], r["gm_finger_ms"]))
