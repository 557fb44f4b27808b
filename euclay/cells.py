"""The cells that `make gds` builds: each primitive at three or four parameter sets, and the blocks."""

from .prims.cmim_array import cmim_array
from .prims.guard_ring import ringed
from .prims.inverter_array import inverter_array


# each a function of no arguments that returns the Primitive; the sets span what the blocks use
# (minimum sizes, the gm_cell's own, long and wide, a gate length per inverter)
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
    # a C1 node's MIM of the filter's first layout; the filter's own arrays follow its sizes table
    "cmim_array_c": lambda: cmim_array("cmim_array_c", 3.25, 3.25, 4, 4, dummy_ring=True),
}


def blocks():
    from .blocks.gm_cell import gm_cell
    from .blocks.lpf4 import layout
    return {"gm_cell": gm_cell} | layout.cells() | {"lpf4": layout.lpf4}


def all_cells():
    return PRIMITIVES | blocks()


# cells whose schematic is xschem's (build/netlist, `make netlists`); every other cell's is the
# SPICE its generator writes beside its GDS
XSCHEM = ("gm_cell", "gm_cell_gq1", "gm_cell_gq2", "gm_cell_damp", "gm_cell_vcm", "vcm_keeper", "lpf4")
