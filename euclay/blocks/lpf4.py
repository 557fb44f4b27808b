"""lpf4: the fully differential fourth-order Butterworth Gm-C low-pass (architecture §2.2-2.5).

One device list for the block: INSTANCES names every instance with its cell and nets, read by
the SPICE subcircuit writer here (the study's and the tests' view) and by the xschem writer
(xschem/gen_lpf4.py), whose netlist a test holds equal to this one.

    section 1 (low Q, Q1 = 0.5412), then section 2 (high Q, Q2 = 1.3066); per section
      C1 dV1/dt = Gm1 Vin - Gm3 V2 - Gq V1,   C2 dV2/dt = Gm2 V1                       (eq. 3)
    Gm3 is the unit cell with its inputs swapped (the minus sign); Gq is a cell wired as a
    resistor: inp to the node's n side, inn to its p side, outp to p, outn to n (architecture §2.2).
    Each integrator node carries two equal cap_cmim in anti-parallel (eq. 2: c_mim = c_side/4 of
    the node's drawn share).
    The tuning replica: one unit cell integrating onto its own node (rep_outp/rep_outn) with a
    small damping cell in the Gq wiring (about 0.1 Gm) and the same two-MIM integrator (§2.4).
    vcm: a copy of the cell's six inverters at a reduced width with every signal pin on one
    internal net, vcmi, so that it sits at the cell's own trip point (§2.2); a transmission gate
    (NMOS msn gated by pdb, PMOS msp gated by pd) joins vcmi to the pin vcm while pd = 0.
    Power-down (§2.5): every cell's NMOS sources on the local ground vsl; a footer of two stacked
    NMOS (L = 0.13 um) from vsl to vss, gated by pdb, the output of an inverter on vdd driven by
    pd (pd = 1: off); two PMOS from outp and outn to vtune, gated by pdb, hold the outputs at
    the rail while off. The vcm pin while off (second review of the plan, case 4): with vsl open
    the vcm cell's output rises towards vtune, and an AC-coupled input network biased from vcm,
    whose 1 MHz corner (tau = 159 ns) cannot follow vcm back from vtune in the 100 ns allowed
    after release (without the keeper the startup bench measured 575-719 ns at tt), would start
    far from the trip level. So the switch opens in power-down and the keeper (subcircuit
    vcm_keeper, instance kp, ports out vt vss) holds the pin near the trip level: always on, from
    vtune to vss, two diode-connected inverters made of series strings, per stack
    [device.keep_<stack>_n] stack NMOS from vcm down to vss and [device.keep_<stack>_p] stack
    PMOS from vtune down to vcm, every gate on vcm; stack "sig" at the signal inverter's length
    (0.2 um), stack "self" at the self-loaded inverter's (0.135 um). Its sizes and string length
    come from study/vcm_keeper.py (study/results/vcm_keeper.md): within -2.7 ... +0.9 mV of the vcm
    cell's output at the nine points, about 1.2 uA at tt 27 C. The string length trades the
    keeper's current against simulation time: with strings of 16, ngspice falls back to gmin
    stepping at every operating point (an op bench at tt 27 C: 14 s against 0.9 s without the
    keeper); 32 halves the current and doubles that time (docs/lpf4.md, section 9).

Ports: inp inn outp outn rep_inp rep_inn rep_outp rep_outn vcm vtune vdd pd vss.
"""

import dataclasses

from .. import tech
from ..primitive import RuleError
from ..prims.cmim_array import cmim_c, cmim_side_um
from ..spice import fmt_um, subckt
from .gm_cell import gm_cell_spice

PORTS = ["inp", "inn", "outp", "outn", "rep_inp", "rep_inn", "rep_outp", "rep_outn",
         "vcm", "vtune", "vdd", "pd", "vss"]
CELL_PORTS = ["inp", "inn", "outp", "outn", "vt", "vsl", "vss"]
# the cell variants the filter instantiates, each a gm_cell of its own sizes: sizes table key -> subcircuit name
CELLS = {"gm": "gm_cell", "gq1": "gm_cell_gq1", "gq2": "gm_cell_gq2", "damp": "gm_cell_damp", "vcm": "gm_cell_vcm"}
# integrator nodes: name -> (p net, n net); s1a/s2a are V1 of each section, s1b/s2b its V2
NODES = {"s1a": ("s1a_p", "s1a_n"), "s1b": ("s1b_p", "s1b_n"), "s2a": ("s2a_p", "s2a_n"),
         "s2b": ("outp", "outn"), "rep": ("rep_outp", "rep_outn")}


@dataclasses.dataclass(frozen=True)
class Inst:
    name: str       # instance name without the X
    cell: str       # key of CELLS, "mim" (cap_cmim of a node), "nmos"/"pmos" (a kit device) or "keeper"
    nets: tuple     # in the port order of the cell (cap_cmim: top plate, bottom plate; keeper: KEEPER_PORTS)
    node: str = ""  # for a MIM: the node whose c_mim it takes
    dev: str = ""   # for a kit device: key of its sizes in the [device] table


def _gm(name, cell, inp, inn, outp, outn):
    return Inst(name, cell, (inp, inn, outp, outn, "vtune", "vsl", "vss"))


def _mims(node):
    p, n = NODES[node]
    return [Inst(f"c{node}a", "mim", (p, n), node=node), Inst(f"c{node}b", "mim", (n, p), node=node)]


# unit cells in parallel that make Gm2 of each section, with C2 as many times c_side: the V2 node
# scaled in impedance. Eq. 3 keeps w0, Q and the DC gain Gm1/Gm3; the DC gain's error from the V2
# node's g_res (its share (Gq/Gm) g_res/Gm) then rests on M2 cells. docs/lpf4.md, section 5: the
# 1 kHz gain's sigma over 30 samples went from 0.33 to 0.23 dB at ff 125 C and from 0.32 to 0.26 dB
# at tt 27 C (not established at 30 samples), and the worst supply current fell.
M2 = {1: 2, 2: 2}
NODE_MULT = {"s1b": M2[1], "s2b": M2[2]}


def _section(k, gq, vin, v1, v2, m2):
    """One biquad: Gm1 vin -> V1, Gm3 -V2 -> V1, Gq on V1, Gm2 V1 -> V2 (architecture §2.2); Gm2 is
    m2 unit cells in parallel."""
    (ip, inn), (ap, an), (bp, bn) = vin, NODES[v1], NODES[v2]
    return [
        _gm(f"s{k}g1", "gm", ip, inn, ap, an),
        _gm(f"s{k}g3", "gm", bn, bp, ap, an),
        _gm(f"s{k}q", gq, an, ap, ap, an),
    ] + [_gm(f"s{k}g2" + "abcd"[j] * (m2 > 1), "gm", ap, an, bp, bn) for j in range(m2)] + _mims(v1) + _mims(v2)


def instances(m2=M2):
    """The block's instances; m2 (unit cells of each section's Gm2) other than M2 only for studies."""
    return (
        _section(1, "gq1", ("inp", "inn"), "s1a", "s1b", m2[1])
        + _section(2, "gq2", NODES["s1b"], "s2a", "s2b", m2[2])
        + [_gm("rg", "gm", "rep_inp", "rep_inn", "rep_outp", "rep_outn"),
           _gm("rd", "damp", "rep_outn", "rep_outp", "rep_outp", "rep_outn")]
        + _mims("rep")
        + [_gm("vc", "vcm", "vcmi", "vcmi", "vcmi", "vcmi"),
           # the vcm pin: a transmission gate from the vcm cell, on while pd = 0; the keeper, always on
           Inst("msn", "nmos", ("vcmi", "pdb", "vcm", "vss"), dev="vsw_n"),
           Inst("msp", "pmos", ("vcmi", "pd", "vcm", "vtune"), dev="vsw_p"),
           Inst("kp", "keeper", ("vcm", "vtune", "vss")),
           # power-down: footer stack, pd buffer on vdd, output hold switches
           Inst("mf1", "nmos", ("vsl", "pdb", "vf", "vss"), dev="footer"),
           Inst("mf2", "nmos", ("vf", "pdb", "vss", "vss"), dev="footer"),
           Inst("mbn", "nmos", ("pdb", "pd", "vss", "vss"), dev="buf_n"),
           Inst("mbp", "pmos", ("pdb", "pd", "vdd", "vdd"), dev="buf_p"),
           Inst("mhp", "pmos", ("outp", "pdb", "vtune", "vtune"), dev="hold"),
           Inst("mhn", "pmos", ("outn", "pdb", "vtune", "vtune"), dev="hold")]
    )


INSTANCES = instances()

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# The vcm keeper: a subcircuit of its own. Per stack, a series string of [device.<n key>] stack
# NMOS from out down to vss and one of [device.<p key>] stack PMOS from vt down to out, every gate
# on out, NMOS bulks on vss, PMOS bulks on vt: a diode-connected inverter made of stacks.
KEEPER = "vcm_keeper"
KEEPER_PORTS = ["out", "vt", "vss"]
KEEPER_STACKS = {"sig": ("keep_sig_n", "keep_sig_p"), "self": ("keep_self_n", "keep_self_p")}


@dataclasses.dataclass(frozen=True)
class KeeperDevice:
    """One transistor of the keeper: its instance name without the X, "nmos"/"pmos", d g s b, [device] key."""
    name: str
    cell: str
    nets: tuple
    dev: str


def keeper_devices(sizes):
    """The keeper's devices from the stack lengths of its [device] entries: for each stack of
    KEEPER_STACKS, MN<stack>1 ... MN<stack>k from out (drain of the first) down to vss (source of
    the last) through <stack>_n1 ... <stack>_n(k-1), then MP<stack>1 ... MP<stack>k from vt (source
    of the first) down to out (drain of the last) through <stack>_p1 ... <stack>_p(k-1)."""
    out = []
    for stack, (n_key, p_key) in KEEPER_STACKS.items():
        k = sizes["device"][n_key]["stack"]
        chain = ["out"] + [f"{stack}_n{i}" for i in range(1, k)] + ["vss"]
        out += [KeeperDevice(f"MN{stack}{i + 1}", "nmos", (chain[i], "out", chain[i + 1], "vss"), n_key) for i in range(k)]
        k = sizes["device"][p_key]["stack"]
        chain = ["vt"] + [f"{stack}_p{i}" for i in range(1, k)] + ["out"]
        out += [KeeperDevice(f"MP{stack}{i + 1}", "pmos", (chain[i + 1], "out", chain[i], "vt"), p_key) for i in range(k)]
    return out


def mim_side_um(c_f):
    """Side (um, on the 5 nm grid) of a square cap_cmim of capacitance c_f (F) at the typical
    corner: euclay.prims.cmim_array.cmim_side_um, the one capacitance function from geometry
    (the kit's model, C = CJ w l + CJSW 2 (w + l); SG13G2 Process Specification §2.12: 1.5 fF/um2)."""
    return cmim_side_um(c_f)


def mim_c(side_um):
    """Capacitance (F) of a square cap_cmim of side side_um at the typical corner (cmim_c)."""
    return cmim_c(side_um, side_um)


def _device_line(name, model, nets, dev, key):
    w, l = tech.um_to_nm(dev["w_um"], f"{key}.w_um"), tech.um_to_nm(dev["l_um"], f"{key}.l_um")
    return f"X{name} {' '.join(nets)} {model} w={fmt_um(w)} l={fmt_um(l)} ng={dev['ng']} m=1"


def keeper_spice(sizes):
    """The keeper's subcircuit (KEEPER, ports KEEPER_PORTS) from the sizes' [device.keep_*] entries."""
    lines = [_device_line(d.name, MODELS[d.cell], d.nets, sizes["device"][d.dev], d.dev) for d in keeper_devices(sizes)]
    return subckt(KEEPER, KEEPER_PORTS, lines, f"{KEEPER}: written by euclay.blocks.lpf4.keeper_spice")


def lpf4_spice(sizes, name="lpf4", insts=None):
    """The block's subcircuit and its cells' and keeper's subcircuits from a sizes table:
    sizes["cells"][key] (gm_cell size dicts), sizes["node"][node]["mim_um"] (side of each of the
    node's two square MIMs), sizes["device"][key] = {"w_um", "l_um", "ng"} (and "stack" for the
    keeper's devices)."""
    text = []
    for key, cell in CELLS.items():
        text.append(gm_cell_spice(sizes["cells"][key], cell))
    text.append(keeper_spice(sizes))
    lines = []
    for inst in INSTANCES if insts is None else insts:
        if inst.cell in CELLS:
            lines.append(f"X{inst.name} {' '.join(inst.nets)} {CELLS[inst.cell]}")
        elif inst.cell == "keeper":
            lines.append(f"X{inst.name} {' '.join(inst.nets)} {KEEPER}")
        elif inst.cell == "mim":
            side = sizes["node"][inst.node]["mim_um"]
            lines.append(f"X{inst.name} {' '.join(inst.nets)} cap_cmim w={side:g}u l={side:g}u m=1")
        else:
            lines.append(_device_line(inst.name, MODELS[inst.cell], inst.nets, sizes["device"][inst.dev], inst.dev))
    text.append(subckt(name, PORTS, lines, f"{name}: written by euclay.blocks.lpf4.lpf4_spice"))
    return "\n".join(text)


# --- the one sizes loader of the block (design review R19) ------------------------------------------

SIZES = __import__("pathlib").Path(__file__).resolve().parents[2] / "design" / "lpf4_sizes.toml"
FILTER_KEYS = ("fc_hz", "q1", "q2", "gq1_over_gm", "gq2_over_gm", "c_side_f", "gm_s", "centre_factor",
               "noise_predicted_uvrms", "width_scale", "gq1_scale", "gq2_scale", "damp_scale", "vcm_scale",
               "cm_loop_s1", "cm_loop_s2", "cm_loop_worst", "footer_r_max_ohm", "footer_drop_mv")
NODE_KEYS = ("c_par_f", "c_side_f", "c_side_drawn_f", "c_float_f", "c_mim_f", "mim_um", "mim_drawn_f", "p", "pins")
# the [device] entries: kit devices of the power-down path, the vcm switch, the keeper's strings
DEVICES = {"footer", "buf_n", "buf_p", "hold", "vsw_n", "vsw_p", "keep_sig_n", "keep_sig_p", "keep_self_n", "keep_self_p"}
STACKED = {key for pair in KEEPER_STACKS.values() for key in pair}   # these also name a stack length


class SizesError(RuleError):
    """design/lpf4_sizes.toml is missing, garbled, incomplete, or holds an unknown key or a value off the rules."""


def _finite(value, where):
    import math
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where} = {value!r} is not a finite number")
    return float(value)


def load_sizes(path=SIZES):
    """The sizes table, checked: the last line whole (a file cut short fails, design review R18), every
    table and key present, none unknown, numbers finite, each cell through gm_cell's own check, each
    MIM side and device size on the grid and above the rules."""
    try:
        return _load_sizes(path)
    except SizesError:
        raise
    except RuleError as error:   # gm_cell's SizeError, tech's grid check: one kind of error for the caller
        raise SizesError(str(error)) from None


def _load_sizes(path):
    import pathlib
    import tomllib
    from .gm_cell import check_sizes
    from ..measure.values import complete
    path = pathlib.Path(path)
    try:
        doc = tomllib.loads(complete(path.read_text(), str(path), SizesError))
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file (python3 -m euclay.sizing writes it)") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: unreadable: {' '.join(str(error).split())}") from None
    if set(doc) != {"filter", "cells", "node", "device"}:
        raise SizesError(f"{path}: tables {sorted(doc)}; want filter, cells, node, device")
    out = {"filter": {}, "cells": {}, "node": {}, "device": {}}
    f = doc["filter"]
    if set(f) != set(FILTER_KEYS):
        raise SizesError(f"{path}: [filter] keys differ: missing {sorted(set(FILTER_KEYS) - set(f))}, "
                         f"unknown {sorted(set(f) - set(FILTER_KEYS))}")
    out["filter"] = {key: _finite(f[key], f"{path}: [filter] {key}") for key in FILTER_KEYS}
    if set(doc["cells"]) != set(CELLS):
        raise SizesError(f"{path}: [cells] holds {sorted(doc['cells'])}; want {sorted(CELLS)}")
    for key in CELLS:
        out["cells"][key] = check_sizes(doc["cells"][key], f"{path}: [cells.{key}]")
    if set(doc["node"]) != set(NODES):
        raise SizesError(f"{path}: [node] holds {sorted(doc['node'])}; want {sorted(NODES)}")
    for node, table in doc["node"].items():
        if set(table) != set(NODE_KEYS):
            raise SizesError(f"{path}: [node.{node}] keys differ: missing {sorted(set(NODE_KEYS) - set(table))}, "
                             f"unknown {sorted(set(table) - set(NODE_KEYS))}")
        entry = {key: _finite(table[key], f"{path}: [node.{node}] {key}") for key in NODE_KEYS if key != "pins"}
        if not isinstance(table["pins"], str) or not table["pins"].strip():
            raise SizesError(f"{path}: [node.{node}] pins = {table['pins']!r} is not a list of pins in words")
        entry["pins"] = table["pins"]
        tech.um_to_nm(entry["mim_um"], f"{path}: [node.{node}] mim_um")
        if entry["c_side_drawn_f"] <= 0 or not 0 <= entry["p"] < 1:
            raise SizesError(f"{path}: [node.{node}]: c_side_drawn {entry['c_side_drawn_f']} F, p {entry['p']}: not a drawable node")
        out["node"][node] = entry
    if set(doc["device"]) != DEVICES:
        raise SizesError(f"{path}: [device] holds {sorted(doc['device'])}; want {sorted(DEVICES)}")
    for name, table in doc["device"].items():
        keys = ("w_um", "l_um", "ng", "stack") if name in STACKED else ("w_um", "l_um", "ng")
        if set(table) != set(keys):
            raise SizesError(f"{path}: [device.{name}] keys {sorted(table)}; want {', '.join(keys)}")
        ng = table["ng"]
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise SizesError(f"{path}: [device.{name}] ng = {ng!r} is not a finger count")
        stack = table.get("stack", 1)
        if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
            raise SizesError(f"{path}: [device.{name}] stack = {stack!r} is not a count of devices in series (>= 1)")
        w = tech.um_to_nm(_finite(table["w_um"], f"{path}: [device.{name}] w_um"), f"[device.{name}] w_um")
        l = tech.um_to_nm(_finite(table["l_um"], f"{path}: [device.{name}] l_um"), f"[device.{name}] l_um")
        if l < tech.rule("gate_l_min") or w < ng * (tech.rule("cont") + 2 * tech.rule("cont_act_enc")):
            raise SizesError(f"{path}: [device.{name}] w {w} nm, l {l} nm, {ng} fingers: under the rules")
        out["device"][name] = {"w_um": float(table["w_um"]), "l_um": float(table["l_um"]), "ng": ng}
        if name in STACKED:
            out["device"][name]["stack"] = stack
    return out
