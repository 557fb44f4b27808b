"""lpf4's one device list and its SPICE writer."""

import dataclasses

from ... import tech
from ...prims.cmim_array import cmim_c, cmim_side_um
from ...spice import fet, subckt
from ..gm_cell import gm_cell_spice
from .keeper import KEEPER, keeper_spice

PORTS = ["inp", "inn", "outp", "outn", "rep_inp", "rep_inn", "rep_outp", "rep_outn",
         "vcm", "vtune", "vdd", "pd", "vss"]
# the cell variants the filter instantiates, each a gm_cell of its own sizes: sizes table key -> subcircuit name
CELLS = {"gm": "gm_cell", "gq1": "gm_cell_gq1", "gq2": "gm_cell_gq2", "damp": "gm_cell_damp", "vcm": "gm_cell_vcm"}
# integrator nodes: name -> (p net, n net); s1a/s2a are V1 of each section, s1b/s2b its V2
NODES = {"s1a": ("s1a_p", "s1a_n"), "s1b": ("s1b_p", "s1b_n"), "s2a": ("s2a_p", "s2a_n"),
         "s2b": ("outp", "outn"), "rep": ("rep_outp", "rep_outn")}
# the kit's transistors, by the cell name an instance gives them
MODELS = {kind: tech.MODELS[kind] for kind in ("nmos", "pmos")}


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
    """The node's two equal cap_cmim, in anti-parallel (eq. 2: each takes c_side_drawn/4)."""
    p, n = NODES[node]
    return [Inst(f"c{node}a", "mim", (p, n), node=node), Inst(f"c{node}b", "mim", (n, p), node=node)]


# Gm2 of each section is M2 unit cells in parallel and its V2 node M2 times c_side. Eq. 3 keeps w0,
# Q and the DC gain Gm1/Gm3, while the DC gain's error from g_res of the V2 node then rests on M2
# cells, and the worst supply current falls (doc/lpf4.md, "Signal path").
M2 = {1: 2, 2: 2}
NODE_MULT = {"s1b": M2[1], "s2b": M2[2]}


def _section(k, gq, vin, v1, v2, m2):
    """One biquad (architecture §2.2, eq. 3): Gm1 vin -> V1; Gm3 -V2 -> V1, the minus sign by its
    swapped inputs; Gq on V1, wired as a resistor (inp to the node's n side, inn to its p side,
    outp to p, outn to n); Gm2 V1 -> V2 as m2 unit cells in parallel."""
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
        # tuning replica (§2.4): a unit cell onto its own node, damped by a small cell (about 0.1 Gm).
        # Dummy unit cells give its node the pins of a C1 node (R21): a second output, its inputs
        # on vcm, and two inputs, each with its outputs joined so that it cannot latch.
        + [_gm("rg", "gm", "rep_inp", "rep_inn", "rep_outp", "rep_outn"),
           _gm("ro", "gm", "vcm", "vcm", "rep_outp", "rep_outn"),
           _gm("rd", "damp", "rep_outn", "rep_outp", "rep_outp", "rep_outn"),
           _gm("ria", "gm", "rep_outp", "rep_outn", "rep_da", "rep_da"),
           _gm("rib", "gm", "rep_outp", "rep_outn", "rep_db", "rep_db")]
        + _mims("rep")
        # vcm: the cell's inverters at reduced width, every signal pin on vcmi, so it sits at the
        # cell's trip point; a transmission gate to the pin while pd = 0; the keeper, always on
        + [_gm("vc", "vcm", "vcmi", "vcmi", "vcmi", "vcmi"),
           Inst("msn", "nmos", ("vcmi", "pdb", "vcm", "vss"), dev="vsw_n"),
           Inst("msp", "pmos", ("vcmi", "pd", "vcm", "vtune"), dev="vsw_p"),
           Inst("kp", "keeper", ("vcm", "vtune", "vdd", "vss")),
           # power-down (§2.5): the cells' NMOS sources on vsl; a footer of two stacked NMOS from vsl
           # to vss gated by pdb, pdb from an inverter on vdd, and two PMOS that hold the outputs at vtune
           Inst("mf1", "nmos", ("vsl", "pdb", "vf", "vss"), dev="footer"),
           Inst("mf2", "nmos", ("vf", "pdb", "vss", "vss"), dev="footer"),
           Inst("mbn", "nmos", ("pdb", "pd", "vss", "vss"), dev="buf_n"),
           Inst("mbp", "pmos", ("pdb", "pd", "vdd", "vdd"), dev="buf_p"),
           Inst("mhp", "pmos", ("outp", "pdb", "vtune", "vtune"), dev="hold"),
           Inst("mhn", "pmos", ("outn", "pdb", "vtune", "vtune"), dev="hold")]
    )


INSTANCES = instances()


def mim_side_um(c_f):
    """Side (um, on the 5 nm grid) of a square cap_cmim of capacitance c_f (F) at the typical corner
    (cmim_side_um, from the one capacitance function of the geometry)."""
    return cmim_side_um(c_f)


def mim_grid(c_f, unit_um):
    """(units, side): a MIM of capacitance c_f (F) drawn as units x units square cap_cmim in
    parallel, units chosen so that the side of each comes nearest unit_um, the side solved for
    c_f / units^2 at the typical corner."""
    units = max(1, round(cmim_side_um(c_f) / unit_um))
    return units, cmim_side_um(c_f / units ** 2)


def mim_c(side_um, units=1):
    """Capacitance (F) of units x units square cap_cmim of side side_um at the typical corner (cmim_c)."""
    return units ** 2 * cmim_c(side_um, side_um)


def lpf4_spice(sizes, name="lpf4", insts=None, wiring=False):
    """The block's subcircuit and its cells' and keeper's subcircuits from a sizes table
    (euclay.blocks.lpf4.sizes.load_sizes). With wiring, each integrator node also carries its
    extracted wiring as three lumped capacitors (p and n to vss, p to n), for the characterisation
    only: such a netlist is no schematic for lvs."""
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
            node = sizes["node"][inst.node]
            side = node["mim_unit_um"]
            lines.append(f"X{inst.name} {' '.join(inst.nets)} {tech.MODELS['mim']} w={side:g}u l={side:g}u "
                         f"m={node['mim_units'] ** 2}")
        else:
            lines.append(fet(inst.name, inst.cell, inst.nets, sizes["device"][inst.dev], inst.dev))
    if wiring:
        for node, (p, n) in NODES.items():
            wire = sizes["node"][node]
            lines += [f"Cw{node}p {p} vss {wire['wire_p_f']:.6g}", f"Cw{node}n {n} vss {wire['wire_n_f']:.6g}",
                      f"Cw{node}pn {p} {n} {wire['wire_pn_f']:.6g}"]
    text.append(subckt(name, PORTS, lines, f"{name}: written by euclay.blocks.lpf4.netlist.lpf4_spice"))
    return "\n".join(text)
