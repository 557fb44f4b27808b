"""The .ac check of the one capacitance function from geometry (euclay.prims.cmim_array.cmim_c):
one cap_cmim of the kit at w x l um, C = Im(I)/(2 pi f V) from benches/cmim/cmim_ac.sp at a corner
of Table 1 (its cap section: tt typ, ss wcs, ff bcs) and 27 C, against cmim_c at that cap corner.
They must agree within LIMIT (0.5 %): a function that is a factor 2 off, or that leaves out the
perimeter term (0.8 % of a 12.96 um square), fails.

    python3 -m euclay.measure.cmim_ac [--w 12.96] [--l 12.96] [--corner tt] [--work build/cmim_ac]

prints c_sim_ff, c_model_ff and dev_pct as 'name = value' and exits 1 past the limit.
"""

import argparse
import math
import sys

from .values import FigureError

BENCH = "benches/cmim/cmim_ac.sp"
LIMIT = 0.005   # relative


def simulate(folder, w_um, l_um, corner="tt"):
    """C (F) of one kit cap_cmim of w_um x l_um at corner (a corner of Table 1), 27 C; one
    ngspice run, one thread (euclay.ngspice.run); FigureError if the run or its figure fails."""
    from .. import ngspice
    values = ngspice.run(folder, BENCH, corner, 27, "", params={"w_um": w_um, "l_um": l_um}, timeout=120)
    return ngspice.need(values, ["c_ff"], f"{BENCH} at {corner}")["c_ff"] * 1e-15


def deviation(c_sim_f, c_model_f):
    """(c_model - c_sim) / c_sim; FigureError for a missing, non-finite or non-positive value."""
    for what, v in (("simulated C", c_sim_f), ("model C", c_model_f)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise FigureError(f"{what} = {v!r} is not a positive finite capacitance")
    return (c_model_f - c_sim_f) / c_sim_f


def check(c_sim_f, c_model_f, limit=LIMIT):
    """The deviation, or FigureError when it is past the limit."""
    dev = deviation(c_sim_f, c_model_f)
    if abs(dev) > limit:
        raise FigureError(f"cmim_c gives {c_model_f * 1e15:.4f} fF, the kit's model {c_sim_f * 1e15:.4f} fF: "
                          f"{dev * 100:+.3f} % against +-{limit * 100:g} %")
    return dev


def main(argv=None):
    from .. import ngspice
    from ..prims.cmim_array import cmim_c
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--w", type=float, default=12.96)
    parser.add_argument("--l", type=float, default=12.96)
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--work", default="build/cmim_ac")
    args = parser.parse_args(argv)
    cap = ngspice.CORNERS[args.corner][2]
    c_sim = simulate(args.work, args.w, args.l, args.corner)
    c_model = cmim_c(args.w, args.l, cap)
    print(f"c_sim_ff = {c_sim * 1e15:.6g}\nc_model_ff = {c_model * 1e15:.6g}\ndev_pct = {deviation(c_sim, c_model) * 100:.4g}")
    try:
        check(c_sim, c_model)
    except FigureError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
