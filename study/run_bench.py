#!/usr/bin/env python3
"""Runner of the gm_cell bench outside signoff, on a stand-in cell of given sizes."""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from euclay.blocks.gm_cell import PORTS, devices, gm_cell_spice   # noqa: E402  (the cell, once)
from euclay.spice import subckt                                    # noqa: E402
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


def standin_size(L, wn, wp, ns, na, nb, l_self=None, l_cross=None):
    """The gm_cell size dict of the old study's interface (um; ns, na, nb: fingers of the signal,
    self-loaded and cross-coupled inverters, one finger width a device kind for all); l_self and
    l_cross, where given, the gate lengths of INV3/INV6 and INV4/INV5 (else L)."""
    size = {"l_um": L, "nf_signal": ns, "wn_um": wn, "wp_um": wp, "nf_self": na, "wn_self_um": wn,
            "wp_self_um": wp, "nf_cross": nb, "wn_cross_um": wn, "wp_cross_um": wp}
    if l_self is not None:
        size["l_self_um"] = l_self
    if l_cross is not None:
        size["l_cross_um"] = l_cross
    return size


def standin(L, wn, wp, ns, na, nb, broken=False, l_self=None, l_cross=None):
    """gm_cell of these sizes (um), written from euclay.blocks.gm_cell's device list; a size the
    generators refuse raises euclay.blocks.gm_cell.SizeError. broken: INV1/INV2 inputs swapped,
    which gives -Gm and makes a damping cell cross-couple the signal inverters."""
    size = standin_size(L, wn, wp, ns, na, nb, l_self, l_cross)
    if not broken:
        return gm_cell_spice(size, "gm_cell")
    swap = {"inp": "inn", "inn": "inp"}
    lines = [(dataclasses.replace(d, g=swap[d.g]) if d.role == "signal" else d).spice()
             for d in devices(size, "stand-in size")]
    return subckt("gm_cell", PORTS, lines, "stand-in gm_cell: BROKEN, INV1/INV2 inputs swapped")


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
    ap.add_argument("--L_self", type=float, default=None, help="gate length of INV3, INV6 (default: --L)")
    ap.add_argument("--L_cross", type=float, default=None, help="gate length of INV4, INV5 (default: --L)")
    ap.add_argument("--wn", type=float, default=0.5)
    ap.add_argument("--wp", type=float, default=1.0)
    ap.add_argument("--ns", type=int, default=20)
    ap.add_argument("--na", type=int, default=14)
    ap.add_argument("--nb", type=int, default=16)
    ap.add_argument("--c_side", default="1p")
    ap.add_argument("--broken", action="store_true")
    ap.add_argument("--work", default=str(ROOT / "study" / "work" / "single"))
    a = ap.parse_args()
    try:
        cell = standin(a.L, a.wn, a.wp, a.ns, a.na, a.nb, a.broken, a.L_self, a.L_cross)
    except ValueError as error:
        raise SystemExit(f"run_bench: {error}")
    figs = run(a.work, a.corner, a.temp, a.vtune, cell, params={"c_side": a.c_side})
    for k, v in figs.items():
        print("%s = %g" % (k, v))


if __name__ == "__main__":
    main()
