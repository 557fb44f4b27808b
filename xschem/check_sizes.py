#!/usr/bin/env python3
"""Check of the gm_cell netlist that xschem writes, against the cell's sizes."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_gm_cell import CELL, DEFAULT_TABLE, DEFAULT_TOML, PORTS  # noqa: E402
from euclay.blocks.gm_cell import SizeError, devices, load_sizes  # noqa: E402  (the one loader and device list)

RTOL = 1e-9
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.I)


def spice_number(tok):
    """'4u' -> 4e-06, '4e-06' -> 4e-06, '0.2u' -> 2e-07; None if not a plain number."""
    m = _NUM.match(tok.strip())
    if not m:
        return None
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2).lower()]
    return v


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blanks dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_devices(text):
    """{name: {'nets': [...], 'model': str, 'params': {key: raw value}}} for every X line."""
    devs = {}
    for line in logical_lines(text):
        if not line[0] in "xX":
            continue
        toks = line.split()
        pos = [t for t in toks[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
        devs[toks[0]] = {"nets": pos[:-1], "model": pos[-1] if pos else "",
                         "params": {k.lower(): v for k, v in params.items()}}
    return devs


def _close(a, b):
    return abs(a - b) <= RTOL * max(abs(a), abs(b))


def compare(text, sizes, cell=CELL):
    """Mismatches between a netlist text of the cell (subcircuit name cell) and the sizes/connectivity
    of its sizes table. A size that devices() refuses raises SizeError."""
    errs = []
    lines = logical_lines(text)
    low = [ln.lower() for ln in lines]
    for ln in low:
        if ln.startswith((".param", ".lib", ".include", ".inc ")):
            errs.append(f"netlist holds a '{ln.split()[0]}' line: {ln}")
    heads = [ln.split() for ln in low if ln.startswith(".subckt")]
    if len(heads) != 1:
        errs.append(f"want exactly one .subckt, found {len(heads)}")
    else:
        head = heads[0]
        want = [cell.lower()] + [p for p, _ in PORTS]
        if head[1:] != want:
            errs.append(f".subckt line {' '.join(head[1:])!r}: want {' '.join(want)!r}")
    if not low or not low[-1].startswith(".ends"):
        errs.append(f"netlist does not end with .ends (last line: {lines[-1] if lines else 'none'!r})")

    got = parse_devices(text)
    want = {"X" + d.name: d for d in devices(sizes)}
    for name in sorted(set(got) - set(want)):
        errs.append(f"{name}: in the netlist, not in the cell")
    for name, d in want.items():
        if name not in got:
            errs.append(f"{name}: missing from the netlist")
            continue
        g = got[name]
        nets = dict(zip("dgsb", g["nets"]))
        if len(g["nets"]) != 4:
            errs.append(f"{name}: {len(g['nets'])} nets {g['nets']}, want 4 (d g s b)")
        for pin in "dgsb":
            if nets.get(pin) != getattr(d, pin):
                errs.append(f"{name}: {pin} on {nets.get(pin)!r}, want {getattr(d, pin)!r}")
        if g["model"] != d.model:
            errs.append(f"{name}: model {g['model']!r}, want {d.model!r}")
        why = {"w": f"{d.nf_key} x {d.w_key}", "l": d.l_key, "ng": d.nf_key, "m": "1"}
        for key, exp in (("w", d.w_nm * 1e-9), ("l", d.l_nm * 1e-9), ("ng", d.nf), ("m", 1)):
            raw = g["params"].get(key)
            if raw is None:
                errs.append(f"{name}: no {key}=")
                continue
            v = spice_number(raw)
            if v is None:
                errs.append(f"{name}: {key}={raw} is not a plain number")
            elif not _close(v, exp):
                errs.append(f"{name}: {key}={raw} ({v:g}), the sizes give {exp:g} ({why[key]})")
    return errs


def check_symbol(sym_text):
    """Mismatches between the .sym pin order (B 5 boxes) and the .subckt port order."""
    pins = re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+)", sym_text, re.M)
    want = [p for p, _ in PORTS]
    return [] if pins == want else [f"gm_cell.sym pins {pins}, want {want}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--toml", default=str(DEFAULT_TOML))
    ap.add_argument("--table", default=DEFAULT_TABLE, help="the sizes table in the toml, a dotted path (default cells.gm)")
    ap.add_argument("--cell", default=CELL, help="the subcircuit name in the netlist (default gm_cell)")
    ap.add_argument("--sym", default=str(Path(__file__).resolve().parent / f"{CELL}.sym"))
    a = ap.parse_args(argv)
    try:
        sizes = load_sizes(a.toml, a.table)
        text, sym = Path(a.netlist).read_text(), Path(a.sym).read_text()
        errs = compare(text, sizes, a.cell)
    except (SizeError, OSError) as e:
        print(f"check_sizes: error: {e}", file=sys.stderr)
        return 2
    errs += check_symbol(sym)
    for e in errs:
        print(f"check_sizes: {e}", file=sys.stderr)
    print(f"check_sizes: {a.netlist} vs {a.toml}: {'OK' if not errs else f'{len(errs)} mismatches'}")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
