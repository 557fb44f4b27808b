#!/usr/bin/env python3
"""Write the xschem view of the Nauta Gm cell from its sizes.

    python3 xschem/gen_gm_cell.py            # design/gm_cell.toml -> xschem/gm_cell.sch, gm_cell.sym

The sizes live in design/gm_cell.toml only; xschem/gm_cell.sch and gm_cell.sym are this
script's output (committed).  `make -f mk/xschem.mk schematic` runs it.

Cell (ports inp inn outp outn vt vsl vss), six inverters, inverter k = XMNk/XMPk; each kind has
its own finger count and NMOS/PMOS finger widths ([gm_cell] keys):
  signal  INV1 inp->outn, INV2 inn->outp     nf_signal, wn_um, wp_um
  self    INV3 outp->outp, INV6 outn->outn   nf_self, wn_self_um, wp_self_um
  cross   INV4 outp->outn, INV5 outn->outp   nf_cross, wn_cross_um, wp_cross_um
  NMOS d=out g=in s=vsl b=vss; PMOS d=out g=in s=vt b=vt; w = nf * finger width of its kind,
  l = l_um, ng = nf, m = 1.
Refused, with a one-line error naming the key: an odd finger count or one below 2 (the layout
shares source diffusion between inverters), a width off the 5 nm grid or below 0.30 um (a
contacted finger: Cnt.a + 2 Cnt.c = 0.16 + 2*0.07 um), l_um off the grid or below 0.13 um.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DEFAULT_TOML = REPO / "design" / "gm_cell.toml"
DEFAULT_OUT = REPO / "xschem"
CELL = "gm_cell"
XSCHEM_HEAD = "xschem version=3.4.7 file_version=1.2"
sys.path.insert(0, str(REPO))
from euclay import tech                                   # noqa: E402  (the rules, once)
from euclay.blocks.gm_cell import INVERTERS, KINDS        # noqa: E402  (the topology, once)

GRID_UM = tech.GRID / 1000                                # SG13G2 manufacturing grid
MIN_L_UM = tech.rule("gate_l_min") / 1000                 # Gat.a1/Gat.a2: min. GatPoly width of a 1.2 V FET
MIN_W_UM = (tech.rule("cont") + 2 * tech.rule("cont_act_enc")) / 1000   # contacted finger: Cnt.a + 2 Cnt.c
MIN_NF = 2                           # finger counts even and >= 2 (shared source diffusion)

# port order of the .subckt; (name, xschem port symbol)
PORTS = [("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"),
         ("vt", "iopin"), ("vsl", "iopin"), ("vss", "iopin")]

# KINDS: inverter kind -> (finger-count key, NMOS finger width key, PMOS finger width key);
# INVERTERS: inverter k -> (input net, output net, kind); both from euclay.blocks.gm_cell.

# key: (type, meaning), in the toml's order
KEYS = {
    "l_um": (float, "gate length of every device, um"),
    "nf_signal": (int, "fingers of INV1, INV2"),
    "wn_um": (float, "NMOS finger width of INV1, INV2, um"),
    "wp_um": (float, "PMOS finger width of INV1, INV2, um"),
    "nf_self": (int, "fingers of INV3, INV6"),
    "wn_self_um": (float, "NMOS finger width of INV3, INV6, um"),
    "wp_self_um": (float, "PMOS finger width of INV3, INV6, um"),
    "nf_cross": (int, "fingers of INV4, INV5"),
    "wn_cross_um": (float, "NMOS finger width of INV4, INV5, um"),
    "wp_cross_um": (float, "PMOS finger width of INV4, INV5, um"),
}


class SizeError(ValueError):
    """design/gm_cell.toml is missing a key or holds a value the cell cannot use."""


def load_sizes(path=DEFAULT_TOML):
    """Read and check the [gm_cell] table; returns {key: value} for the keys in KEYS."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            doc = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise SizeError(f"{path}: not valid TOML: {e}") from None
    table = doc.get(CELL)
    if not isinstance(table, dict):
        raise SizeError(f"{path}: no [{CELL}] table")
    missing = [k for k in KEYS if k not in table]
    if missing:
        raise SizeError(f"{path}: [{CELL}] lacks " +
                        ", ".join(f"'{k}' ({KEYS[k][1]})" for k in missing))
    sizes = {}
    for key, (kind, meaning) in KEYS.items():
        v = table[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or (kind is int and not isinstance(v, int)):
            raise SizeError(f"{path}: [{CELL}] {key} = {v!r}: want {'an integer' if kind is int else 'a number'} ({meaning})")
        if not math.isfinite(v) or v <= 0:
            raise SizeError(f"{path}: [{CELL}] {key} = {v!r}: must be > 0 ({meaning})")
        sizes[key] = kind(v)
    for nf_key, wn_key, wp_key in KINDS.values():
        v = sizes[nf_key]
        if v < MIN_NF or v % 2:
            raise SizeError(f"{path}: [{CELL}] {nf_key} = {v}: want an even count >= {MIN_NF} "
                            f"(the layout shares source diffusion between inverters)")
    limits = [("l_um", MIN_L_UM, "min. gate length, Gat.a1/Gat.a2")]
    limits += [(key, MIN_W_UM, "contacted finger, Cnt.a + 2 Cnt.c = 0.16 + 2*0.07 um")
               for _, wn_key, wp_key in KINDS.values() for key in (wn_key, wp_key)]
    for key, lo, why in limits:
        v = sizes[key]
        if abs(v / GRID_UM - round(v / GRID_UM)) > 1e-6:
            raise SizeError(f"{path}: [{CELL}] {key} = {v}: not on the {GRID_UM} um grid")
        if v < lo - 1e-9:
            raise SizeError(f"{path}: [{CELL}] {key} = {v}: below {lo} um ({why})")
    return sizes


def devices(sizes):
    """The twelve devices as dicts: name, model, d, g, s, b, w_um (total = nf x finger width of
    the inverter's kind), l_um, ng, m, and inv, kind, nf_key, w_key (the toml keys behind w)."""
    out = []
    for k, (nin, nout, kind) in sorted(INVERTERS.items()):
        nkey, wn_key, wp_key = KINDS[kind]
        nf = sizes[nkey]
        out.append(dict(name=f"XMN{k}", model="sg13_lv_nmos", d=nout, g=nin, s="vsl", b="vss",
                        w_um=nf * sizes[wn_key], l_um=sizes["l_um"], ng=nf, m=1,
                        inv=k, kind=kind, nf_key=nkey, w_key=wn_key))
        out.append(dict(name=f"XMP{k}", model="sg13_lv_pmos", d=nout, g=nin, s="vt", b="vt",
                        w_um=nf * sizes[wp_key], l_um=sizes["l_um"], ng=nf, m=1,
                        inv=k, kind=kind, nf_key=nkey, w_key=wp_key))
    return out


def fmt_um(x):
    """0.2 -> '0.2u', 7.199999999999999 -> '7.2u' (rounded to 1 pm)."""
    s = f"{round(x, 6):.6f}".rstrip("0").rstrip(".")
    return s + "u"


# ---------------------------------------------------------------- schematic text

def _wire(x1, y1, x2, y2, lab):
    return f"N {x1} {y1} {x2} {y2} {{lab={lab}}}"


def _comp(sym, x, y, rot, flip, attrs):
    return f"C {{{sym}}} {x} {y} {rot} {flip} {{{attrs}}}"


def _lab(x, y, rot, lab, n):
    return _comp("lab_pin.sym", x, y, rot, 0, f"name=l{n} sig_type=std_logic lab={lab}")


def schematic(sizes, toml_rel="design/gm_cell.toml"):
    devs = {d["name"]: d for d in devices(sizes)}
    head = [
        "v {" + XSCHEM_HEAD,
        f"* GENERATED by xschem/gen_gm_cell.py from {toml_rel}: do not edit by hand.",
        "* Edit the toml, then run: make -f mk/xschem.mk schematic",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    lines = []
    nlab = 0

    def lab(x, y, rot, name):
        nonlocal nlab
        nlab += 1
        lines.append(_lab(x, y, rot, name, nlab))

    # ports, in .subckt order, down the left edge
    for i, (name, kind) in enumerate(PORTS):
        x, y = -420, -120 + 40 * i
        rot = 2 if kind == "opin" else 0
        lines.append(_comp(f"{kind}.sym", x, y, rot, 0, f"name=p{i + 1} lab={name}"))

    pitch = 300
    for k, (nin, nout, kind) in sorted(INVERTERS.items()):
        nkey, wn_key, wp_key = KINDS[kind]
        x0 = (k - 1) * pitch
        mn, mp = devs[f"XMN{k}"], devs[f"XMP{k}"]
        # PMOS at (x0, -60): S (x0+20,-90) G (x0-20,-60) D (x0+20,-30) B (x0+20,-60)
        # NMOS at (x0,  60): D (x0+20, 30) G (x0-20, 60) S (x0+20, 90) B (x0+20, 60)
        xd, xg = x0 + 20, x0 - 20
        lines += [
            _wire(xd, -30, xd, 0, nout), _wire(xd, 0, xd, 30, nout), _wire(xd, 0, xd + 60, 0, nout),
            _wire(xg, -60, xg, 0, nin), _wire(xg, 0, xg, 60, nin), _wire(xg - 60, 0, xg, 0, nin),
            _wire(xd, -90, xd, -120, "vt"), _wire(xd, -120, xd + 50, -120, "vt"),
            _wire(xd, -60, xd + 50, -60, "vt"),
            _wire(xd, 90, xd, 120, "vsl"), _wire(xd, 120, xd + 50, 120, "vsl"),
            _wire(xd, 60, xd + 50, 60, "vss"),
        ]
        lab(xd + 60, 0, 2, nout)
        lab(xg - 60, 0, 0, nin)
        lab(xd + 50, -120, 2, "vt")
        lab(xd + 50, -60, 2, "vt")
        lab(xd + 50, 120, 2, "vsl")
        lab(xd + 50, 60, 2, "vss")
        for dev, y in ((mp, -60), (mn, 60)):
            sym = f"sg13g2_pr/{dev['model']}.sym"
            attrs = (f"name={dev['name']}\nl={fmt_um(dev['l_um'])}\nw={fmt_um(dev['w_um'])}\n"
                     f"ng={dev['ng']}\nm=1\nmodel={dev['model']}\nspiceprefix=\"\"\n")
            lines.append(_comp(sym, x0, y, 0, 0, attrs))
        lines.append(f"T {{INV{k} ({kind}): {nin} -> {nout}\n{nkey} = {sizes[nkey]}\n"
                     f"{wn_key} = {sizes[wn_key]}, {wp_key} = {sizes[wp_key]}}} "
                     f"{x0 - 90} -250 0 0 0.25 0.25 {{}}")

    note = (f"Nauta Gm cell, sizes from {toml_rel}: l = {sizes['l_um']} um for every device; "
            f"each kind (signal, self, cross) has its own nf and NMOS/PMOS finger w; "
            f"w shown = nf x finger w of the kind, ng = nf")
    lines.append(f"T {{{note}}} -440 -320 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{GENERATED by xschem/gen_gm_cell.py: edit {toml_rel}, not this file}} -440 200 0 0 0.3 0.3 {{layer=7}}")
    return "\n".join(head + lines) + "\n"


def symbol(toml_rel="design/gm_cell.toml"):
    # pin: (dir, side, position along the side)
    pins = {"inp": ("in", "left", -20), "inn": ("in", "left", 20),
            "outp": ("out", "right", -20), "outn": ("out", "right", 20),
            "vt": ("inout", "top", 0), "vsl": ("inout", "bottom", -20), "vss": ("inout", "bottom", 20)}
    out = [
        "v {" + XSCHEM_HEAD,
        f"* GENERATED by xschem/gen_gm_cell.py (sizes: {toml_rel}): do not edit by hand.",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        "L 4 -60 -60 60 -60 {}",
        "L 4 60 -60 60 60 {}",
        "L 4 60 60 -60 60 {}",
        "L 4 -60 60 -60 -60 {}",
    ]
    ends = {"left": lambda t: (-80, t), "right": lambda t: (80, t),
            "top": lambda t: (t, -80), "bottom": lambda t: (t, 80)}
    for i, (name, _) in enumerate(PORTS):       # B boxes in .subckt port order
        d, side, t = pins[name]
        x, y = ends[side](t)
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d} sim_pinnumber={i + 1}}}")
    for name, _ in PORTS:
        d, side, t = pins[name]
        x, y = ends[side](t)
        if side == "left":
            out += [f"L 4 -80 {y} -60 {y} {{}}", f"T {{{name}}} -55 {y - 6} 0 0 0.2 0.2 {{}}"]
        elif side == "right":
            out += [f"L 4 60 {y} 80 {y} {{}}", f"T {{{name}}} 55 {y - 6} 0 1 0.2 0.2 {{}}"]
        elif side == "top":
            out += [f"L 4 {x} -80 {x} -60 {{}}", f"T {{{name}}} {x - 5} -56 0 0 0.2 0.2 {{}}"]
        else:
            out += [f"L 4 {x} 60 {x} 80 {{}}", f"T {{{name}}} {x - 8} 44 0 0 0.2 0.2 {{}}"]
    out += ["T {@symname} -30 -6 0 0 0.25 0.25 {}", "T {@name} 5 -92 0 0 0.2 0.2 {}"]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--toml", default=str(DEFAULT_TOML), help="sizes (default design/gm_cell.toml)")
    ap.add_argument("--out-dir", default=str(DEFAULT_OUT), help="where gm_cell.sch/.sym go (default xschem/)")
    a = ap.parse_args(argv)
    try:
        sizes = load_sizes(a.toml)
    except (SizeError, OSError) as e:
        print(f"gen_gm_cell: error: {e}", file=sys.stderr)
        return 2
    try:
        rel = Path(a.toml).resolve().relative_to(REPO).as_posix()
    except ValueError:
        rel = Path(a.toml).name
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{CELL}.sch").write_text(schematic(sizes, rel))
    (out / f"{CELL}.sym").write_text(symbol(rel))
    print(f"gen_gm_cell: wrote {out / (CELL + '.sch')} and {CELL}.sym from {a.toml}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
