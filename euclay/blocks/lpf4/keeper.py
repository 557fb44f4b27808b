"""The keeper of lpf4's vcm pin: its devices and its subcircuit."""

import dataclasses

from ...spice import fet, subckt

# In power-down vsl is open and the vcm cell's output rises towards vtune. An input network biased
# from vcm through a 1 MHz corner (tau = 159 ns) cannot follow it back in the 100 ns allowed after
# release (575-719 ns at tt without a keeper), so the switch to the pin opens in power-down and
# the keeper holds the pin near the trip level. It is always on: per stack, a diode-connected
# inverter of series strings, stack NMOS from out down to the keeper's own ground and stack PMOS
# from vt down to out, every gate on out, at the signal inverter's length ("sig") and the
# self-loaded one's ("self"). The own ground is a copy of the footer scaled to the keeper's current
# and always on (gates on vdd), so the strings sink into a node that rises with the current as vsl
# does under the cells. Strings this long send ngspice into gmin stepping at every operating point;
# no shorter string found holds the pin as closely at this current (study/results/vcm_keeper.md).
KEEPER = "vcm_keeper"
KEEPER_PORTS = ["out", "vt", "vdd", "vss"]
KEEPER_GROUND = "vsl_k"     # the strings' ground, the footer copy's drain
KEEPER_FOOT = "keep_foot"   # [device] entry of each of the footer copy's two devices
KEEPER_STACKS = {"sig": ("keep_sig_n", "keep_sig_p"), "self": ("keep_self_n", "keep_self_p")}


@dataclasses.dataclass(frozen=True)
class KeeperDevice:
    """One transistor of the keeper: its instance name without the X, "nmos"/"pmos", d g s b, [device] key."""
    name: str
    cell: str
    nets: tuple
    dev: str


def keeper_devices(sizes):
    """The keeper's devices from its [device] entries: for each stack of KEEPER_STACKS,
    MN<stack>1 ... MN<stack>k from out (drain of the first) down to KEEPER_GROUND (source of the
    last) through <stack>_n1 ... <stack>_n(k-1), then MP<stack>1 ... MP<stack>k from vt (source of
    the first) down to out (drain of the last) through <stack>_p1 ... <stack>_p(k-1); last the
    footer copy, MF1 from KEEPER_GROUND to vf and MF2 from vf to vss, gates on vdd."""
    out = []
    for stack, (n_key, p_key) in KEEPER_STACKS.items():
        k = sizes["device"][n_key]["stack"]
        chain = ["out"] + [f"{stack}_n{i}" for i in range(1, k)] + [KEEPER_GROUND]
        out += [KeeperDevice(f"MN{stack}{i + 1}", "nmos", (chain[i], "out", chain[i + 1], "vss"), n_key) for i in range(k)]
        k = sizes["device"][p_key]["stack"]
        chain = ["vt"] + [f"{stack}_p{i}" for i in range(1, k)] + ["out"]
        out += [KeeperDevice(f"MP{stack}{i + 1}", "pmos", (chain[i + 1], "out", chain[i], "vt"), p_key) for i in range(k)]
    out += [KeeperDevice("MF1", "nmos", (KEEPER_GROUND, "vdd", "vf", "vss"), KEEPER_FOOT),
            KeeperDevice("MF2", "nmos", ("vf", "vdd", "vss", "vss"), KEEPER_FOOT)]
    return out


def keeper_spice(sizes):
    """The keeper's subcircuit (KEEPER, ports KEEPER_PORTS) from the sizes' [device.keep_*] entries."""
    lines = [fet(d.name, d.cell, d.nets, sizes["device"][d.dev], d.dev) for d in keeper_devices(sizes)]
    return subckt(KEEPER, KEEPER_PORTS, lines, f"{KEEPER}: written by euclay.blocks.lpf4.keeper.keeper_spice")
