"""The cells that `make gds` builds: every primitive at three parameter sets (the inverter array
at a fourth with mixed gate lengths), and the blocks.

Each entry is a function of no arguments that returns a Primitive. The primitive sets span the
range the blocks use: minimum gate length and widths, the gm_cell's own sizes, long and wide,
and one gate length per inverter (the gm_cell's cancellation inverters may have their own).
"""

from .prims.cmim_array import cmim_array
from .prims.guard_ring import guard_ring
from .prims.inverter_array import inverter_array
from .primitive import Builder
from . import tech


def ringed(name, ring_kind, ring_width_um, inside, margin_um=1.0, net=None, strap=None, kind="guard_ring"):
    """A guard ring around another primitive, both placed as instances (design review R20): the
    ring at the origin, its opening margin_um around the inside cell. strap names a Metal1 port of
    the inside that a Metal1 strap joins to the ring's left side. Ports: the inside's, then the
    ring's net where it is not one of them."""
    x0, y0, x1, y1 = inside.bbox
    m = tech.um_to_nm(margin_um, "margin_um")
    iw, ih = (x1 - x0) + 2 * m, (y1 - y0) + 2 * m
    ring = guard_ring(name + "_ring", ring_kind, iw / 1000, ih / 1000, ring_width_um, net=net)
    ring_net, = ring.ports
    block = Builder(name)
    core = block.place(inside, "core", m - x0, m - y0, {p: p for p in inside.ports})
    ring_use = block.place(ring, "ring", 0, 0, {ring_net: ring_net})
    for p in inside.ports:
        block.pin(p, core, p)
    ports = list(inside.ports)
    if ring_net not in ports:
        block.pin(ring_net, ring_use, ring_net)
        ports.append(ring_net)
    if strap:
        _, (sx0, sy0, sx1, sy1) = core.port(strap, tech.M1)
        block.paint(tech.M1, (0, sy0, sx0 + 200, sy1))   # from the ring's inner edge (x = 0) to the rail
    manifest = dict(ring.manifest)
    manifest.update({"inside": inside.manifest, "outer": tuple(ring.manifest["outer"])})
    spice = block.spice(ports, comment=f"{name}: {inside.name} inside a {ring_kind} guard ring, written by euclay.cells.ringed")
    return block.primitive(kind, ring.params | {"inside": inside.name}, ports, manifest, spice)


PRIMITIVES = {
    "inverter_array_a": lambda: inverter_array("inverter_array_a", 0.13, 0.30, 0.60, [2]),
    "inverter_array_b": lambda: inverter_array("inverter_array_b", 0.20, 0.50, 1.20, [2, 4, 6]),
    "inverter_array_c": lambda: inverter_array("inverter_array_c", 0.30, [1.00, 0.60], [2.50, 1.50], [8, 4]),
    "inverter_array_d": lambda: inverter_array("inverter_array_d", [0.13, 0.20, 0.13], [0.50, 0.80, 0.50],
                                               [1.00, 1.60, 1.00], [2, 4, 2]),
    "guard_ring_a": lambda: ringed("guard_ring_a", "ptap", 0.30, inverter_array("gr_a_core", 0.13, 0.30, 0.60, [2])),
    "guard_ring_b": lambda: ringed("guard_ring_b", "ntap", 0.50, inverter_array("gr_b_core", 0.20, 0.50, 1.00, [2]), net="vt",
                                 margin_um=1.5, strap="vt"),
    "guard_ring_c": lambda: ringed("guard_ring_c", "ptap", 1.00, inverter_array("gr_c_core", 0.20, 0.50, 1.00, [4, 2]), margin_um=2.0),
    "cmim_array_a": lambda: cmim_array("cmim_array_a", 2.0, 2.0, 1, 2),
    "cmim_array_b": lambda: cmim_array("cmim_array_b", 5.0, 3.0, 2, 3, dummy_ring=True),
    "cmim_array_c": lambda: cmim_array("cmim_array_c", *[lpf4_mim_um("s1a")] * 2, 1, 1, dummy_ring=True),
}


def lpf4_mim_um(node):
    """The side of a node's square MIM in the filter's sizes (design/lpf4_sizes.toml
    [node.NODE] mim_um), read when the cell is built."""
    from .blocks.lpf4 import load_sizes
    return load_sizes()["node"][node]["mim_um"]


def blocks():
    from .blocks.gm_cell import gm_cell
    return {"gm_cell": gm_cell}


def all_cells():
    return PRIMITIVES | blocks()
