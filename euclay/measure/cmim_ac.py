"""The .ac check of cmim_c, the one capacitance function from geometry, against the kit's cap_cmim."""

import argparse
import functools
import pathlib
import sys

from .. import tables
from ..ngspice import Runner, need
from ..prims.cmim_array import cmim_c
from .values import FigureError

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = "cmim_ac"
# relative; a function a factor 2 off, or without the perimeter term (0.8 % of a 12.96 um square), fails
LIMIT = 0.005


@functools.cache
def runner():
    return Runner(ROOT / "signoff" / "primitives.limits.toml", ROOT / "benches" / "cmim")


def simulate(folder, w_um, l_um, corner="tt"):
    """C (F) of one kit cap_cmim of w_um x l_um at a corner of the primitives' limits file, 27 C, by
    one ngspice run; FigureError if the run or its figure fails."""
    values = runner().run(folder, BENCH, corner, 27, "", params={"w_um": w_um, "l_um": l_um}, timeout=120)
    return need(values, ["c_ff"], f"{BENCH} at {corner}")["c_ff"] * 1e-15


def deviation(c_sim_f, c_model_f):
    """(c_model - c_sim) / c_sim; FigureError for a missing, non-finite or non-positive value."""
    for what, v in (("simulated C", c_sim_f), ("model C", c_model_f)):
        if tables.finite(v, what, FigureError) <= 0:
            raise FigureError(f"{what} = {v!r} is not a positive capacitance")
    return (c_model_f - c_sim_f) / c_sim_f


def check(c_sim_f, c_model_f, limit=LIMIT):
    """The deviation, or FigureError when it is past the limit."""
    dev = deviation(c_sim_f, c_model_f)
    if abs(dev) > limit:
        raise FigureError(f"cmim_c gives {c_model_f * 1e15:.4f} fF, the kit's model {c_sim_f * 1e15:.4f} fF: "
                          f"{dev * 100:+.3f} % against +-{limit * 100:g} %")
    return dev


def main(argv=None):
    corners = runner().corners
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--w", type=float, default=12.96)
    parser.add_argument("--l", type=float, default=12.96)
    parser.add_argument("--corner", default="tt", choices=sorted(corners))
    parser.add_argument("--work", default="build/cmim_ac")
    args = parser.parse_args(argv)
    cap = corners[args.corner][2]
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
