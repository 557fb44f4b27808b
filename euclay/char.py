"""Characterisation of an lpf4 sizes table for the next sizing pass (architecture §2.3).

    python3 -m euclay.char [--sizes design/lpf4_sizes.toml] [--out design/lpf4_char.toml] [--work build/char]

It simulates the filter of the sizes table with the project's own benches (composed as signoff
composes them, euclay.ngspice) and writes what euclay.sizing needs:
- [cell]: benches/lpf4/char.sp at tt, 27 C, at the nominal vtune (where the tuning loop of the ac
  bench settles at tt, 27 C): pin capacitances and conductances of every cell kind.
- [filter]: the worst integrated noise of the nine points (noise bench, tuning loop); the filter's
  fc with vtune held at the clamp ends (ac bench): the greatest over temperature at ff, 1.0 V and
  the least at ss, 1.3 V, with d ln fc / d vtune there (1.29 V against 1.30 V); the supply current
  and the local ground's rise (op bench) at ss, 1.3 V, at the temperature of the least fc, which
  give the footer's resistance.
- the common-mode loop gain of each section at each of the nine points (char.sp at the vtune where
  the noise bench's loop settled there): the worst of the eighteen, and where.
- [reference]: the width scales, c_side and footer width of the table it measured.
Every run must give every figure, at every point, each a whole number printed once (euclay.ngspice.run
refuses a garbled, cut or repeated figure line), or it stops with the run's folder named.
"""

import argparse
import datetime
import math
import pathlib
import sys

from . import ngspice
from .blocks.lpf4 import load_sizes, lpf4_spice
from .measure.values import FigureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL_FIGURES = ("cin_ff", "cout_ff", "cq1_ff", "cq2_ff", "cqd_ff", "gm_ms", "gres_ms", "gq1_ms", "gq2_ms", "gqd_ms",
                "gcm_ms", "gmcm_ms", "gq1cm_ms", "gq2cm_ms")


def cm_loop(v, section):
    """The common-mode loop gain of a section (architecture §2.2) from char.sp's figures: two inversions
    around V1 -> Gm2 -> V2 -> Gm3 -> V1; V2 holds the outputs of Gm2 (M2 cells, each with its own CM
    conductance, so the ratio is one cell's), V1 those of Gm1, Gm3 and the damping cell:
        T = (Gm_cm / G_cm) * Gm_cm / (2 G_cm + G_cm,q)."""
    gmcm, gcm = -v["gmcm_ms"], v["gcm_ms"]
    return (gmcm / gcm) * gmcm / (2 * gcm + v[f"gq{section}cm_ms"])


def characterise(sizes, work):
    work = pathlib.Path(work)
    text = lpf4_spice(sizes)
    nom = ngspice.need(ngspice.run(work / "nominal", "ac", "tt", 27, text), ("vtune_v",), "ac at tt 27 C")
    vnom = nom["vtune_v"]
    cell = ngspice.need(ngspice.run(work / "cell", "char", "tt", 27, text, params={"vtune": vnom}), CELL_FIGURES,
                 "char at tt 27 C")
    jobs = [(("noise", c, t), dict(folder=work / f"noise_{c}_{t}", bench="noise", corner=c, temp=t, cells_text=text))
            for c, t in ngspice.POINTS]
    jobs += [(("clamp", c, t), dict(folder=work / f"clamp_{c}_{t}", bench="ac", corner=c, temp=t, cells_text=text,
                                    force_vtune=1.0 if c == "ff" else 1.3)) for c in ("ff", "ss") for t in ngspice.TEMPS]
    jobs += [(("op", "ss", t), dict(folder=work / f"op_ss_{t}", bench="op", corner="ss", temp=t, cells_text=text,
                                    force_vtune=1.3)) for t in ngspice.TEMPS]
    res = ngspice.run_many(jobs)
    noise = {(c, t): ngspice.need(res["noise", c, t], ("vn_uvrms",), f"noise at {c} {t} C")["vn_uvrms"] for c, t in ngspice.POINTS}
    locks = {(c, t): ngspice.need(res["noise", c, t], ("vtune_v",), f"noise at {c} {t} C")["vtune_v"] for c, t in ngspice.POINTS}
    cm_jobs = [((c, t), dict(folder=work / f"cm_{c}_{t}", bench="char", corner=c, temp=t, cells_text=text,
                             params={"vtune": locks[c, t]})) for c, t in ngspice.POINTS]
    loops = {}
    cm = ngspice.run_many(cm_jobs)
    for c, t in ngspice.POINTS:   # every point, each by its key: a run missing from the pool's answer fails
        v = ngspice.need(cm.get((c, t), FigureError("no run")), ("gcm_ms", "gmcm_ms", "gq1cm_ms", "gq2cm_ms"),
                         f"char at {c} {t} C")
        for sec in (1, 2):
            loops[sec, c, t] = cm_loop(v, sec)
    worst_loop = max(loops, key=loops.get)
    ff = {t: ngspice.need(res["clamp", "ff", t], ("fc_mhz",), f"ac at ff {t} C, 1.0 V")["fc_mhz"] for t in ngspice.TEMPS}
    ss = {t: ngspice.need(res["clamp", "ss", t], ("fc_mhz",), f"ac at ss {t} C, 1.3 V")["fc_mhz"] for t in ngspice.TEMPS}
    t_ss = min(ss, key=ss.get)
    lower = ngspice.need(ngspice.run(work / "slope", "ac", "ss", t_ss, text, force_vtune=1.29), ("fc_mhz",),
                  f"ac at ss {t_ss} C, 1.29 V")["fc_mhz"]
    op = ngspice.need(res["op", "ss", t_ss], ("idd_ma", "vsl_mv"), f"op at ss {t_ss} C, 1.3 V")
    worst = max(noise, key=noise.get)
    t_ff = max(ff, key=ff.get)
    f = sizes["filter"]
    return {
        "reference": {"width_scale": f["width_scale"], "gq1_scale": f["gq1_scale"], "gq2_scale": f["gq2_scale"],
                      "damp_scale": f["damp_scale"], "c_side_f": f["c_side_f"],
                      "footer_w_um": sizes["device"]["footer"]["w_um"]},
        "cell": {"vtune_nom_v": vnom, **{name: cell[name] for name in CELL_FIGURES}},
        "filter": {"noise_worst_uvrms": noise[worst], "fc_ff_1v0_mhz": ff[t_ff], "fc_ss_1v3_mhz": ss[t_ss],
                   "fc_slope_ss_1v3_per_v": math.log(ss[t_ss] / lower) / 0.01, "idd_ss_1v3_ma": op["idd_ma"],
                   "footer_r_ohm": op["vsl_mv"] / op["idd_ma"], "cm_loop_worst": loops[worst_loop],
                   "where": f"noise worst at {worst[0]} {worst[1]} C; ff 1.0 V greatest at {t_ff} C; ss 1.3 V least at {t_ss} C; "
                            f"CM loop gain worst in section {worst_loop[0]} at {worst_loop[1]} {worst_loop[2]} C"},
    }


def write(char, sizes_path, out, work):
    work = pathlib.Path(work).resolve()
    shown = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    lines = [f"# lpf4 characterisation: generated by `python3 -m euclay.char` on {datetime.date.today()} from",
             f"# {pathlib.Path(sizes_path).name} (the reference sizes); runs in {shown}; do not edit by hand.", ""]
    for name, table in char.items():
        lines.append(f"[{name}]")
        for key, value in table.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {float(f'{value:.7g}')!r}")
        lines.append("")
    pathlib.Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default=str(ROOT / "design" / "lpf4_sizes.toml"))
    parser.add_argument("--out", default=str(ROOT / "design" / "lpf4_char.toml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char"))
    args = parser.parse_args(argv)
    try:
        char = characterise(load_sizes(args.sizes), args.work)
    except (FigureError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    write(char, args.sizes, args.out, args.work)
    for name, table in char.items():
        print(f"[{name}] " + ", ".join(f"{k} {v:.5g}" if not isinstance(v, str) else v for k, v in table.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
