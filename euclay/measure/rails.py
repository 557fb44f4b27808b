"""vt - vsl of each Gm cell of lpf4 at an operating point, read at the sources of its signal inverter."""

import dataclasses
import math
import os
import pathlib
import re
import sys

from .. import tech
from ..blocks import gm_cell
from ..blocks.lpf4.netlist import CELLS, INSTANCES, NODES
from ..spice import flatten
from .values import FigureError, complete, signoff_folder

ROOT = pathlib.Path(__file__).resolve().parents[2]
DUT = ROOT / "benches" / "lpf4" / "dut.inc"
VOLTAGES = "lpf4_op.raw"   # written by benches/lpf4/op.sp
TOP, INSTANCE = "lpf4", "xdut"
MOS = {tech.MODELS["nmos"]: "n", tech.MODELS["pmos"]: "p"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class RailsError(ValueError):
    """A netlist or voltage file that is missing or garbled, or a cell whose devices or voltages are not found."""


@dataclasses.dataclass(frozen=True)
class Group:
    """INV1 of one Gm cell, or of cells that nets and sizes cannot tell apart."""
    name: str
    instances: tuple
    gate: str
    drain: str
    rail: dict       # "p"/"n" -> the source net
    finger_nm: dict  # "p"/"n" -> finger width
    l_nm: int
    fingers: dict    # "p"/"n" -> fingers expected in the netlist


@dataclasses.dataclass(frozen=True)
class Rail:
    name: str
    instances: tuple
    vt: float
    vsl: float

    @property
    def drop_mv(self):
        return (self.vt - self.vsl) * 1e3


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    finger_nm: int
    l_nm: int
    fingers: int


# cells and their signal inverters

def _common_name(names):
    prefix = os.path.commonprefix(list(names))
    return prefix if prefix and prefix not in names else "_".join(names)


def groups(insts=INSTANCES, cells=None, known=None):
    """The INV1 of every Gm cell instance in insts, sizes from cells (the [cells] table of the sizes,
    kind -> size; default design/lpf4_sizes.toml). known: the nets a netlist names; a drain net it
    does not name (the extraction could not tell two such nets apart) matches any unnamed net."""
    try:
        if cells is None:
            from ..blocks.lpf4.sizes import load_sizes
            cells = load_sizes()["cells"]
        return _groups(insts, cells, known)
    except tech.RuleError as error:
        raise RailsError(str(error)) from None


def _groups(insts, cells, known=None):
    # every inverter of every cell, by what the netlist shows of it
    signature, inv1 = {}, {}
    for inst in insts:
        if inst.cell not in CELLS:
            continue
        if inst.cell not in cells:
            raise RailsError(f"{inst.name}: no sizes of a {inst.cell} cell")
        nets = dict(zip(gm_cell.PORTS, (net.lower() for net in inst.nets)))
        for dev in gm_cell.devices(cells[inst.cell], f"{inst.name} ({inst.cell})"):
            drain = nets[dev.d] if known is None or nets[dev.d] in known else None
            key = (dev.kind, nets[dev.g], drain, nets[dev.s], dev.finger_nm, dev.l_nm)
            signature.setdefault(key, []).append((inst.name, dev))
            if dev.inv == 1:
                inv1.setdefault(inst.name, {})[dev.kind] = key
    if not inv1:
        raise RailsError("no Gm cell among the instances")

    # Cells whose INV1 shows the same nets and sizes (each section's two Gm2 cells) are one group:
    # their fingers cannot be told apart in a flat netlist, so they are averaged together.
    members = {}
    for name, keys in inv1.items():
        members.setdefault((keys["p"], keys["n"]), []).append(name)

    out = []
    for (key_p, key_n), names in members.items():
        fingers = {}
        for kind, key in (("p", key_p), ("n", key_n)):
            strangers = sorted({inst for inst, _ in signature[key] if inst not in names})
            if strangers:
                raise RailsError(f"{'/'.join(names)}: INV1 ({kind}MOS) has the nets and size of a device of "
                                 f"{', '.join(strangers)}, so the cells cannot be told apart")
            # the vcm cell has every signal pin on one net, so its INV2 joins its INV1 here
            fingers[kind] = sum(dev.nf for _, dev in signature[key])
        _, gate, drain, _, _, l_nm = key_n
        out.append(Group(_common_name(names), tuple(names), gate, drain,
                         {"p": key_p[3], "n": key_n[3]}, {"p": key_p[4], "n": key_n[4]}, l_nm, fingers))
    return out


# netlist

def spice_number(text, what):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise RailsError(f"{what}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise RailsError(f"{what}: {text!r} is not finite")
    return value


def _lines(text):
    """The netlist's lines with continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def transistors(text, top=TOP):
    """The kit transistors of subcircuit top, its hierarchy expanded (euclay.spice.flatten): nets as
    top sees them (an inner net is path/net), widths per finger and lengths in nm."""
    # an extracted netlist's R and C lines are wiring, not devices
    kept = [line for line in _lines(text) if line.lstrip()[:1] not in ("R", "r", "C", "c")]
    try:
        leaves = flatten("\n".join(kept), top)
    except ValueError as error:
        raise RailsError(f"netlist: {error}") from None

    out = []
    for path, model, nets, params in leaves:
        if model not in MOS:
            continue
        if len(nets) != 4:
            raise RailsError(f"{path}: {len(nets)} nets on a {model}, want d g s b")
        if "w" not in params or "l" not in params:
            raise RailsError(f"{path}: no w or l")
        w = spice_number(params["w"], f"{path} w")
        l = spice_number(params["l"], f"{path} l")
        counts = []
        for key in ("ng", "m"):
            value = spice_number(params.get(key, "1"), f"{path} {key}")
            if value < 1 or value != int(value):
                raise RailsError(f"{path}: {key} = {params[key]} is not a count")
            counts.append(int(value))
        ng, m = counts
        out.append(Mos(path, MOS[model], *nets[:3], round(w / ng * 1e9), round(l * 1e9), ng * m))
    return out


def base(net):
    """The schematic net of a piece of an extracted net (NET__*)."""
    return net.split("__", 1)[0].lower()


def instance_nets(text, instance=INSTANCE, top=TOP):
    """The nets on the X line of instance (of subcircuit top) in a deck."""
    for line in _lines(text):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            nets = [word for word in words[1:] if "=" not in word]
            if not nets or nets[-1] != top:
                raise RailsError(f"{instance}: {line.strip()!r} is not an instance of {top}")
            return nets[:-1]
    raise RailsError(f"no instance {instance} in the deck")


def ports(text, top=TOP):
    for line in _lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
            return words[2:]
    raise RailsError(f"netlist: no .subckt {top}")


# voltages

def read_voltages(text, what="voltages"):
    """{node: voltage} from ngspice's ASCII raw file of one operating point; node names in lower
    case, without v( )."""
    try:
        complete(text, what)
    except FigureError as error:
        raise RailsError(str(error)) from None
    lines = text.splitlines()
    if not lines:
        raise RailsError(f"{what}: empty")

    header = {}
    for number, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise RailsError(f"{what}: no Variables section: not an ngspice ASCII raw file")
    if "real" not in header.get("flags", "").split():
        raise RailsError(f"{what}: flags {header.get('flags')!r}, want real")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise RailsError(f"{what}: no count of variables and points in its header") from None
    if points != 1:
        raise RailsError(f"{what}: {points} points, want the one of an operating point")

    names = lines[number + 1:number + 1 + count]
    values_at = number + 1 + count
    if lines[number].strip() != "Variables:" or len(names) != count or values_at >= len(lines) \
            or lines[values_at].strip() != "Values:":
        raise RailsError(f"{what}: its variables are cut short or not followed by Values:")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise RailsError(f"{what}: {len(words) - 1} values after the point index, want {count}")

    out = {}
    for index, (line, word) in enumerate(zip(names, words[1:])):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(index):
            raise RailsError(f"{what}: variable line {line.strip()!r} is garbled")
        _, name, kind = fields
        try:
            value = float(word)
        except ValueError:
            raise RailsError(f"{what}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise RailsError(f"{what}: {name} = {word} is not finite")
        if kind != "voltage":
            continue
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name in out:
            raise RailsError(f"{what}: {name} twice")
        out[name] = value
    if not out:
        raise RailsError(f"{what}: no node voltages")
    return out


# measurement

def measure(netlist, voltages, insts=INSTANCES, cells=None, top=TOP, instance=INSTANCE, outer=None):
    """[Rail] of every group of groups(insts, cells): the finger-weighted mean of the sources of its
    INV1 PMOS (vt) and NMOS (vsl) in netlist (text of the cells, top instantiated as instance; outer,
    the nets on the instance's line, default each port's own name), voltages from read_voltages."""
    own = ports(netlist, top)
    outer = own if outer is None else list(outer)
    if len(outer) != len(own):
        raise RailsError(f"{instance}: {len(outer)} nets for the {len(own)} ports of {top}")
    outside = {port.lower(): net.lower() for port, net in zip(own, outer)}
    devices = transistors(netlist, top)
    known = {base(net) for mos in devices for net in (mos.d, mos.g, mos.s)}

    def voltage(net, group, device):
        name = outside.get(net.lower(), f"{instance}.{net.replace('/', '.')}".lower())
        if name not in voltages:
            raise RailsError(f"{group.name}: no voltage of {name}, the source of {device}")
        return voltages[name]

    named = {net.lower() for inst in insts for net in inst.nets}
    out = []
    for group in groups(insts, cells, known):
        mean = {}
        for kind in ("p", "n"):
            found = []
            for mos in devices:
                if (mos.kind, base(mos.g), mos.finger_nm, mos.l_nm) != (kind, group.gate, group.finger_nm[kind], group.l_nm):
                    continue
                # an extracted device may have drain and source swapped
                if group.drain is None:
                    ends = [(a, b) for a, b in ((mos.d, mos.s), (mos.s, mos.d))
                            if base(b) == group.rail[kind] and base(a) not in named]
                    if not ends:
                        continue
                    source = ends[0][1]
                elif base(mos.d) == group.drain:
                    source = mos.s
                elif base(mos.s) == group.drain:
                    source = mos.d
                else:
                    continue
                if base(source) == group.rail[kind]:
                    found.append((mos, source))
            fingers = sum(mos.fingers for mos, _ in found)
            if fingers != group.fingers[kind]:
                raise RailsError(
                    f"{group.name}: {fingers} {kind}MOS fingers of INV1 (gate {group.gate}, drain {group.drain}, "
                    f"source {group.rail[kind]}, {group.finger_nm[kind]} x {group.l_nm} nm), want {group.fingers[kind]}"
                    + (f": {', '.join(mos.name for mos, _ in found)}" if found else ""))
            mean[kind] = sum(mos.fingers * voltage(source, group, mos.name) for mos, source in found) / fingers
        out.append(Rail(group.name, group.instances, mean["p"], mean["n"]))
    return out


def spread(rails):
    """(greatest - least drop in mV, the rail of the least)."""
    if not rails:
        raise RailsError("no cells")
    least = min(rails, key=lambda rail: rail.drop_mv)
    return max(rail.drop_mv for rail in rails) - least.drop_mv, least


def node_cells(insts=INSTANCES):
    """(the filter's Gm cells, the replica's): those with a pin on a filter node or on the replica's node."""
    replica_nets = set(NODES["rep"])
    filter_nets = {net for node, pair in NODES.items() if node != "rep" for net in pair}
    cells = [inst for inst in insts if inst.cell in CELLS]
    return ([inst.name for inst in cells if filter_nets & set(inst.nets)],
            [inst.name for inst in cells if replica_nets & set(inst.nets)])


def mean_drop_mv(rails, names):
    """Mean drop over the cells named; a group stands for each of its cells."""
    drops = [rail.drop_mv for rail in rails for inst in rail.instances if inst in names]
    if len(drops) != len(names):
        raise RailsError(f"{len(drops)} of the cells {', '.join(names)} measured")
    return sum(drops) / len(drops)


def figures(rails, insts=INSTANCES):
    """The op bench's figures: (name, value in mV)."""
    out = [(f"vtvsl_{rail.name}_mv", rail.drop_mv) for rail in rails]
    out.append(("vtvsl_spread_mv", spread(rails)[0]))
    filter_cells, replica_cells = node_cells(insts)
    replica = mean_drop_mv(rails, replica_cells)
    out.append(("vtvsl_rep_mv", replica))
    out.append(("vtvsl_rep_offset_mv", replica - mean_drop_mv(rails, filter_cells)))
    return out


def _read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RailsError(f"{what} {path}: cannot read ({getattr(error, 'strerror', None) or error})") from None


def post(signoff_dir, deck=DUT):
    """The op bench's post: SIGNOFF_DIR/cells.spice and SIGNOFF_DIR/lpf4_op.raw, lpf4's instance line from deck."""
    try:
        folder = signoff_folder(signoff_dir)
        netlist = _read(folder / "cells.spice", "netlist")
        voltages = read_voltages(_read(folder / VOLTAGES, "voltages"), str(folder / VOLTAGES))
        outer = instance_nets(_read(deck, "deck"))
        rails = measure(netlist, voltages, outer=outer)
        # rounded first, so that a mean off zero by rounding error prints 0.0000, not -0.0000
        lines = [f"{name} = {round(value, 4) + 0.0:.4f}" for name, value in figures(rails)]
    except (RailsError, FigureError) as error:
        print(f"Error: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(post(os.environ.get("SIGNOFF_DIR")))
