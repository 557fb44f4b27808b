#!/usr/bin/env python3
"""Writer of the xschem views of lpf4: its variant cells, the keeper, lpf4.sch and lpf4.sym."""

import argparse
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from euclay import tech                                             # noqa: E402
from euclay.blocks.lpf4.keeper import KEEPER, KEEPER_DIV, KEEPER_FOOT, KEEPER_GROUND, KEEPER_PORTS, keeper_devices   # noqa: E402
from euclay.blocks.lpf4.netlist import CELLS, INSTANCES, MODELS, NODES, PORTS              # noqa: E402
from euclay.blocks.lpf4.sizes import SIZES, SizesError, load_sizes                         # noqa: E402
from gen_gm_cell import (XSCHEM_HEAD, SizeError, check_sizes, fmt_um, sym_pin_xy, symbol_text,   # noqa: E402
                         write_views)
from gen_gm_cell import PORTS as CELL_PORTS                        # noqa: E402

GENERATOR = "xschem/gen_lpf4.py"
NAME = "lpf4"
# xschem's port symbol of each block port
PORT_KIND = {"inp": "ipin", "inn": "ipin", "outp": "opin", "outn": "opin",
             "rep_inp": "ipin", "rep_inn": "ipin", "rep_outp": "opin", "rep_outn": "opin",
             "vcm": "opin", "vtune": "ipin", "vdd": "iopin", "pd": "ipin", "vss": "iopin"}
# pins of the kit's symbols, unrotated (from sg13g2_pr/*.sym), in netlist order:
# (name, x, y, outward dx, dy, length of the wire to its label)
STUB = 40                   # length of the wire from a pin to its label
KIT_PINS = {
    "nmos": [("D", 20, -30, 0, -1, STUB), ("G", -20, 0, -1, 0, STUB), ("S", 20, 30, 0, 1, STUB),
             ("B", 20, 0, 1, 0, 110)],     # the bulk's label clear of the symbol's w/l/ng text
    "pmos": [("D", 20, 30, 0, 1, STUB), ("G", -20, 0, -1, 0, STUB), ("S", 20, -30, 0, -1, STUB),
             ("B", 20, 0, 1, 0, 110)],
    "mim": [("c0", 0, -30, 0, -1, STUB), ("c1", 0, 30, 0, 1, STUB)],
}
# lab_pin rotation for a label whose wire leaves the pin in direction (dx, dy): the text points away
LAB_ROT = {(-1, 0): 0, (0, -1): 1, (1, 0): 2, (0, 1): 3}
CELL_PITCH, MIM_PITCH, DEV_PITCH = 520, 220, 360
ROW2_Y = 1150               # replica, vcm cell with its switch and keeper, power-down: below the sections
MIM_ROW = 470               # a section's MIMs, below its cells


def _cell_pins():
    """The cell symbol's pins, in port order: (port, x, y, outward dx, dy, wire length)."""
    out = []
    for port in CELL_PORTS:
        name = port[0]
        x, y = sym_pin_xy(name)
        d = (-1, 0) if x < -70 else (1, 0) if x > 70 else (0, -1) if y < 0 else (0, 1)
        out.append((name, x, y, *d, STUB))
    return out


VCM_PART_DEVICES = ("vsw_n", "vsw_p")     # kit devices drawn with the vcm cell (its switch), not with power-down


def _section_of(inst):
    """Which part of the drawing an instance belongs to: 's1', 's2', ..., 'rep', 'vcm' or 'pd'."""
    if inst.cell == "mim":
        return inst.node[:2] if inst.node.startswith("s") else inst.node
    if inst.cell in MODELS:
        return "vcm" if inst.dev in VCM_PART_DEVICES else "pd"
    if inst.cell in ("vcm", "keeper"):
        return "vcm"
    if inst.name.startswith("s") and inst.name[1].isdigit():
        return inst.name[:2]
    if inst.name.startswith("r"):
        return "rep"
    raise SizesError(f"instance {inst.name}: no part of the drawing for it")


ROW2 = ("rep", "vcm", "pd")    # the parts below the sections, left to right


def _part_order(part):
    """Sections first (s1, s2, ...), then ROW2's parts in its order."""
    return (0, part, 0) if part.startswith("s") else (1, "", ROW2.index(part))


def _role(inst, sizes):
    """One line of the text block for an instance."""
    n = inst.nets
    if inst.cell == "mim":
        node = sizes["node"][inst.node]
        side, units = node["mim_unit_um"], node["mim_units"]
        return (f"X{inst.name}: cap_cmim {units} x {units} units of {side:g} x {side:g} um of node {inst.node}, "
                f"top plate (c0, PLUS) on {n[0]}, bottom on {n[1]}")
    if inst.cell in MODELS:
        dev = sizes["device"][inst.dev]
        what = {"footer": "footer, vsl to vss, gated by pdb (off when pd = 1)", "buf_n": "pd buffer NMOS, pdb = not pd",
                "buf_p": "pd buffer PMOS on vdd", "hold": "output hold switch to vtune while off",
                "vsw_n": "vcm switch NMOS, the vcm cell's output vcmi to the pin vcm, on while pd = 0",
                "vsw_p": "vcm switch PMOS, vcmi to vcm, gated by pd"}.get(inst.dev, inst.dev)
        return (f"X{inst.name}: {MODELS[inst.cell]} w {dev['w_um']:g} um l {dev['l_um']:g} um ng {dev['ng']}, "
                f"{what} (d {n[0]}, g {n[1]}, s {n[2]}, b {n[3]})")
    if inst.cell == "keeper":
        return (f"X{inst.name}: {KEEPER}, the keeper of the pin vcm while off, always on, from {n[1]} to {n[3]} "
                f"through its own footer copy gated by {n[2]}: two diode-connected PMOS in series, {n[0]} between them")
    cell = CELLS[inst.cell]
    tail = inst.name[2:] if inst.name[:1] == "s" else inst.name
    role = {"g1": "Gm1, input to V1", "g3": "Gm3, -V2 to V1 (inputs swapped: the minus sign)",
            "q": "Gq, wired as a resistor on V1", "rg": "the replica's unit cell",
            "rd": "the replica's damping cell (about 0.1 Gm), wired as a resistor",
            "ro": "a dummy output on the replica's node, its inputs on vcm",
            "ria": "a dummy input on the replica's node, its outputs joined",
            "rib": "a dummy input on the replica's node, its outputs joined",
            "vc": "the vcm cell: every signal pin on one net, at the cell's trip point"}.get(tail)
    if role is None and tail.startswith("g2"):
        role = "Gm2, V1 to V2"
    role = role or "cell"
    return f"X{inst.name}: {cell}, {role}: in {n[0]}/{n[1]}, out {n[2]}/{n[3]}"


def place(instances=INSTANCES):
    """(xy, origin, groups): xy = {instance name: (x, y)}, each section's cells in a row and its
    MIMs below them, sections left to right, the replica, the vcm cell (with its switch and keeper) and the power-down devices
    on a second row; origin = {part: (x, y)} where each part starts; groups = {part: [Inst]}."""
    groups = {}
    for inst in instances:
        groups.setdefault(_section_of(inst), []).append(inst)
    sections = sorted(g for g in groups if g.startswith("s"))
    xy, origin = {}, {}
    x0 = 0
    for g in sections:
        cells = [i for i in groups[g] if i.cell != "mim"]
        mims = [i for i in groups[g] if i.cell == "mim"]
        origin[g] = (x0, 0)
        for j, inst in enumerate(cells):
            xy[inst.name] = (x0 + j * CELL_PITCH, 0)
        for j, inst in enumerate(mims):
            xy[inst.name] = (x0 + j * MIM_PITCH, MIM_ROW)
        x0 += max(len(cells) * CELL_PITCH, len(mims) * MIM_PITCH) + 300
    x0 = 0
    for g in ROW2:
        origin[g] = (x0, ROW2_Y)
        for inst in groups.get(g, []):
            pitch = MIM_PITCH if inst.cell == "mim" else DEV_PITCH if inst.cell in MODELS else CELL_PITCH
            xy[inst.name] = (x0, ROW2_Y)
            x0 += pitch
        x0 += 250
    unknown = set(groups) - set(sections) - set(ROW2)
    if unknown:
        raise SizesError(f"instances of no known part: {sorted(unknown)}")
    return xy, origin, groups


class Sch:
    """Lines of an xschem schematic, with numbered wires' labels."""

    def __init__(self):
        self.lines, self.nlab = [], 0

    def comp(self, sym, x, y, rot, attrs):
        self.lines.append(f"C {{{sym}}} {x} {y} {rot} 0 {{{attrs}}}")

    def pin_label(self, px, py, dx, dy, length, net):
        """A wire from the pin (px, py) length outwards and a lab_pin at its end."""
        ex, ey = px + dx * length, py + dy * length
        self.lines.append(f"N {px} {py} {ex} {ey} {{lab={net}}}")
        self.nlab += 1
        self.comp("lab_pin.sym", ex, ey, LAB_ROT[(dx, dy)], f"name=l{self.nlab} sig_type=std_logic lab={net}")

    def text(self, x, y, size, body, layer=None):
        assert "{" not in body and "}" not in body and "\\" not in body, body
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{f'layer={layer}' if layer else ''}}}")


def schematic(sizes, source="design/lpf4_sizes.toml"):
    """The text of lpf4.sch for a checked sizes table (euclay.blocks.lpf4.sizes.load_sizes)."""
    s = Sch()
    xy, origin, groups = place()
    # ports, in .subckt order, down the left edge
    for i, port in enumerate(PORTS):
        kind = PORT_KIND[port]
        s.comp(f"{kind}.sym", -900, 40 * i, 2 if kind == "opin" else 0, f"name=p{i + 1} lab={port}")
    cell_pins = _cell_pins()
    for inst in INSTANCES:
        x, y = xy[inst.name]
        if inst.cell in CELLS:
            s.comp(f"{CELLS[inst.cell]}.sym", x, y, 0, f"name=X{inst.name}")
            for (_, px, py, dx, dy, length), net in zip(cell_pins, inst.nets, strict=True):
                s.pin_label(x + px, y + py, dx, dy, length, net)
        elif inst.cell == "keeper":
            s.comp(f"{KEEPER}.sym", x, y, 0, f"name=X{inst.name}")
            for (_, px, py, dx, dy, length), net in zip(_keeper_pins(), inst.nets, strict=True):
                s.pin_label(x + px, y + py, dx, dy, length, net)
        elif inst.cell == "mim":
            node = sizes["node"][inst.node]
            side = fmt_um(node["mim_unit_um"])
            model = tech.MODELS["mim"]
            s.comp(f"sg13g2_pr/{model}.sym", x, y, 0,
                   f"name=X{inst.name}\nmodel={model}\nw={side}\nl={side}\nm={node['mim_units'] ** 2}\nspiceprefix=\"\"\n")
            for (_, px, py, dx, dy, length), net in zip(KIT_PINS["mim"], inst.nets, strict=True):
                s.pin_label(x + px, y + py, dx, dy, length, net)
        elif inst.cell in MODELS:
            dev = sizes["device"][inst.dev]
            w = fmt_um(tech.um_to_nm(dev["w_um"], f"{inst.dev}.w_um") / 1000)
            l = fmt_um(tech.um_to_nm(dev["l_um"], f"{inst.dev}.l_um") / 1000)
            model = MODELS[inst.cell]
            s.comp(f"sg13g2_pr/{model}.sym", x, y, 0,
                   f"name=X{inst.name}\nl={l}\nw={w}\nng={dev['ng']}\nm=1\nmodel={model}\nspiceprefix=\"\"\n")
            for (_, px, py, dx, dy, length), net in zip(KIT_PINS[inst.cell], inst.nets, strict=True):
                s.pin_label(x + px, y + py, dx, dy, length, net)
        else:
            raise SizesError(f"instance {inst.name}: cell {inst.cell!r} is none of {sorted(CELLS)}, keeper, mim, "
                             f"{sorted(MODELS)}")
    # captions over each part, and the text block
    f = sizes["filter"]
    captions = {"rep": "Tuning replica (architecture §2.4):\nunit cell onto its own node, damping cell, two MIMs",
                "vcm": "vcm (architecture §2.2, §2.5):\nthe six inverters at reduced width, all signal pins on vcmi;\n"
                       "a switch vcmi - vcm, on while pd = 0; the keeper on vcm",
                "pd": "Power-down (architecture §2.5):\nfooter stack, pd buffer on vdd, output hold switches"}
    for g, (gx, gy) in origin.items():
        if g.startswith("s"):
            k = g[1:]
            q = f.get(f"q{k}")
            nodes = sorted({i.node for i in groups[g] if i.cell == "mim"})
            cap = (f"Section {k} (architecture §2.2" + (f", Q{k} = {q:g})" if q is not None else ")")
                   + f": Gm1, Gm3, Gq, Gm2; nodes {', '.join(nodes)} (V1, V2), two cap_cmim each in anti-parallel")
        else:
            cap = captions[g]
        s.text(gx - 120, gy - 220 - 20 * cap.count("\n"), 0.35, cap)
    block = [f"lpf4: fully differential fourth-order Butterworth Gm-C low-pass, fc = {f['fc_hz'] / 1e6:g} MHz "
             "(euclay — architecture of the IF channel filter, §2.2-2.5)",
             f"GENERATED from {source} by {GENERATOR} (euclay.blocks.lpf4 INSTANCES): do not edit by hand;",
             "the sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic",
             f"Gm cells: gm_cell (unit, Gm = {f['gm_s'] * 1e3:.4g} mS), gm_cell_gq1, gm_cell_gq2, gm_cell_damp, "
             f"gm_cell_vcm; c_side = {f['c_side_f'] * 1e12:.4g} pF a node side, each MIM mim_units x mim_units square cap_cmim of side mim_unit_um; "
             f"{KEEPER}: the keeper of the pin vcm while off, on a scaled copy of the footer",
             "every cell's NMOS sources on vsl (the footer's drain), its PMOS sources and bulks on vtune"]
    for g in sorted(groups, key=_part_order):
        block.append("")
        for inst in groups[g]:
            block.append(_role(inst, sizes))
    s.text(-900, ROW2_Y + 450, 0.3, "\n".join(block))
    head = ["v {" + XSCHEM_HEAD,
            f"* GENERATED from {source} by {GENERATOR}: do not edit by hand.",
            "* The sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic",
            "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + s.lines) + "\n"


# lpf4.sym: pin -> (dir, side, position along the side)
SYM = {"inp": ("in", "left", -100), "inn": ("in", "left", -60),
       "rep_inp": ("in", "left", 0), "rep_inn": ("in", "left", 40),
       "vtune": ("in", "left", 100), "pd": ("in", "left", 140),
       "outp": ("out", "right", -100), "outn": ("out", "right", -60),
       "rep_outp": ("out", "right", 0), "rep_outn": ("out", "right", 40),
       "vcm": ("out", "right", 100),
       "vdd": ("inout", "top", 0), "vss": ("inout", "bottom", 0)}
BOX = (-120, -160, 120, 200)


def symbol(source="design/lpf4_sizes.toml"):
    return symbol_text(f"* GENERATED from {source} by {GENERATOR}: do not edit by hand.", BOX, PORTS, SYM, (-10, -10),
                       ["T {@symname} -20 -20 0 0 0.3 0.3 {}", "T {@name} 5 -192 0 0 0.2 0.2 {}",
                        "T {4th-order Butterworth Gm-C} -90 20 0 0 0.2 0.2 {}"])


# the keeper of the vcm pin

# vcm_keeper.sym: pin -> (dir, side, position along the side); box -60..60 as gm_cell.sym
KEEPER_SYM = {"out": ("out", "right", 0), "vt": ("inout", "top", -20), "vdd": ("inout", "top", 20),
              "vss": ("inout", "bottom", 0)}
KEEPER_BOX = (-60, -60, 60, 60)
KEEPER_PORT_KIND = {"out": "opin", "vt": "iopin", "vdd": "iopin", "vss": "iopin"}
STACK_PITCH, STACK_COL = 100, 700   # a column's devices one under the other: the divider, then the footer copy
NODE_STUB = 130                     # a chain node's label, right of the wire, clear of the w/l/ng text


def _keeper_pins():
    """The keeper symbol's pins, in port order: (port, x, y, outward dx, dy, wire length)."""
    x0, y0, x1, y1 = KEEPER_BOX
    out = []
    for port in KEEPER_PORTS:
        _, side, t = KEEPER_SYM[port]
        x, y, d = {"left": (x0 - 20, t, (-1, 0)), "right": (x1 + 20, t, (1, 0)),
                   "top": (t, y0 - 20, (0, -1)), "bottom": (t, y1 + 20, (0, 1))}[side]
        out.append((port, x, y, *d, STUB))
    return out


def keeper_schematic(sizes, source="design/lpf4_sizes.toml"):
    """The text of vcm_keeper.sch for a checked sizes table: the divider's two PMOS (from vt down to
    KEEPER_GROUND) in one column, the footer copy's two NMOS (from KEEPER_GROUND down to vss) in the
    next, in the order of euclay.blocks.lpf4.keeper.keeper_devices; the net between two devices of a
    column is the upper one's lower pin (PMOS D, NMOS S) and the lower one's upper pin (PMOS S, NMOS D)."""
    devs = keeper_devices()
    s = Sch()
    for i, port in enumerate(KEEPER_PORTS):
        kind = KEEPER_PORT_KIND[port]
        s.comp(f"{kind}.sym", -400, 40 * i, 2 if kind == "opin" else 0, f"name=p{i + 1} lab={port}")
    div = sizes["device"][KEEPER_DIV]
    columns = [(
        [d for d in devs if d.dev == KEEPER_DIV],
        f"divider: 2 x {MODELS['pmos']} w {div['w_um']:g} um l {div['l_um']:g} um ng {div['ng']} ([device.{KEEPER_DIV}])\n"
        f"from vt down to out and from out down to {KEEPER_GROUND}, each diode-connected,\n"
        "each bulk on its source (the lower one in its own n-well)")]
    foot = sizes["device"][KEEPER_FOOT]
    columns.append((
        [d for d in devs if d.dev == KEEPER_FOOT],
        f"footer copy: 2 x {MODELS['nmos']} w {foot['w_um']:g} um l {foot['l_um']:g} um ng {foot['ng']} ([device.{KEEPER_FOOT}])\n"
        f"from {KEEPER_GROUND} down to vss, gates on vdd, always on"))
    for c, (column, caption) in enumerate(columns):
        x = c * STACK_COL
        # (upper pin net, lower pin net) of each device: PMOS S above D, NMOS D above S
        ends = [(d.nets[2], d.nets[0]) if d.cell == "pmos" else (d.nets[0], d.nets[2]) for d in column]
        for j, (d, (top, bottom)) in enumerate(zip(column, ends, strict=True)):
            y = j * STACK_PITCH
            dev = sizes["device"][d.dev]
            w = fmt_um(tech.um_to_nm(dev["w_um"], f"{d.dev}.w_um") / 1000)
            l = fmt_um(tech.um_to_nm(dev["l_um"], f"{d.dev}.l_um") / 1000)
            model = MODELS[d.cell]
            s.comp(f"sg13g2_pr/{model}.sym", x, y, 0,
                   f"name=X{d.name}\nl={l}\nw={w}\nng={dev['ng']}\nm=1\nmodel={model}\nspiceprefix=\"\"\n")
            s.pin_label(x - 20, y, -1, 0, STUB, d.nets[1])           # gate
            s.pin_label(x + 20, y, 1, 0, 110, d.nets[3])             # bulk
            if j == 0:
                s.pin_label(x + 20, y - 30, 0, -1, STUB, top)        # the column's top
            if j == len(column) - 1:
                s.pin_label(x + 20, y + 30, 0, 1, STUB, bottom)      # the column's bottom
                continue
            if ends[j + 1][0] != bottom:
                raise SizesError(f"{KEEPER}: X{d.name} and X{column[j + 1].name} do not share a net")
            mid = y + STACK_PITCH // 2
            s.lines.append(f"N {x + 20} {y + 30} {x + 20} {mid} {{lab={bottom}}}")
            s.lines.append(f"N {x + 20} {mid} {x + 20} {y + STACK_PITCH - 30} {{lab={bottom}}}")
            s.pin_label(x + 20, mid, 1, 0, NODE_STUB, bottom)
        s.text(x - 120, -200, 0.3, caption)
    s.text(-420, -420, 0.35,
           f"{KEEPER}: the keeper of the lpf4 pin vcm (instance Xkp, out = vcm, vt = vtune), always on: two equal\n"
           "diode-connected PMOS in series, which put out halfway between vt and their ground, sinking into\n"
           f"{KEEPER_GROUND}, a copy of the footer scaled to the keeper's current. It holds vcm near the trip level while the\n"
           "filter is powered down, at tt, ss and ff only, because the trip level follows the NMOS/PMOS strength ratio.\n"
           f"GENERATED from {source} [device.keep_*] by {GENERATOR} (euclay.blocks.lpf4.keeper.keeper_devices): do not edit by hand")
    head = ["v {" + XSCHEM_HEAD,
            f"* GENERATED from {source} [device.keep_*] by {GENERATOR}: do not edit by hand.",
            "* The sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic",
            "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + s.lines) + "\n"


def keeper_symbol(source="design/lpf4_sizes.toml"):
    return symbol_text(f"* GENERATED from {source} [device.keep_*] by {GENERATOR}: do not edit by hand.", KEEPER_BOX,
                       KEEPER_PORTS, KEEPER_SYM, (-5, -8),
                       ["T {@symname} -50 10 0 0 0.2 0.2 {}", "T {@name} 5 -92 0 0 0.2 0.2 {}"])


def write_all(sizes, out_dir, source="design/lpf4_sizes.toml"):
    """The variant cells' views, the keeper's, lpf4.sch and lpf4.sym in out_dir; returns the paths
    written. Every text is made (and every size checked) before the first file is written."""
    variants = {key: cell for key, cell in CELLS.items() if key != "gm"}
    for key, cell in variants.items():
        check_sizes(sizes["cells"][key], f"{source}: [cells.{key}]")
    texts = {f"{KEEPER}.sch": keeper_schematic(sizes, source), f"{KEEPER}.sym": keeper_symbol(source),
             f"{NAME}.sch": schematic(sizes, source), f"{NAME}.sym": symbol(source)}
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for key, cell in variants.items():
        paths += write_views(sizes["cells"][key], cell, out, f"{source} [cells.{key}]", GENERATOR)
    for name, text in texts.items():
        (out / name).write_text(text)
        paths.append(out / name)
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizes", default=str(SIZES), help="sizes (default design/lpf4_sizes.toml)")
    ap.add_argument("--out-dir", default=str(Path(__file__).resolve().parent), help="default xschem/")
    a = ap.parse_args(argv)
    try:
        rel = Path(a.sizes).resolve().relative_to(REPO).as_posix()
    except ValueError:
        rel = Path(a.sizes).name
    try:
        sizes = load_sizes(a.sizes)
        paths = write_all(sizes, a.out_dir, rel)
    except (SizesError, SizeError, OSError) as e:
        print(f"gen_lpf4: error: {' '.join(str(e).split())}", file=sys.stderr)
        return 2
    print(f"gen_lpf4: wrote {', '.join(p.name for p in paths)} in {a.out_dir} from {a.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
