#!/usr/bin/env python3
"""Write the xschem view of the Nauta Gm cell from its sizes.

    python3 xschem/gen_gm_cell.py     # design/lpf4_sizes.toml [cells.gm] -> xschem/gm_cell.sch, gm_cell.sym
    python3 xschem/gen_gm_cell.py --toml F --table cells.gq1 --cell gm_cell_gq1 --out-dir D

The unit cell's sizes live in one place, the [cells.gm] table of design/lpf4_sizes.toml (written by
`python3 -m euclay.sizing`; design review R19); xschem/gm_cell.sch and gm_cell.sym are this
script's output (committed).  `make -f mk/xschem.mk schematic` runs it.  write_views(size, cell,
out_dir) writes CELL.sch and CELL.sym for any size dict: xschem/gen_lpf4.py writes the filter's
other cells (gm_cell_gq1, gm_cell_gq2, gm_cell_damp, gm_cell_vcm) through it.

The sizes are read and checked by euclay.blocks.gm_cell.load_sizes, and the devices come from
euclay.blocks.gm_cell.devices (the cell's one device list, design review R19): six inverters,
inverter k = XMNk/XMPk, NMOS d=out g=in s=vsl b=vss, PMOS d=out g=in s=vt b=vt, w = nf x finger
width of the inverter's kind, l = l_um for INV1/INV2, l_self_um for INV3/INV6, l_cross_um for INV4/INV5 (else l_um),
ng = nf, m = 1.  A size the loader refuses (missing or unknown key, wrong type, odd finger count
or one below 2, width or length off the 5 nm grid or under its rule) stops the script with a
one-line error naming the file and the key, and nothing is written.
"""

import argparse
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DEFAULT_TOML = REPO / "design" / "lpf4_sizes.toml"
DEFAULT_TABLE = "cells.gm"      # the filter's unit cell
GENERATOR = "xschem/gen_gm_cell.py"
DEFAULT_OUT = REPO / "xschem"
CELL = "gm_cell"
XSCHEM_HEAD = "xschem version=3.4.7 file_version=1.2"
sys.path.insert(0, str(REPO))
from euclay.blocks.gm_cell import (INVERTERS, KINDS, SizeError, check_sizes, devices,   # noqa: E402,F401
                                   l_key, load_sizes)

# port order of the .subckt; (name, xschem port symbol)
PORTS = [("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"),
         ("vt", "iopin"), ("vsl", "iopin"), ("vss", "iopin")]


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


def schematic(sizes, source="design/lpf4_sizes.toml [cells.gm]", generator=GENERATOR):
    """The .sch text of the cell at these sizes; source names the sizes table, generator the script
    that writes the file (both are said in the file)."""
    sizes = check_sizes(sizes, source)
    devs = {d.name: d for d in devices(sizes)}
    head = [
        "v {" + XSCHEM_HEAD,
        f"* GENERATED from {source} by {generator}: do not edit by hand.",
        "* The sizes are written by python3 -m euclay.sizing; after a change run: make -f mk/xschem.mk schematic",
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
        mn, mp = devs[f"MN{k}"], devs[f"MP{k}"]
        lk = l_key(kind, sizes)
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
            sym = f"sg13g2_pr/{dev.model}.sym"
            attrs = (f"name=X{dev.name}\nl={fmt_um(dev.l_nm / 1000)}\nw={fmt_um(dev.w_nm / 1000)}\n"
                     f"ng={dev.nf}\nm=1\nmodel={dev.model}\nspiceprefix=\"\"\n")
            lines.append(_comp(sym, x0, y, 0, 0, attrs))
        lines.append(f"T {{INV{k} ({kind}): {nin} -> {nout}\n{nkey} = {sizes[nkey]}\n"
                     f"{wn_key} = {sizes[wn_key]}, {wp_key} = {sizes[wp_key]}\n{lk} = {sizes[lk]}}} "
                     f"{x0 - 90} -250 0 0 0.25 0.25 {{}}")

    l_self, l_cross = sizes.get("l_self_um", sizes["l_um"]), sizes.get("l_cross_um", sizes["l_um"])
    note = (f"Nauta Gm cell, sizes from {source}: l = {sizes['l_um']} um for INV1, INV2 (signal), "
            f"{l_self} um for INV3, INV6 (self-loaded), {l_cross} um for INV4, INV5 (cross-coupled); "
            f"each kind (signal, self, cross) has its own nf and NMOS/PMOS finger w; "
            f"w shown = nf x finger w of the kind, ng = nf")
    lines.append(f"T {{{note}}} -440 -320 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{GENERATED from {source} by {generator}: do not edit this file}} -440 200 0 0 0.3 0.3 {{layer=7}}")
    return "\n".join(head + lines) + "\n"


# the symbol's pins: (dir, side, position along the side); box -60..60, pins 20 outside it
SYM_PINS = {"inp": ("in", "left", -20), "inn": ("in", "left", 20),
            "outp": ("out", "right", -20), "outn": ("out", "right", 20),
            "vt": ("inout", "top", 0), "vsl": ("inout", "bottom", -20), "vss": ("inout", "bottom", 20)}
SYM_HALF = 80   # the pins' ends are this far from the symbol's origin


def sym_pin_xy(name):
    """(x, y) of the symbol pin name, relative to the origin of an unrotated instance."""
    _, side, t = SYM_PINS[name]
    return {"left": (-SYM_HALF, t), "right": (SYM_HALF, t), "top": (t, -SYM_HALF), "bottom": (t, SYM_HALF)}[side]


def symbol_text(head, box, ports, pins, label_dx, labels):
    """An xschem subcircuit symbol: a box (x0, y0, x1, y1), a pin 20 units outside it for each of
    ports (in .subckt order), pins[name] = (dir, side, position along the side); label_dx = (x offset
    of a top pin's name, of a bottom pin's name); labels: the symbol's own text lines. Written for
    gm_cell.sym and lpf4.sym alike."""
    x0, y0, x1, y1 = box
    out = ["v {" + XSCHEM_HEAD, head, "}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
           'template="name=x1"', "}", "V {}", "S {}", "E {}",
           f"L 4 {x0} {y0} {x1} {y0} {{}}", f"L 4 {x1} {y0} {x1} {y1} {{}}",
           f"L 4 {x1} {y1} {x0} {y1} {{}}", f"L 4 {x0} {y1} {x0} {y0} {{}}"]

    def end(side, t):
        return {"left": (x0 - 20, t), "right": (x1 + 20, t), "top": (t, y0 - 20), "bottom": (t, y1 + 20)}[side]

    for i, name in enumerate(ports):            # B boxes in .subckt port order
        d, side, t = pins[name]
        x, y = end(side, t)
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d} sim_pinnumber={i + 1}}}")
    for name in ports:
        d, side, t = pins[name]
        x, y = end(side, t)
        if side == "left":
            out += [f"L 4 {x} {y} {x0} {y} {{}}", f"T {{{name}}} {x0 + 5} {y - 6} 0 0 0.2 0.2 {{}}"]
        elif side == "right":
            out += [f"L 4 {x1} {y} {x} {y} {{}}", f"T {{{name}}} {x1 - 5} {y - 6} 0 1 0.2 0.2 {{}}"]
        elif side == "top":
            out += [f"L 4 {x} {y} {x} {y0} {{}}", f"T {{{name}}} {x + label_dx[0]} {y0 + 4} 0 0 0.2 0.2 {{}}"]
        else:
            out += [f"L 4 {x} {y1} {x} {y} {{}}", f"T {{{name}}} {x + label_dx[1]} {y1 - 16} 0 0 0.2 0.2 {{}}"]
    return "\n".join(out + list(labels)) + "\n"


def symbol(source="design/lpf4_sizes.toml [cells.gm]", generator=GENERATOR):
    return symbol_text(f"* GENERATED from {source} by {generator}: do not edit by hand.", (-60, -60, 60, 60),
                       [name for name, _ in PORTS], SYM_PINS, (-5, -8),
                       ["T {@symname} -30 -6 0 0 0.25 0.25 {}", "T {@name} 5 -92 0 0 0.2 0.2 {}"])


def write_views(size, cell, out_dir, source="a size dict", generator=GENERATOR):
    """CELL.sch and CELL.sym in out_dir for the gm_cell of this size dict (checked first: nothing is
    written for a size the loader refuses). source names where the sizes came from (a file and its
    table), generator the script that writes them; both are said in the views' text. Returns the
    two paths."""
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise SizeError(f"cell name {cell!r}: want a SPICE subcircuit name (letters, digits, _)")
    sch = schematic(check_sizes(size, f"{source}: [{cell}]"), source, generator)
    sym = symbol(source, generator)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = out / f"{cell}.sch", out / f"{cell}.sym"
    paths[0].write_text(sch)
    paths[1].write_text(sym)
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--toml", default=str(DEFAULT_TOML), help="sizes (default design/lpf4_sizes.toml)")
    ap.add_argument("--table", default=DEFAULT_TABLE,
                    help="the sizes table in the toml, a dotted path (default cells.gm)")
    ap.add_argument("--cell", default=CELL, help="the cell (subcircuit) name, CELL.sch/.sym (default gm_cell)")
    ap.add_argument("--out-dir", default=str(DEFAULT_OUT), help="where CELL.sch/.sym go (default xschem/)")
    a = ap.parse_args(argv)
    try:
        rel = Path(a.toml).resolve().relative_to(REPO).as_posix()
    except ValueError:
        rel = Path(a.toml).name
    try:
        sizes = load_sizes(a.toml, a.table)
        sch, sym = write_views(sizes, a.cell, a.out_dir, f"{rel} [{a.table}]")
    except (SizeError, OSError) as e:
        print(f"gen_gm_cell: error: {e}", file=sys.stderr)
        return 2
    print(f"gen_gm_cell: wrote {sch} and {sym.name} from {a.toml} [{a.table}]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
