#!/usr/bin/env python3
"""Runner for benches/gm_cell/gm.sp outside signoff.

Writes a copy of the deck with what signoff would supply (models of the corner, .temp, the
vtune/vdd parameters) and a stand-in gm_cell written from architecture 2.1, runs ngspice -b
(one thread) and returns the printed 'name = value' figures.

    python3 study/run_bench.py --corner tt --temp 27 --vtune 1.15 \
        --L 0.2 --wn 0.5 --wp 1.0 --ns 20 --na 14 --nb 16 [--broken]
"""
import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gm_cell" / "gm.sp"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# Table 1: name -> (MOS lib, CAP lib, vdd)
CORNERS = {
    "tt": ("mos_tt", "cap_typ", 1.20),
    "ss": ("mos_ss", "cap_wcs", 1.08),
    "ff": ("mos_ff", "cap_bcs", 1.32),
}
TEMPS = (-40, 27, 125)
VTUNES = (1.0, 1.15, 1.3)


def standin(L, wn, wp, ns, na, nb, broken=False):
    """gm_cell from the template of architecture 2.1 (um units). broken: INV1/INV2 inputs swapped."""
    i1, i2 = ("inn", "inp") if broken else ("inp", "inn")
    invs = [  # (name, input, output, fingers)
        ("1", i1, "outn", ns), ("2", i2, "outp", ns),
        ("3", "outp", "outp", na), ("6", "outn", "outn", na),
        ("4", "outp", "outn", nb), ("5", "outn", "outp", nb),
    ]
    lines = ["* stand-in gm_cell (architecture 2.1)%s" % (": BROKEN, INV1/INV2 inputs swapped" if broken else ""),
             ".subckt gm_cell inp inn outp outn vt vsl vss"]
    for k, a, y, n in invs:
        if n == 0:  # an inverter left out (signal-only characterisation cell)
            continue
        lines.append("XMN%s %s %s vsl vss sg13_lv_nmos w=%.4gu l=%.4gu ng=%d" % (k, y, a, n * wn, L, n))
        lines.append("XMP%s %s %s vt vt sg13_lv_pmos w=%.4gu l=%.4gu ng=%d" % (k, y, a, n * wp, L, n))
    lines.append(".ends gm_cell")
    return "\n".join(lines) + "\n"


def compose(deck_text, corner, temp, vtune, cell_text, params=None):
    mos, cap, vdd = CORNERS[corner]
    title, rest = deck_text.split("\n", 1)
    p = {"vtune": vtune, "vdd": vdd}
    p.update(params or {})
    for k in list(p):  # a parameter the deck sets itself is replaced in place
        pat = re.compile(r"^\.param\s+%s\s*=.*$" % k, re.M | re.I)
        if pat.search(rest):
            rest = pat.sub(".param %s=%s" % (k, p.pop(k)), rest)
    head = [
        "* --- supplied by study/run_bench.py (signoff supplies these) ---",
        ".lib cornerMOSlv.lib %s" % mos,
        ".lib cornerCAP.lib %s" % cap,
        ".temp %g" % temp,
        ".param " + " ".join("%s=%s" % (k, v) for k, v in p.items()),
        cell_text.rstrip(),
        "* --- end of supplied part ---",
    ]
    return title + "\n" + "\n".join(head) + "\n" + rest


FIGURES = ["trip_mv", "idd_ua", "gm_ms", "gres_rel", "acm", "gq_ms", "fu_mhz", "cside_pf"]


def parse(log):
    """Every figure the bench prints; a missing, repeated or garbled one raises FigureError."""
    import sys
    sys.path.insert(0, str(ROOT))
    from euclay.measure.values import bench_figures
    return bench_figures(log, FIGURES)


def run(workdir, corner, temp, vtune, cell_text, deck=DECK, params=None, timeout=120):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    (workdir / "deck.sp").write_text(compose(Path(deck).read_text(), corner, temp, vtune, cell_text, params))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, capture_output=True,
                       text=True, timeout=timeout)
    (workdir / "run.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    figs = parse(r.stdout)
    figs["_rc"] = r.returncode
    figs["_errors"] = sum(1 for l in (r.stdout + r.stderr).splitlines()
                          if l.lower().startswith("error") and "r3_cmc" not in l)
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=CORNERS)
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--vtune", type=float, default=1.15)
    ap.add_argument("--L", type=float, default=0.2)
    ap.add_argument("--wn", type=float, default=0.5)
    ap.add_argument("--wp", type=float, default=1.0)
    ap.add_argument("--ns", type=int, default=20)
    ap.add_argument("--na", type=int, default=14)
    ap.add_argument("--nb", type=int, default=16)
    ap.add_argument("--c_side", default="1p")
    ap.add_argument("--broken", action="store_true")
    ap.add_argument("--work", default=str(ROOT / "study" / "work" / "single"))
    a = ap.parse_args()
    cell = standin(a.L, a.wn, a.wp, a.ns, a.na, a.nb, a.broken)
    figs = run(a.work, a.corner, a.temp, a.vtune, cell, params={"c_side": a.c_side})
    for k, v in figs.items():
        print("%s = %g" % (k, v))


if __name__ == "__main__":
    main()
