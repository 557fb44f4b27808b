"""Pin capacitances of an extracted cell, and the check that its p and n pins match."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile

from .values import FigureError, read_text

PAIRS = [("outp", "outn"), ("inp", "inn")]
TOLERANCE = 0.02          # p and n pin capacitances equal within 2 %
AC_AGREE = 0.005          # the summation against ngspice's .ac
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnua]?)F?\Z", re.I)


def cap_value(text, where):
    m = VALUE.match(text)
    if not m:
        raise FigureError(f"{where}: capacitance {text!r} is not a number")
    value = float(m[1]) * SUFFIX[m[2].lower()]
    if not math.isfinite(value) or value < 0:
        raise FigureError(f"{where}: capacitance {text!r} is not a finite non-negative number")
    return value


def net_of(node):
    return node.split("__", 1)[0]


def subckt_body(text, top):
    """(ports, lines) of .subckt top in an extracted netlist; FigureError if it is missing or unended."""
    lines, ports, inside = [], None, False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == top:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append((raw, words))
    if ports is None:
        raise FigureError(f"no .subckt {top} in the extracted netlist")
    raise FigureError(f".subckt {top} has no .ends: the extracted netlist is cut short")


def capacitors(lines):
    """(net, net, F) of each capacitor line of a subcircuit body (subckt_body's lines); FigureError on
    a line cut short or a value it cannot read."""
    for raw, words in lines:
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise FigureError(f"capacitor line cut short: {raw.strip()!r}")
        yield net_of(words[1]), net_of(words[2]), cap_value(words[3], words[0])


def solve_c(folder, name, deck, timeout=120):
    """The capacitance an ngspice deck prints as 'c = VALUE', run as folder/name; FigureError on a
    missing ngspice, a time-out, an error line, a non-zero exit or no such line."""
    path = pathlib.Path(folder) / name
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise FigureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FigureError(f"{path}: ngspice ran past {timeout} s") from None
    m = re.search(r"^c = (\S+)\s*$", done.stdout, re.M)
    if done.returncode or not m or re.search(r"^\s*(Error|error:)", done.stdout + done.stderr, re.M):
        raise FigureError(f"{path}: ngspice printed no c (exit {done.returncode})")
    return cap_value(m[1], f"{path} c")


def pin_caps(text, top, nets):
    """{net: wiring capacitance in F} for each of nets. Fails on a missing net, a net with no
    capacitance, or a capacitor line it cannot read."""
    ports, lines = subckt_body(text, top)
    missing = [n for n in nets if n not in ports]
    if missing:
        raise FigureError(f".subckt {top} has no port {', '.join(missing)}")
    caps = {n: 0.0 for n in nets}
    count = 0
    for a, b, value in capacitors(lines):
        count += 1
        if a == b:
            continue
        for n in (a, b):
            if n in caps:
                caps[n] += value
    if not count:
        raise FigureError(f".subckt {top} holds no capacitor: not an extraction with parasitics")
    empty = [n for n, c in caps.items() if c <= 0]
    if empty:
        raise FigureError(f"no wiring capacitance on {', '.join(empty)}")
    return caps


def mismatch(cp, cn):
    """|Cp - Cn| / min(Cp, Cn)."""
    if not (cp > 0 and cn > 0):
        raise FigureError(f"capacitances {cp}, {cn}: want both positive")
    return abs(cp - cn) / min(cp, cn)


def check(caps, pairs=PAIRS, tolerance=TOLERANCE):
    """[(p, n, mismatch, ok)] for each pair; the caller fails on any not ok."""
    out = []
    for p, n in pairs:
        if p not in caps or n not in caps:
            raise FigureError(f"pair {p}/{n}: a pin capacitance is missing")
        m = mismatch(caps[p], caps[n])
        out.append((p, n, m, m <= tolerance))
    return out


def ac_caps(text, top, nets, folder, freq=1e6):
    """{net: C in F} by ngspice: the subcircuit without its devices (X lines), one pin driven with an
    AC volt at freq, every other pin at ground. FigureError on any ngspice failure."""
    ports, lines = subckt_body(text, top)
    body = [raw for raw, words in lines if words[0][0] in "CcRr"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for net in nets:
        if net not in ports:
            raise FigureError(f".subckt {top} has no port {net}")
        conn = ["drv" if p == net else "0" for p in ports]
        deck = "\n".join([f"pincap cross-check: {top} wiring, {net} driven, other pins grounded",
                          f".subckt {top}_wiring {' '.join(ports)}"] + body + [f".ends {top}_wiring",
                          f"Xdut {' '.join(conn)} {top}_wiring", "V1 drv 0 dc 0 ac 1", ".control",
                          f"ac lin 1 {freq:g} {freq:g}", f"let c = imag(-i(v1))/(2*pi*{freq:g})",
                          "echo \"c = $&c\"", ".endc", ".end", ""])
        out[net] = solve_c(folder, f"pincap_{net}.sp", deck)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--top", default="gm_cell")
    parser.add_argument("--ac", action="store_true", help="also compute each pin capacitance by ngspice .ac")
    args = parser.parse_args(argv)
    nets = [n for pair in PAIRS for n in pair]
    try:
        text = read_text(args.netlist)
        caps = pin_caps(text, args.top, nets)
        for n in nets:
            print(f"cap_{n}_ff = {caps[n] * 1e15:.4f}")
        results = check(caps)
        ac = None
        if args.ac:
            with tempfile.TemporaryDirectory() as tmp:
                ac = ac_caps(text, args.top, nets, tmp)
    except FigureError as error:
        print(f"pincap {args.top}: FAIL {error}")
        return 1
    bad = []
    for p, n, m, ok in results:
        print(f"mismatch_{p}_{n}_pct = {m * 100:.3f}")
        if not ok:
            bad.append(f"{p}/{n} differ by {m * 100:.2f} % (limit {TOLERANCE * 100:g} %)")
    if ac is not None:
        for n in nets:
            rel = abs(ac[n] - caps[n]) / caps[n]
            print(f"cap_{n}_ac_ff = {ac[n] * 1e15:.4f}")
            if rel > AC_AGREE:
                bad.append(f"{n}: the sum {caps[n] * 1e15:.4f} fF and ngspice's .ac {ac[n] * 1e15:.4f} fF differ by {rel * 100:.2f} %")
    if bad:
        print(f"pincap {args.top}: FAIL " + "; ".join(bad))
        return 1
    print(f"pincap {args.top}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
