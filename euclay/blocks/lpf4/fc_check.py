"""The fc cross-check of eq. 4 (architecture §2.3) on one integrator node."""

import math
import pathlib
import sys

from ... import tables
from ...measure.values import ErrorParser, FigureError, bench_figures, read_text
from ...ngspice import need
from .bench import ROOT, hold_vtune, runner
from .sizes import NODE_KEYS, SIZES

WINDOW = 1.4
ENDS = 1e-9            # a ratio on an end to within rounding passes
NEEDED = ("c_side_drawn_f", "p")


def _positive(value, what):
    value = tables.finite(value, what, FigureError)
    if not value > 0:
        raise FigureError(f"{what} = {value!r} is not a positive finite number")
    return value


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
    """The ratio, or FigureError when it lies outside 1/1.4 .. 1.4 (both ends included)."""
    r = ratio(fc_hz, gm_s, c_side_drawn_f, p)
    if not ((1 - ENDS) / WINDOW <= r <= WINDOW * (1 + ENDS)):
        raise FigureError(f"fc cross-check: ratio {r:.4g} outside 1/{WINDOW:g}..{WINDOW:g}")
    return r


def read_node(path, node):
    """(c_side_drawn_f, p) of [node.NAME] in a sizes table. Keys of a sizes table's node other than
    these two are allowed and left to the sizes loader; any other key fails."""
    doc = tables.read(path, "a sizes table", FigureError)
    nodes = doc.get("node")
    if not isinstance(nodes, dict) or not isinstance(nodes.get(node), dict):
        raise FigureError(f"{path}: no table [node.{node}]")
    where = f"{path} [node.{node}]"
    entry = tables.keys(nodes[node], NEEDED, where, FigureError, optional=NODE_KEYS)
    return tuple(tables.finite(entry[key], f"{where} {key}", FigureError) for key in NEEDED)


def read_bench(path):
    """(fc in Hz, gm_op in S) from a bench output's 'fc_mhz = ...' and 'gm_op_ms = ...' lines."""
    path = pathlib.Path(path)
    text = read_text(path)
    found = bench_figures(text, ["fc_mhz", "gm_op_ms"])
    return found["fc_mhz"] * 1e6, found["gm_op_ms"] * 1e-3


def main(argv=None):
    parser = ErrorParser(prog="python3 -m euclay.blocks.lpf4.fc_check",
                         description="fc against eq. 4 of the architecture (§2.3).")
    parser.add_argument("--bench-out", help="bench output with fc_mhz and gm_op_ms")
    parser.add_argument("--sizes", help="sizes TOML holding [node.NAME]")
    parser.add_argument("--node", help="the integrating node's name")
    parser.add_argument("--run", action="store_true", help="simulate the schematic first (tt, 27 C)")
    parser.add_argument("--netlist", default="build/netlist/lpf4.spice", help="with --run: the lpf4 netlist")
    parser.add_argument("--extracted", help="with --run: fc from the ac bench on this RC extraction, and gm_op from "
                                            "the schematic at the vtune its loop found")
    args = parser.parse_args(argv)
    fc = gm = None
    try:
        if args.run:
            netlist = pathlib.Path(args.netlist)
            if not netlist.is_file():
                raise FigureError(f"{netlist}: no lpf4 netlist (make netlists writes it)")
            folder = ROOT / "build" / "check" / "fc"
            replace = None
            if args.extracted:
                extracted = pathlib.Path(args.extracted)
                if not extracted.is_file():
                    raise FigureError(f"{extracted}: no extraction (signoff extract signoff/lpf4.toml lpf4 writes it)")
                found = need(runner().run(ROOT / "build" / "check" / "fc_extracted", "ac", "tt", 27, extracted.read_text()),
                             ("fc_mhz", "vtune_v"), f"the ac bench on {extracted}")
                replace = hold_vtune(found["vtune_v"])
            schematic = runner().run(folder, "fc_check", "tt", 27, netlist.read_text(), replace=replace)
            if args.extracted:
                gm_ms = need(schematic, ("gm_op_ms",), "fc_check on the schematic")["gm_op_ms"]
                fc, gm = found["fc_mhz"] * 1e6, gm_ms * 1e-3
                print(f"fc_extracted_mhz = {found['fc_mhz']:.6g}")
                print(f"vtune_v = {found['vtune_v']:.6g}")
                print(f"gm_op_ms = {gm_ms:.6g}")
                if args.bench_out:
                    pathlib.Path(args.bench_out).write_text(f"fc_mhz = {found['fc_mhz']!r}\ngm_op_ms = {gm_ms!r}\n")
            args.bench_out = args.bench_out or str(folder / "run.log")
            args.sizes = args.sizes or str(SIZES)
            args.node = args.node or "s1b"
        elif not (args.bench_out and args.sizes and args.node):
            raise FigureError("give --bench-out, --sizes and --node, or --run")
        if fc is None:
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
