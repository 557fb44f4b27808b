#!/usr/bin/env python3
"""Check of the lpf4 netlist that xschem writes, against the block's subcircuit."""

import argparse
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from check_sizes import logical_lines, spice_number                 # noqa: E402
from euclay import tech                                             # noqa: E402
from euclay.blocks.lpf4.keeper import KEEPER, keeper_devices         # noqa: E402
from euclay.blocks.lpf4.netlist import CELLS, INSTANCES, MODELS, PORTS, lpf4_spice   # noqa: E402
from euclay.blocks.lpf4.sizes import SIZES, SizesError, load_sizes  # noqa: E402
from euclay.tech import RuleError                                   # noqa: E402

TOP = "lpf4"
KIT = set(tech.MODELS.values())     # the kit devices a block may hold
RTOL = 1e-9


def subckts(text):
    """({name: {"ports": [...], "devices": {inst: {"nets", "model", "params"}}}}, [errors]), all
    lower case. Errors: a .subckt inside another, an .ends without a .subckt or naming another, a
    subcircuit defined twice, a line outside any subcircuit, an unclosed subcircuit."""
    out, errs, cur = {}, [], None
    for line in logical_lines(text):
        toks = line.lower().split()
        if toks[0] == ".subckt":
            if cur is not None:
                errs.append(f".subckt {' '.join(toks[1:2])} inside .subckt {cur}")
            if len(toks) < 2:
                errs.append("a .subckt line without a name")
                cur = None
                continue
            cur = toks[1]
            if cur in out:
                errs.append(f".subckt {cur} is defined twice")
            out[cur] = {"ports": toks[2:], "devices": {}}
        elif toks[0] == ".ends":
            if cur is None:
                errs.append(f"'{line}' closes no .subckt")
            elif len(toks) > 1 and toks[1] != cur:
                errs.append(f"'{line}' closes .subckt {cur}")
            cur = None
        elif cur is None:
            errs.append(f"line outside any .subckt: {line}")
        elif toks[0].startswith("."):
            errs.append(f".subckt {cur} holds a '{toks[0]}' line: {line}")
        else:
            pos = [t for t in toks[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
            if toks[0] in out[cur]["devices"]:
                errs.append(f".subckt {cur}: instance {toks[0]} twice")
            out[cur]["devices"][toks[0]] = {"nets": pos[:-1], "model": pos[-1] if pos else "", "params": params}
    if cur is not None:
        errs.append(f".subckt {cur} is not closed (no .ends)")
    return out, errs


def ideal_elements(text):
    """Element lines that are not a kit device or a subcircuit of the netlist: an ideal R, C, L,
    source, switch... (their names do not begin with X), or an X line whose model is neither a
    kit device (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) nor a .subckt of the file."""
    subs, _ = subckts(text)
    errs = []
    for line in logical_lines(text):
        toks = line.lower().split()
        if toks[0].startswith("."):
            continue
        if toks[0][0] != "x":
            errs.append(f"{toks[0]}: an ideal element ('{toks[0][0].upper()}' line), not a kit device: {line}")
            continue
        pos = [t for t in toks[1:] if "=" not in t]
        model = pos[-1] if pos else ""
        if model not in KIT and model not in subs:
            errs.append(f"{toks[0]}: model {model!r} is neither a kit device ({', '.join(sorted(KIT))}) nor a .subckt here")
    return errs


def form(text):
    """Mismatches of the netlist's form; [] when it is usable. `.subckt lpf4` must have the ports of
    PORTS in order, every cell of CELLS and the keeper a subcircuit of its own, nothing defined
    twice, every .subckt closed and .ends last. No line may stand outside a subcircuit (no .end,
    .lib or .include, since the benches include this file), and no ideal element is allowed."""
    lines = logical_lines(text)
    if not lines:
        return ["the netlist is empty"]
    subs, errs = subckts(text)
    if TOP not in subs:
        errs.append(f"no .subckt {TOP}")
    elif subs[TOP]["ports"] != PORTS:
        errs.append(f".subckt {TOP} ports {' '.join(subs[TOP]['ports'])!r}: want {' '.join(PORTS)!r}")
    for cell in list(CELLS.values()) + [KEEPER]:
        if cell not in subs:
            errs.append(f".subckt {cell} is missing (a cell that lpf4 uses)")
    if not lines[-1].lower().startswith(".ends"):
        errs.append(f"the last line is not .ends: {lines[-1]!r}")
    return errs + ideal_elements(text)


def _source(sub, inst):
    """What a device's sizes come from, for a mismatch's message."""
    if sub == TOP:
        by_name = {f"x{i.name}".lower(): i for i in INSTANCES}
        i = by_name.get(inst)
        if i is None:
            return ""
        if i.cell == "mim":
            return f" (node {i.node}: [node.{i.node}] mim_units, mim_unit_um)"
        if i.cell in MODELS:
            return f" ([device.{i.dev}])"
        if i.cell == "keeper":
            return f" ({KEEPER}, [device.keep_*])"
        return f" ({CELLS[i.cell]}, [cells.{i.cell}])"
    if sub == KEEPER:
        keys = {f"x{d.name}".lower(): d.dev for d in keeper_devices()}
        return f" ([device.{keys[inst]}])" if inst in keys else ""
    keys = {cell: key for key, cell in CELLS.items()}
    return f" ([cells.{keys[sub]}])" if sub in keys else ""


def _same(a, b):
    va, vb = spice_number(a), spice_number(b)
    if va is None or vb is None:
        return a == b
    return abs(va - vb) <= RTOL * max(abs(va), abs(vb))


def compare(text, sizes):
    """Mismatches between a netlist text and lpf4_spice(sizes), subcircuit by subcircuit and device
    by device after normalising case and spacing, numbers compared as numbers; [] when equal. Each
    mismatch names the instance and the sizes entry it comes from."""
    errs = form(text)
    got, _ = subckts(text)
    want, werrs = subckts(lpf4_spice(sizes))
    assert not werrs, werrs
    for name in sorted(set(got) - set(want)):
        errs.append(f".subckt {name}: in the netlist, not in lpf4_spice")
    for name, w in want.items():
        g = got.get(name)
        if g is None:
            errs.append(f".subckt {name}: missing from the netlist")
            continue
        if g["ports"] != w["ports"]:
            errs.append(f".subckt {name}: ports {' '.join(g['ports'])!r}, want {' '.join(w['ports'])!r}")
        for inst in sorted(set(g["devices"]) - set(w["devices"])):
            errs.append(f"{name}/{inst}: in the netlist, not in lpf4_spice")
        for inst, wd in w["devices"].items():
            src = _source(name, inst)
            gd = g["devices"].get(inst)
            if gd is None:
                errs.append(f"{name}/{inst}: missing from the netlist{src}")
                continue
            if gd["nets"] != wd["nets"]:
                errs.append(f"{name}/{inst}: nets {' '.join(gd['nets'])}, want {' '.join(wd['nets'])}{src}")
            if gd["model"] != wd["model"]:
                errs.append(f"{name}/{inst}: model {gd['model']}, want {wd['model']}{src}")
            for key in sorted(set(gd["params"]) | set(wd["params"])):
                a, b = gd["params"].get(key), wd["params"].get(key)
                if a is None or b is None:
                    errs.append(f"{name}/{inst}: {key}= {'missing' if a is None else a}, want {b or 'none'}{src}")
                elif not _same(a, b):
                    errs.append(f"{name}/{inst}: {key}={a}, want {key}={b}{src}")
    return errs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--sizes", default=str(SIZES), help="sizes (default design/lpf4_sizes.toml)")
    ap.add_argument("--form", action="store_true", help="check the form only (ports, cells, .ends, kit devices)")
    a = ap.parse_args(argv)
    try:
        text = Path(a.netlist).read_text()
        errs = form(text) if a.form else compare(text, load_sizes(a.sizes))
    except (SizesError, RuleError, OSError, UnicodeDecodeError) as e:
        print(f"check_lpf4: error: {' '.join(str(e).split())}", file=sys.stderr)
        return 2
    for e in errs:
        print(f"check_lpf4: {a.netlist}: {e}", file=sys.stderr)
    what = "form" if a.form else f"vs lpf4_spice({a.sizes})"
    print(f"check_lpf4: {a.netlist} {what}: {'OK' if not errs else f'{len(errs)} mismatches'}")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
