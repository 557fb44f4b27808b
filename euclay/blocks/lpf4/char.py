"""Characterisation of an lpf4 sizes table for the next sizing pass."""

import argparse
import datetime
import math
import pathlib
import sys

from ...measure.values import FigureError
from ...ngspice import need
from .bench import ROOT, hold_vtune, loop, runner
from .netlist import lpf4_spice
from .sizes import SIZES, load_sizes
from .sizing import cm_loop

CELL_FIGURES = ("cin_ff", "cout_ff", "cq1_ff", "cq2_ff", "cqd_ff", "gm_ms", "gres_ms", "gq1_ms", "gq2_ms", "gqd_ms",
                "gcm_ms", "gmcm_ms", "gq1cm_ms", "gq2cm_ms")
SLOPE_STEP = 0.01   # V: d ln fc / d vtune from the upper clamp and this far below it


def characterise(sizes, work, extracted=None):
    """The reference sizes, the cells' pin capacitances and conductances at tt 27 C and the nominal
    vtune, and the filter's figures: the worst noise of the points, fc at the clamps (the greatest
    over temperature at ff on the lower clamp, the least at ss on the upper, with its slope there),
    the supply current and the footer's resistance at that point, the worst common-mode loop gain
    of the sections at the vtune each point locks to, and the tracking ratio: fc at tt 27 C where
    the loop locks, over the loop's reference frequency. The cells and the noise run on the
    schematic with each node's extracted wiring as lumped capacitors; with an RC extraction
    (extracted, its text), fc at the clamps, its slope and the tracking ratio run on it, because
    the signal nodes' wiring resistance lowers fc where the replica does not see it; the footer's
    resistance stays the schematic's, without the rails' wiring, which a wider footer would not
    lower. Every run must give every figure, each a whole number printed once, or FigureError
    names the run."""
    work = pathlib.Path(work)
    bench, tune = runner(), loop()
    lo, hi = tune.clamp_lo, tune.clamp_hi
    text = lpf4_spice(sizes, wiring=True)
    filt = extracted if extracted is not None else text
    nom = need(bench.run(work / "nominal", "ac", "tt", 27, text), ("vtune_v",), "ac at tt 27 C")
    vnom = nom["vtune_v"]
    cell = need(bench.run(work / "cell", "char", "tt", 27, text, params={"vtune": vnom}), CELL_FIGURES, "char at tt 27 C")
    jobs = [(("noise", c, t), dict(folder=work / f"noise_{c}_{t}", bench="noise", corner=c, temp=t, cells_text=text))
            for c, t in bench.points]
    jobs += [(("clamp", c, t), dict(folder=work / f"clamp_{c}_{t}", bench="ac", corner=c, temp=t, cells_text=filt,
                                    replace=hold_vtune(lo if c == "ff" else hi))) for c in ("ff", "ss") for t in bench.temps]
    jobs += [(("op", "ss", t), dict(folder=work / f"op_ss_{t}", bench="op", corner="ss", temp=t, cells_text=text,
                                    replace=hold_vtune(hi))) for t in bench.temps]
    jobs += [("track", dict(folder=work / "track", bench="ac", corner="tt", temp=27, cells_text=filt))]
    res = bench.run_many(jobs)
    noise = {(c, t): need(res["noise", c, t], ("vn_uvrms",), f"noise at {c} {t} C")["vn_uvrms"] for c, t in bench.points}
    locks = {(c, t): need(res["noise", c, t], ("vtune_v",), f"noise at {c} {t} C")["vtune_v"] for c, t in bench.points}
    cm_jobs = [((c, t), dict(folder=work / f"cm_{c}_{t}", bench="char", corner=c, temp=t, cells_text=text,
                             params={"vtune": locks[c, t]})) for c, t in bench.points]
    loops = {}
    cm = bench.run_many(cm_jobs)
    for c, t in bench.points:   # every point, each by its key: a run missing from the pool's answer fails
        v = need(cm.get((c, t), FigureError("no run")), ("gcm_ms", "gmcm_ms", "gq1cm_ms", "gq2cm_ms"), f"char at {c} {t} C")
        for sec in (1, 2):
            loops[sec, c, t] = cm_loop(-v["gmcm_ms"], v["gcm_ms"], v[f"gq{sec}cm_ms"])
    worst_loop = max(loops, key=loops.get)
    ff = {t: need(res["clamp", "ff", t], ("fc_mhz",), f"ac at ff {t} C, {lo} V")["fc_mhz"] for t in bench.temps}
    ss = {t: need(res["clamp", "ss", t], ("fc_mhz",), f"ac at ss {t} C, {hi} V")["fc_mhz"] for t in bench.temps}
    t_ss = min(ss, key=ss.get)
    below = round(hi - SLOPE_STEP, 6)
    lower = need(bench.run(work / "slope", "ac", "ss", t_ss, filt, replace=hold_vtune(below)), ("fc_mhz",),
                  f"ac at ss {t_ss} C, {below} V")["fc_mhz"]
    op = need(res["op", "ss", t_ss], ("idd_ma", "vsl_mv"), f"op at ss {t_ss} C, {hi} V")
    track = need(res["track"], ("fc_mhz", "vtune_v"), "ac at tt 27 C")
    if not lo < track["vtune_v"] < hi:
        raise FigureError(f"ac at tt 27 C: the loop rests at its clamp ({track['vtune_v']} V), so fc there is no tracking figure")
    worst = max(noise, key=noise.get)
    t_ff = max(ff, key=ff.get)
    f = sizes["filter"]
    return {
        "reference": {"width_scale": f["width_scale"], "gq1_scale": f["gq1_scale"], "gq2_scale": f["gq2_scale"],
                      "damp_scale": f["damp_scale"], "c_side_f": f["c_side_f"], "rep_trim": f["rep_trim"],
                      "footer_w_um": sizes["device"]["footer"]["w_um"]},
        "cell": {"vtune_nom_v": vnom, **{name: cell[name] for name in CELL_FIGURES}},
        "filter": {"noise_worst_uvrms": noise[worst], "fc_ff_1v0_mhz": ff[t_ff], "fc_ss_1v3_mhz": ss[t_ss],
                   "fc_slope_ss_1v3_per_v": math.log(ss[t_ss] / lower) / SLOPE_STEP, "idd_ss_1v3_ma": op["idd_ma"],
                   "footer_r_ohm": op["vsl_mv"] / op["idd_ma"], "cm_loop_worst": loops[worst_loop],
                   "track_ratio": track["fc_mhz"] * 1e6 / tune.fref,
                   "where": f"noise worst at {worst[0]} {worst[1]} C; ff {lo} V greatest at {t_ff} C; ss {hi} V least at {t_ss} C; "
                            f"CM loop gain worst in section {worst_loop[0]} at {worst_loop[1]} {worst_loop[2]} C; "
                            f"clamps and tracking on {'the RC extraction' if extracted is not None else 'the schematic'}"},
    }


def write(char, sizes_path, out, work, extracted=None):
    work = pathlib.Path(work).resolve()
    shown = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    lines = [f"# lpf4 characterisation: generated by `python3 -m euclay.blocks.lpf4.char` on {datetime.date.today()} from",
             f"# {pathlib.Path(sizes_path).name} (the reference sizes)"
             + (f" and the RC extraction {extracted} of their layout" if extracted else "") + f"; runs in {shown};",
             "# do not edit by hand.", ""]
    for name, table in char.items():
        lines.append(f"[{name}]")
        for key, value in table.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {float(f'{value:.7g}')!r}")
        lines.append("")
    pathlib.Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(ROOT / "design" / "lpf4_char.toml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char"))
    parser.add_argument("--extracted", help="the RC extraction of the reference sizes' layout (signoff extract)")
    args = parser.parse_args(argv)
    try:
        extracted = None
        if args.extracted:
            try:
                extracted = pathlib.Path(args.extracted).read_text()
            except OSError as error:
                raise FigureError(f"{args.extracted}: cannot read the extraction ({error.strerror})") from None
        char = characterise(load_sizes(args.sizes), args.work, extracted)
    except (FigureError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    write(char, args.sizes, args.out, args.work, args.extracted)
    for name, table in char.items():
        print(f"[{name}] " + ", ".join(f"{k} {v:.5g}" if not isinstance(v, str) else v for k, v in table.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
