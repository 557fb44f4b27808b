"""The keeper of lpf4's vcm pin: its devices and its subcircuit."""

import dataclasses

from ...spice import fet, subckt

# In power-down vsl is open and the vcm cell's output rises towards vtune. An input network biased
# from vcm through a 1 MHz corner (tau = 159 ns) cannot follow it back in the 100 ns allowed after
# release (575-719 ns at tt without a keeper), so the switch to the pin opens in power-down and
# the keeper holds the pin near the trip level. It is always on: per stack, a diode-connected
# inverter of series strings, stack NMOS from out down to vss and stack PMOS from vt down to out,
# every gate on out, at the signal inverter's length ("sig") and the self-loaded one's ("self").
# Longer strings draw less current but slow every operating point: at 16, ngspice falls back to
# gmin stepping (an op at tt 27 C takes 14 s against 0.9 s without the keeper); 32 halves the
# current and doubles that time (doc/lpf4.md, "Power-down").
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


def keeper_spice(sizes):
    """The keeper's subcircuit (KEEPER, ports KEEPER_PORTS) from the sizes' [device.keep_*] entries."""
    lines = [fet(d.name, d.cell, d.nets, sizes["device"][d.dev], d.dev) for d in keeper_devices(sizes)]
    return subckt(KEEPER, KEEPER_PORTS, lines, f"{KEEPER}: written by euclay.blocks.lpf4.keeper.keeper_spice")
