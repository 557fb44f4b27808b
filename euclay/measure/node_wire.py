"""Wiring capacitance of lpf4's integrator nodes, from the RC extraction of its layout."""

import argparse
import datetime
import math
import pathlib
import sys
import tempfile

from .pincap import capacitors, net_of, solve_c, subckt_body
from .values import FigureError, read_text

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "design" / "lpf4_wire.toml"
AC_AGREE = 0.005
AGAINST = 0.01          # the layout's wiring against the table the sizing read
FREQ = 1e6


def node_wiring(text, nodes, top="lpf4"):
    """{node: {"p_f", "n_f", "pn_f", "side_f"}}: each net's capacitance to every net but its partner
    (p_f, n_f), the coupling between the two (pn_f), and the per-side figure of the differential
    half circuit, side_f = (p_f + n_f)/2 + 2 pn_f. Fails on a node net the netlist lacks, a net with
    no capacitance, or a capacitor line it cannot read."""
    _, lines = subckt_body(text, top)
    wanted = {net for pair in nodes.values() for net in pair}
    total = {net: 0.0 for net in wanted}
    coupling = {name: 0.0 for name in nodes}
    pair_of = {frozenset(pair): name for name, pair in nodes.items()}
    seen, count = set(), 0
    for raw, words in lines:
        if words[0][0] in "Rr":
            seen.update(net_of(word) for word in words[1:3])
    for a, b, value in capacitors(lines):
        seen.update((a, b))
        count += 1
        if a == b:
            continue
        name = pair_of.get(frozenset((a, b)))
        if name is not None:
            coupling[name] += value
            continue
        for net in (a, b):
            if net in total:
                total[net] += value
    if not count:
        raise FigureError(f".subckt {top} holds no capacitor: not an extraction with parasitics")
    absent = sorted(wanted - seen)
    if absent:
        raise FigureError(f".subckt {top} has no net {', '.join(absent)}")
    empty = sorted(net for net, c in total.items() if c <= 0)
    if empty:
        raise FigureError(f"no wiring capacitance on {', '.join(empty)}")
    out = {}
    for name, (p, n) in nodes.items():
        side = (total[p] + total[n]) / 2 + 2 * coupling[name]
        out[name] = {"p_f": total[p], "n_f": total[n], "pn_f": coupling[name], "side_f": side}
    return out


def ac_side(text, nodes, folder, top="lpf4", freq=FREQ):
    """{node: side_f} by ngspice: the wiring alone (R and C lines), p and n of one node driven with
    +-0.5 V AC at one subnode each, one subnode of every other net held at ground, every node
    shunted by 1 Tohm so that pieces with no resistor to the rest still solve. The per-side figure
    is the mean of the two drive currents over omega times 0.5 V."""
    _, lines = subckt_body(text, top)
    body = [raw for raw, words in lines if words[0][0] in "CcRr"]
    subnodes = {}
    for raw, words in lines:
        if words[0][0] in "CcRr":
            for word in words[1:3]:
                if word != "0":
                    subnodes.setdefault(net_of(word), word)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for name, (p, n) in nodes.items():
        missing = [net for net in (p, n) if net not in subnodes]
        if missing:
            raise FigureError(f"node {name}: no wiring on {', '.join(missing)}")
        ties = [f"Vtie{k} {node} 0 0" for k, (net, node) in enumerate(sorted(subnodes.items())) if net not in (p, n)]
        deck = [f"node wiring cross-check: {top}, node {name} driven differentially", *body, *ties,
                f"Vp {subnodes[p]} 0 dc 0 ac 0.5", f"Vn {subnodes[n]} 0 dc 0 ac 0.5 180",
                ".option rshunt=1e12", ".control", f"ac lin 1 {freq:g} {freq:g}",
                f"let c = (imag(-i(vp)) - imag(-i(vn)))/2/(2*pi*{freq:g}*0.5)", 'echo "c = $&c"', ".endc", ".end", ""]
        out[name] = solve_c(folder, f"wire_{name}.sp", "\n".join(deck), timeout=300)
    return out


def read_table(path, nodes):
    """{node: side_f} of a wiring table, read by the sizing's own reader (every node, each figure
    whole, side consistent with p, n and pn); FigureError on a missing or garbled table."""
    from ..blocks.lpf4.sizing import SizingError, read_wire
    try:
        return {name: entry["side_ff"] * 1e-15 for name, entry in read_wire(path, nodes).items()}
    except SizingError as error:
        raise FigureError(str(error)) from None


def compare(measured, table, tolerance=AGAINST):
    """Lines naming each node whose measured per-side wiring is more than tolerance off the table's."""
    bad = []
    for name, side in table.items():
        rel = abs(measured[name]["side_f"] - side) / side
        if rel > tolerance:
            bad.append(f"{name}: {measured[name]['side_f'] * 1e15:.2f} fF on the layout against {side * 1e15:.2f} fF in the "
                       f"table, {rel * 100:.2f} % apart (more than {tolerance * 100:g} %): run the sizing on this extraction")
    return bad


def write(wiring, source, out=OUT):
    lines = [f"# lpf4 wiring capacitance of each integrator node: generated by `python3 -m euclay.measure.node_wire`",
             f"# on {datetime.date.today()} from {source}; do not edit by hand.",
             "# p_ff, n_ff: each net to every net but its partner; pn_ff: between the two; side_ff = (p + n)/2 + 2 pn.",
             "# Read by the sizing (design/lpf4_design.toml names this file).", ""]
    for name, entry in wiring.items():
        lines.append(f"[node.{name}]")
        for key in ("p_f", "n_f", "pn_f", "side_f"):
            lines.append(f"{key[:-2]}_ff = {float(f'{entry[key] * 1e15:.5g}')!r}")
        lines.append("")
    pathlib.Path(out).write_text("\n".join(lines))


def main(argv=None):
    from ..blocks.lpf4.netlist import NODES

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the RC extraction of lpf4 (signoff extract signoff/lpf4.toml lpf4)")
    parser.add_argument("--out", help="write the wiring table here")
    parser.add_argument("--ac", action="store_true", help="also solve each node's per-side figure with ngspice .ac")
    parser.add_argument("--against", help="a wiring table the layout's wiring must equal within 1 %%")
    args = parser.parse_args(argv)
    try:
        text = read_text(args.netlist)
        wiring = node_wiring(text, NODES)
        table = read_table(args.against, NODES) if args.against else None
        ac = None
        if args.ac:
            with tempfile.TemporaryDirectory() as tmp:
                ac = ac_side(text, NODES, tmp)
    except FigureError as error:
        print(f"node_wire: FAIL {error}")
        return 1
    bad = []
    for name, entry in wiring.items():
        print(f"{name}: p {entry['p_f'] * 1e15:.2f} fF, n {entry['n_f'] * 1e15:.2f} fF, "
              f"pn {entry['pn_f'] * 1e15:.2f} fF, side {entry['side_f'] * 1e15:.2f} fF")
        if ac is not None:
            rel = abs(ac[name] - entry["side_f"]) / entry["side_f"]
            print(f"{name}: side by ngspice .ac {ac[name] * 1e15:.2f} fF ({rel * 100:.2f} % apart)")
            if not (math.isfinite(rel) and rel <= AC_AGREE):
                bad.append(f"{name}: the sum and ngspice's .ac differ by {rel * 100:.2f} %")
    if table is not None:
        bad += compare(wiring, table)
    if bad:
        print("node_wire: FAIL " + "; ".join(bad))
        return 1
    if args.out:
        source = pathlib.Path(args.netlist).resolve()
        write(wiring, source.relative_to(ROOT) if source.is_relative_to(ROOT) else source, args.out)
    print("node_wire: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
