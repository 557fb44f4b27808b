"""The keeper of lpf4's vcm pin: its devices and its subcircuit."""

import dataclasses

from ...spice import fet, subckt

# In power-down vsl is open and the vcm cell's output rises towards vtune. An input network biased
# from vcm through a 1 MHz corner (tau = 159 ns) cannot follow it back in the 100 ns allowed after
# release (575-719 ns at tt without a keeper), so the switch to the pin opens in power-down and
# the keeper holds the pin near the trip level. It is always on: two diode-connected PMOS of one
# size in series, MPT from vt down to out and MPB from out down to the keeper's own ground, each
# bulk on its source. Two equal devices carrying one current split the voltage across them
# equally, so out sits halfway between vt and the ground whatever their size and corner. The vcm
# cell's output lies near that point at tt, ss and ff only, because its trip level follows the
# NMOS/PMOS strength ratio. The own ground is a copy of the footer scaled to the keeper's current
# and always on (gates on vdd), so the keeper sinks into a node that rises with its current as vsl
# does under the cells.
KEEPER = "vcm_keeper"
KEEPER_PORTS = ["out", "vt", "vdd", "vss"]
KEEPER_GROUND = "vsl_k"     # the divider's ground, the footer copy's drain
KEEPER_DIV = "keep_div"     # [device] entry of each of the divider's two PMOS
KEEPER_FOOT = "keep_foot"   # [device] entry of each of the footer copy's two devices


@dataclasses.dataclass(frozen=True)
class KeeperDevice:
    """One transistor of the keeper: its instance name without the X, "nmos"/"pmos", d g s b, [device] key."""
    name: str
    cell: str
    nets: tuple
    dev: str


def keeper_devices():
    """The keeper's devices: MPT from vt down to out (gate and drain on out, bulk on vt), MPB from
    out down to KEEPER_GROUND (gate and drain on KEEPER_GROUND, bulk on out), then the footer copy,
    MF1 from KEEPER_GROUND to vf and MF2 from vf to vss, gates on vdd."""
    return [KeeperDevice("MPT", "pmos", ("out", "out", "vt", "vt"), KEEPER_DIV),
            KeeperDevice("MPB", "pmos", (KEEPER_GROUND, KEEPER_GROUND, "out", "out"), KEEPER_DIV),
            KeeperDevice("MF1", "nmos", (KEEPER_GROUND, "vdd", "vf", "vss"), KEEPER_FOOT),
            KeeperDevice("MF2", "nmos", ("vf", "vdd", "vss", "vss"), KEEPER_FOOT)]


def keeper_spice(sizes):
    """The keeper's subcircuit (KEEPER, ports KEEPER_PORTS) from the sizes' [device.keep_*] entries."""
    lines = [fet(d.name, d.cell, d.nets, sizes["device"][d.dev], d.dev) for d in keeper_devices()]
    return subckt(KEEPER, KEEPER_PORTS, lines, f"{KEEPER}: written by euclay.blocks.lpf4.keeper.keeper_spice")
