#!/usr/bin/env python3
"""The vcm keeper of lpf4 (docs/lpf4.md §9; second review of the plan, case 4): which diode-connected
stack holds the vcm pin nearest the vcm cell's output over the nine points, at what current, and
whether ngspice's first Newton solve converges with it.

    python3 study/vcm_keeper.py      # writes study/results/vcm_keeper.md; runs in study/work/vcm_keeper/

At each of the nine points (Table 1 corners x -40/27/125 C, read from the locked limits file) one
deck holds the vcm cell of the committed sizes (gm_cell_vcm, vsl on ground, at the vtune the
filter's tuning loop settles to in the ac bench) and every candidate keeper on a supply of its
own; it prints each keeper's output minus the vcm cell's output and its current. Candidates: a
stack of `k` NMOS from out to vss and `k` PMOS from vt to out per kind, every gate on out; kinds
at the vcm cell's finger sizes ("sig": L 0.2 um, "self": L 0.135 um) or narrower. The committed
keeper is the row marked 'committed', read from design/lpf4_sizes.toml. One thread a run.
"""

import datetime
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from euclay import tech  # noqa: E402
from euclay.blocks.lpf4.bench import runner  # noqa: E402
from euclay.blocks.lpf4.netlist import lpf4_spice  # noqa: E402
from euclay.blocks.lpf4.sizes import load_sizes  # noqa: E402
from euclay.ngspice import need  # noqa: E402
from euclay.measure.values import FigureError  # noqa: E402

WORK = ROOT / "study" / "work" / "vcm_keeper"
OUT = ROOT / "study" / "results" / "vcm_keeper.md"
# vtune where the ac bench's loop settles (the lpf4 sign-off run of 2026-12-24, values.csv)
VTUNE = {("tt", -40): 1.15949, ("tt", 27): 1.14864, ("tt", 125): 1.14813,
         ("ss", -40): 1.29125, ("ss", 27): 1.2936, ("ss", 125): 1.29996,
         ("ff", -40): 1.02509, ("ff", 27): 1.00488, ("ff", 125): 1.00004}
r5 = lambda x: round(x / 0.005) * 0.005   # noqa: E731  the 5 nm grid


def candidates(sizes):
    dev = sizes["device"]
    k0 = dev["keep_sig_n"]["stack"]
    chosen = [(dev["keep_sig_n"]["l_um"], dev["keep_sig_n"]["stack"], dev["keep_sig_n"]["w_um"], dev["keep_sig_p"]["w_um"]),
              (dev["keep_self_n"]["l_um"], dev["keep_self_n"]["stack"], dev["keep_self_n"]["w_um"], dev["keep_self_p"]["w_um"])]
    c = {f"committed: sig + self, k {k0}": chosen}
    for k in (2, 32):
        c[f"sig + self at the committed sizes, k {k}"] = [(l, k, wn, wp) for l, _, wn, wp in chosen]
    c["sig + self, widths x 0.5, k 2"] = [(l, 2, r5(wn * 0.5), r5(wp * 0.5)) for l, _, wn, wp in chosen]
    c["sig alone (0.74 / 1.48, L 0.2), k 16"] = [(0.2, 16, 0.74, 1.48)]
    c["self alone (0.35 / 0.705, L 0.135), k 16"] = [(0.135, 16, 0.35, 0.705)]
    c["cross alone (0.42 / 0.84, L 0.13), k 16"] = [(0.13, 16, 0.42, 0.84)]
    c["sig + self at the vcm cell's own fingers, k 16"] = [(0.2, 16, 0.74, 1.48), (0.135, 16, 0.35, 0.705)]
    for r in (2.3, 2.5):
        c[f"narrow L 0.13, 0.15 / {r5(0.15 * r):.3f}, k 8"] = [(0.13, 8, 0.15, r5(0.15 * r))]
    c["narrow sig + self, 0.15 / 0.33, k 8"] = [(0.2, 8, 0.15, 0.33), (0.135, 8, 0.15, 0.33)]
    c["long L 1.0, 0.15 / 0.45, k 8"] = [(1.0, 8, 0.15, 0.45)]
    return c


def keeper_subckt(name, stacks):
    lines = [f".subckt {name} out vt vss"]
    for s, (l, k, wn, wp) in enumerate(stacks):
        nn = ["out"] + [f"n{s}_{j}" for j in range(1, k)] + ["vss"]
        pp = ["vt"] + [f"p{s}_{j}" for j in range(1, k)] + ["out"]
        for j in range(k):
            lines.append(f"Xn{s}_{j} {nn[j]} out {nn[j + 1]} vss {tech.MODELS['nmos']} w={wn:g}u l={l:g}u ng=1 m=1")
            lines.append(f"Xp{s}_{j} {pp[j + 1]} out {pp[j]} vt {tech.MODELS['pmos']} w={wp:g}u l={l:g}u ng=1 m=1")
    return lines + [".ends"]


def main():
    sizes = load_sizes()
    cands = candidates(sizes)
    cells = [lpf4_spice(sizes)]
    deck = ["keeper study", "Vvt vt 0 1.15", "Vvc vt vtc 0", "Xvc vcm vcm vcm vcm vtc 0 0 gm_cell_vcm"]
    for i, stacks in enumerate(cands.values()):
        cells += keeper_subckt(f"kp{i}", stacks)
        deck += [f"Vk{i} vt vt{i} 0", f"Xk{i} k{i} vt{i} 0 kp{i}"]
    deck += [".control", "set num_threads=1", "alter vvt dc = VTUNE", "op", "let vcm_v = v(vcm)", "print vcm_v"]
    for i in range(len(cands)):
        deck += [f"let d{i}_mv = (v(k{i}) - v(vcm))*1e3", f"let i{i}_na = i(vk{i})*1e9", f"print d{i}_mv i{i}_na"]
    deck += [".endc", ".end"]
    WORK.mkdir(parents=True, exist_ok=True)
    jobs = []
    for (corner, temp), vt in VTUNE.items():
        path = WORK / f"deck_{corner}_{temp}.sp"
        path.write_text("\n".join(deck).replace("VTUNE", repr(vt)) + "\n")
        jobs.append(((corner, temp), dict(folder=WORK / f"{corner}_{temp}", bench=str(path), corner=corner, temp=temp,
                                          cells_text="\n".join(cells) + "\n")))
    runs = runner().run_many(jobs, workers=min(len(jobs), 6))
    names = [f"d{i}_mv" for i in range(len(cands))] + [f"i{i}_na" for i in range(len(cands))]
    for key, values in runs.items():
        need(values, names, f"keeper study at {key}")
    # does ngspice's first Newton solve converge? the keeper alone, per candidate, at tt 27 C
    conv = {}
    for i, (name, stacks) in enumerate(cands.items()):
        folder = WORK / f"newton_{i}"
        folder.mkdir(parents=True, exist_ok=True)
        bench = folder / "k.sp"
        bench.write_text(f"keeper alone\nVvt vt 0 1.15\nXk out vt 0 kp{i}\n.control\nop\nlet vo = v(out)\nprint vo\n.endc\n.end\n")
        need(runner().run(folder / "run", str(bench), "tt", 27, "\n".join(keeper_subckt(f"kp{i}", stacks)) + "\n"), ["vo"], name)
        conv[name] = "gmin stepping" if "gmin stepping" in (folder / "run" / "run.log").read_text() else "Newton"
    points = list(VTUNE)
    head = " | ".join(f"{c} {t}" for c, t in points)
    text = [f"Generated by `python3 study/vcm_keeper.py` on {datetime.date.today()}; do not edit by hand.", "",
            "# The vcm keeper: its output minus the vcm cell's (mV) at the nine points", "",
            "The vcm cell of the committed sizes, vsl on ground, at the vtune of the ac bench's loop; each",
            "candidate on its own supply at the same vtune. 'first op' says whether ngspice's first Newton",
            "solve of the keeper alone converged, or fell back to gmin stepping (which, in the filter, makes",
            "every bench's operating point several times slower).", "",
            f"| keeper | spread | {head} | largest current (nA) | current at tt 27 C (nA) | first op |",
            "|---|---|" + "---|" * len(points) + "---|---|---|"]
    for i, name in enumerate(cands):
        d = np.array([runs[p][f"d{i}_mv"] for p in points])
        cur = np.array([abs(runs[p][f"i{i}_na"]) for p in points])
        text.append(f"| {name} | {d.max() - d.min():.1f} | " + " | ".join(f"{x:+.1f}" for x in d)
                    + f" | {cur.max():.0f} | {cur[points.index(('tt', 27))]:.0f} | {conv[name]} |")
    text += ["", "vcm cell output (V): " + ", ".join(f"{c} {t}: {runs[(c, t)]['vcm_v']:.4f}" for c, t in points)]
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
