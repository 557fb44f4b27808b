"""The fc cross-check of architecture §2.3, eq. 4.

    fc_meas ~ (1 - p) gm_op / (2 pi c_side_drawn),   p = c_par / c_side of that node

The check: ratio = fc_meas / (gm_op / (2 pi c_side_drawn)) / (1 - p) lies within 1/1.4 .. 1.4
(both ends included). gm_op and fc come from one bench run (its 'fc_mhz = ...' and
'gm_op_ms = ...' lines); c_side_drawn_f and p from the node's table in the sizes file:

    [node.NAME]
    c_side_drawn_f = 0.9e-12
    p = 0.3

    python3 -m euclay.measure.fc_check --bench-out FILE --sizes TOML --node NAME
prints 'fc_ratio = ...' and exits 0 inside the window; otherwise prints 'Error: ...' and exits 1.

    python3 -m euclay.measure.fc_check --run [--netlist build/netlist/lpf4.spice]
first simulates benches/lpf4/fc_check.sp on that netlist at tt, 27 C (euclay.ngspice, composed as
signoff composes a deck) into build/check/fc/, then checks node s1b of design/lpf4_sizes.toml.
"""

import math
import pathlib
import sys
import tomllib

from .values import ErrorParser, FigureError, bench_figures, read_text

WINDOW = 1.4
ENDS = 1e-9            # the ends are included: a ratio on an end to within rounding passes
NODE_KEYS = ("c_side_drawn_f", "p")


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{what} = {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise FigureError(f"{what} = {value!r} is not a positive finite number")
    return float(value)


def predicted_fc_hz(gm_s, c_side_drawn_f, p):
    """Eq. 4: (1 - p) gm / (2 pi c_side_drawn)."""
    gm = _positive(gm_s, "gm")
    c = _positive(c_side_drawn_f, "c_side_drawn_f")
    if isinstance(p, bool) or not isinstance(p, (int, float)) or not (0 <= p < 1):
        raise FigureError(f"p = {p!r} is not a number in [0, 1)")
    return (1 - p) * gm / (2 * math.pi * c)


def ratio(fc_hz, gm_s, c_side_drawn_f, p):
    """fc_meas / (gm / (2 pi c_side_drawn)) / (1 - p)."""
    return _positive(fc_hz, "fc") / predicted_fc_hz(gm_s, c_side_drawn_f, p)


def check(fc_hz, gm_s, c_side_drawn_f, p):
    """The ratio, or FigureError when it lies outside 1/1.4 .. 1.4."""
    r = ratio(fc_hz, gm_s, c_side_drawn_f, p)
    if not ((1 - ENDS) / WINDOW <= r <= WINDOW * (1 + ENDS)):
        raise FigureError(f"fc cross-check: ratio {r:.4g} outside 1/{WINDOW:g}..{WINDOW:g}")
    return r


def read_node(path, node):
    """(c_side_drawn_f, p) of [node.NAME] in the sizes TOML; a missing, unknown or garbled key fails."""
    path = pathlib.Path(path)
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise FigureError(f"{path}: not TOML ({err})") from None
    nodes = table.get("node")
    if not isinstance(nodes, dict) or not isinstance(nodes.get(node), dict):
        raise FigureError(f"{path}: no table [node.{node}]")
    entry = nodes[node]
    missing = [key for key in NODE_KEYS if key not in entry]
    if missing:
        raise FigureError(f"{path} [node.{node}]: missing {', '.join(missing)}")
    from ..blocks.lpf4 import NODE_KEYS as KNOWN   # every key a sizes table's node may hold
    unknown = sorted(set(entry) - set(KNOWN) - set(NODE_KEYS))
    if unknown:
        raise FigureError(f"{path} [node.{node}]: unknown key {', '.join(unknown)}")
    for key in NODE_KEYS:   # the others are the sizes loader's to check
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"{path} [node.{node}] {key} = {value!r} is not a finite number")
    return float(entry["c_side_drawn_f"]), float(entry["p"])


def read_bench(path):
    """(fc in Hz, gm_op in S) from a bench output's 'fc_mhz = ...' and 'gm_op_ms = ...' lines."""
    path = pathlib.Path(path)
    text = read_text(path)
    found = bench_figures(text, ["fc_mhz", "gm_op_ms"])
    return found["fc_mhz"] * 1e6, found["gm_op_ms"] * 1e-3


def main(argv=None):
    parser = ErrorParser(prog="python3 -m euclay.measure.fc_check",
                     description="fc against eq. 4 of the architecture (§2.3).")
    parser.add_argument("--bench-out", help="bench output with fc_mhz and gm_op_ms")
    parser.add_argument("--sizes", help="sizes TOML holding [node.NAME]")
    parser.add_argument("--node", help="the integrating node's name")
    parser.add_argument("--run", action="store_true", help="simulate the schematic first (tt, 27 C)")
    parser.add_argument("--netlist", default="build/netlist/lpf4.spice", help="with --run: the lpf4 netlist")
    args = parser.parse_args(argv)
    root = pathlib.Path(__file__).resolve().parents[2]
    try:
        if args.run:
            from .. import ngspice
            netlist = pathlib.Path(args.netlist)
            if not netlist.is_file():
                raise FigureError(f"{netlist}: no lpf4 netlist (make netlists writes it)")
            folder = root / "build" / "check" / "fc"
            ngspice.run(folder, "fc_check", "tt", 27, netlist.read_text())
            args.bench_out = args.bench_out or str(folder / "run.log")
            args.sizes = args.sizes or str(root / "design" / "lpf4_sizes.toml")
            args.node = args.node or "s1b"
        if not (args.bench_out and args.sizes and args.node):
            raise FigureError("give --bench-out, --sizes and --node, or --run")
        fc, gm = read_bench(args.bench_out)
        c_side, p = read_node(args.sizes, args.node)
        r = check(fc, gm, c_side, p)
    except FigureError as err:
        print(f"Error: {err}")
        return 1
    print(f"fc_ratio = {r:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
