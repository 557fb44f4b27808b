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
from .sizing import cm_loop, read_design

CELL_FIGURES = ("cin_ff", "cout_ff", "cq1_ff", "cq2_ff", "cqd_ff", "gm_ms", "gres_ms", "gq1_ms", "gq2_ms", "gqd_ms",
                "gcm_ms", "gmcm_ms", "gq1cm_ms", "gq2cm_ms")
SLOPE_STEP = 0.01   # V: d ln fc / d vtune from the upper clamp and this far below it


def characterise(sizes, work, extracted=None):
    """The reference sizes, the cells' pin capacitances and conductances at tt 27 C and the nominal
    vtune, and the filter's figures: the worst noise of the points; fc at the clamps, the greatest
    over temperature at ff on the lower clamp and the least at ss on the upper, on either view of
    the block at the nominal loads or the load range's end, and apart from those on the view that
    the mismatch rows are judged on at the nominal loads, with its slope at the upper clamp; the
    supply current and the footer's resistance there; the worst common-mode loop gain of the
    sections at the vtune each point locks to; and the tracking ratio, fc at tt 27 C where the loop
    locks over the loop's reference frequency. The cells and the noise run on the schematic with
    each node's extracted wiring as lumped capacitors. With an RC extraction (extracted, its text)
    the two views are the extraction and the schematic, and the tracking runs on the extraction,
    because the signal nodes' wiring resistance lowers fc where the replica does not see it;
    without one they are the schematic with its wiring lumped and the schematic. The footer's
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
    # the window's ends on both views of the block, at the nominal loads and at the end of the output
    # load range that moves fc outwards: the least load at ff on the lower clamp, the greatest at ss
    # on the upper. The mismatch rows are judged on the first view.
    if extracted is not None:
        views = {"extraction": extracted, "schematic": lpf4_spice(sizes)}
    else:
        views = {"schematic with the wiring lumped": text, "schematic": lpf4_spice(sizes)}
    judged = next(iter(views))
    least, most = read_design()["spec"]["load_out_ff"]
    ends = {"ff": (lo, {"cout": f"{least:g}f"}), "ss": (hi, {"cout": f"{most:g}f"})}
    clamps = [(c, t, view, load) for c in ends for t in bench.temps for view in views for load in ("nominal", "end")]
    jobs += [(("clamp",) + key, dict(folder=work / "clamp_{}_{}_{}_{}".format(*key).replace(" ", "_"), bench="ac",
                                     corner=key[0], temp=key[1], cells_text=views[key[2]],
                                     params=ends[key[0]][1] if key[3] == "end" else None,
                                     replace=hold_vtune(ends[key[0]][0]))) for key in clamps]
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
    fc = {key: need(res[("clamp",) + key], ("fc_mhz",), "ac at {} {} C, {} V, on the {} ({} loads)".format(
          key[0], key[1], ends[key[0]][0], key[2], key[3]))["fc_mhz"] for key in clamps}
    ff = {"all": max((k for k in fc if k[0] == "ff"), key=fc.get),
          "mc": max((k for k in fc if k[0] == "ff" and k[2] == judged and k[3] == "nominal"), key=fc.get)}
    ss = {"all": min((k for k in fc if k[0] == "ss"), key=fc.get),
          "mc": min((k for k in fc if k[0] == "ss" and k[2] == judged and k[3] == "nominal"), key=fc.get)}
    _, t_ss, v_ss, _ = ss["mc"]
    below = round(hi - SLOPE_STEP, 6)
    lower = need(bench.run(work / "slope", "ac", "ss", t_ss, views[v_ss], replace=hold_vtune(below)), ("fc_mhz",),
                  f"ac at ss {t_ss} C, {below} V, on the {v_ss}")["fc_mhz"]
    op = need(res["op", "ss", t_ss], ("idd_ma", "vsl_mv"), f"op at ss {t_ss} C, {hi} V")
    track = need(res["track"], ("fc_mhz", "vtune_v"), "ac at tt 27 C")
    if not lo < track["vtune_v"] < hi:
        raise FigureError(f"ac at tt 27 C: the loop rests at its clamp ({track['vtune_v']} V), so fc there is no tracking figure")
    worst = max(noise, key=noise.get)
    at = lambda key: f"{key[1]} C on the {key[2]}" + (f" at the load's end" if key[3] == "end" else "")
    f = sizes["filter"]
    return {
        "reference": {"width_scale": f["width_scale"], "gq1_scale": f["gq1_scale"], "gq2_scale": f["gq2_scale"],
                      "damp_scale": f["damp_scale"], "c_side_f": f["c_side_f"], "rep_trim": f["rep_trim"],
                      "footer_w_um": sizes["device"]["footer"]["w_um"]},
        "cell": {"vtune_nom_v": vnom, **{name: cell[name] for name in CELL_FIGURES}},
        "filter": {"noise_worst_uvrms": noise[worst], "fc_ff_1v0_mhz": fc[ff["all"]], "fc_ss_1v3_mhz": fc[ss["all"]],
                   "fc_ff_1v0_mc_mhz": fc[ff["mc"]], "fc_ss_1v3_mc_mhz": fc[ss["mc"]],
                   "fc_slope_ss_1v3_per_v": math.log(fc[ss["mc"]] / lower) / SLOPE_STEP, "idd_ss_1v3_ma": op["idd_ma"],
                   "footer_r_ohm": op["vsl_mv"] / op["idd_ma"], "cm_loop_worst": loops[worst_loop],
                   "track_ratio": track["fc_mhz"] * 1e6 / tune.fref,
                   "where": f"noise worst at {worst[0]} {worst[1]} C; ff {lo} V greatest at {at(ff['all'])}, at the nominal "
                            f"loads on the {judged} at {ff['mc'][1]} C; ss {hi} V least at {at(ss['all'])}, at the nominal "
                            f"loads on the {judged} at {ss['mc'][1]} C; CM loop gain worst in section {worst_loop[0]} at "
                            f"{worst_loop[1]} {worst_loop[2]} C; tracking on the {judged}"},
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
