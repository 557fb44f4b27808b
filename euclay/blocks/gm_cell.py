"""gm_cell: Nauta's six-inverter transconductor (architecture §2.1), drawn from the primitives.

One inverter array, in the order INV3 INV1 INV4 | INV5 INV2 INV6 (mirror-symmetric with p and n
exchanged), inside a ptap guard ring on vss. NMOS sources are on vsl (the array's vsl rail), NMOS
bulks, the array's substrate strip and the ring on vss (design review R3). Each inverter pin
rises on a Metal3 stripe to one of four Metal4 buses over the array: outp, outn, inp, inn.

    INV1: inp -> outn   INV2: inn -> outp          signal
    INV3: outp -> outp  INV6: outn -> outn         self-loaded
    INV4: outp -> outn  INV5: outn -> outp         cross-coupled

The unit cell's sizes are the [cells.gm] table of design/lpf4_sizes.toml (written by
`python3 -m euclay.sizing`); the filter's other cells ([cells.gq1], [cells.gq2], [cells.damp],
[cells.vcm]) are the same six inverters at their own sizes. The schematics are generated from
those tables (xschem/gen_gm_cell.py, xschem/gen_lpf4.py). This module is the cell's one source
(design review R19): load_sizes() reads and checks a sizes table ("cells.gm" by default, a dotted
path of TOML tables), devices() turns sizes into the twelve devices, which gm_cell_spice(), the
layout below, the xschem writer (xschem/gen_gm_cell.py), the size check (xschem/check_sizes.py)
and the studies read. The signal inverters have gate length l_um; the self-loaded INV3/INV6 have l_self_um and the
cross-coupled INV4/INV5 l_cross_um where the sizes name them, else l_um.
"""

import dataclasses
import math
import pathlib
import tomllib

from .. import tech
from ..primitive import Primitive, RuleError
from ..prims.guard_ring import guard_ring
from ..prims.inverter_array import inverter_array
from ..spice import mos, subckt

SIZES = pathlib.Path(__file__).resolve().parents[2] / "design" / "lpf4_sizes.toml"
TABLE = "cells.gm"   # the unit cell of the filter: a dotted path of tables in SIZES
# key: (type, meaning), in the toml's order; every key is needed
KEYS = {
    "l_um": (float, "gate length of INV1, INV2 (and of INV3-INV6 unless l_self_um, l_cross_um are given), um"),
    "nf_signal": (int, "fingers of INV1, INV2"),
    "wn_um": (float, "NMOS finger width of INV1, INV2, um"),
    "wp_um": (float, "PMOS finger width of INV1, INV2, um"),
    "nf_self": (int, "fingers of INV3, INV6"),
    "wn_self_um": (float, "NMOS finger width of INV3, INV6, um"),
    "wp_self_um": (float, "PMOS finger width of INV3, INV6, um"),
    "nf_cross": (int, "fingers of INV4, INV5"),
    "wn_cross_um": (float, "NMOS finger width of INV4, INV5, um"),
    "wp_cross_um": (float, "PMOS finger width of INV4, INV5, um"),
}
# keys that may be left out: key -> (type, meaning)
OPTIONAL = {"l_self_um": (float, "gate length of INV3, INV6 (self-loaded), um"),
            "l_cross_um": (float, "gate length of INV4, INV5 (cross-coupled), um")}
# inverter kind -> (fingers key, NMOS finger width key, PMOS finger width key)
KINDS = {"signal": ("nf_signal", "wn_um", "wp_um"), "self": ("nf_self", "wn_self_um", "wp_self_um"),
         "cross": ("nf_cross", "wn_cross_um", "wp_cross_um")}
PORTS = ["inp", "inn", "outp", "outn", "vt", "vsl", "vss"]
# inverter k -> (input net, output net, kind): the cell's topology, read by the layout here,
# by gm_cell_spice and by the schematic generator (xschem/gen_gm_cell.py)
INVERTERS = {1: ("inp", "outn", "signal"), 2: ("inn", "outp", "signal"), 3: ("outp", "outp", "self"),
             6: ("outn", "outn", "self"), 4: ("outp", "outn", "cross"), 5: ("outn", "outp", "cross")}
ORDER = [3, 1, 4, 5, 2, 6]   # inverters along the array: mirror-symmetric with p and n exchanged
BUSES = ["outp", "outn", "inp", "inn"]   # bottom to top
BUS_H, BUS_PITCH, STRIPE = 400, 700, 300
MIN_NF = 2                                                  # even and >= 2: the array shares source diffusion
MIN_W = tech.rule("cont") + 2 * tech.rule("cont_act_enc")   # contacted finger: Cnt.a + 2 Cnt.c = 300 nm
MIN_L = tech.rule("gate_l_min")                             # Gat.a1/Gat.a2: 130 nm
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


class SizeError(tech.RuleError):
    """A gm_cell sizes table (or size dict) that is missing, unreadable, or holds a value the cell cannot use."""


def l_key(kind, size):
    """The size key of the gate length of an inverter of this kind."""
    key = {"self": "l_self_um", "cross": "l_cross_um"}.get(kind)
    return key if key in size else "l_um"


def check_sizes(size, where="gm_cell size"):
    """size checked against KEYS/OPTIONAL and the rules; returns a new dict (widths and lengths as
    float, finger counts as int). Any fault raises SizeError, one line that begins with where and
    names the key."""
    if not isinstance(size, dict):
        raise SizeError(f"{where}: not a table of sizes ({type(size).__name__})")
    unknown = [key for key in size if key not in KEYS and key not in OPTIONAL]
    if unknown:
        raise SizeError(f"{where}: unknown key {', '.join(map(str, unknown))} "
                        f"(known: {', '.join(list(KEYS) + list(OPTIONAL))})")
    missing = [key for key in KEYS if key not in size]
    if missing:
        raise SizeError(f"{where}: lacks " + ", ".join(f"{key} ({KEYS[key][1]})" for key in missing))
    out = {}
    for key, (kind, meaning) in list(KEYS.items()) + list(OPTIONAL.items()):
        if key not in size:
            continue
        v = size[key]
        if kind is int:
            if isinstance(v, bool) or not isinstance(v, int):
                raise SizeError(f"{where}: {key} = {v!r}: want an integer ({meaning})")
            if v < MIN_NF or v % 2:
                raise SizeError(f"{where}: {key} = {v}: want an even count >= {MIN_NF} "
                                "(the inverter array shares source diffusion between inverters)")
            out[key] = v
            continue
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise SizeError(f"{where}: {key} = {v!r}: want a number of um ({meaning})")
        if not math.isfinite(v):
            raise SizeError(f"{where}: {key} = {v!r}: not a finite number ({meaning})")
        nm = v * 1000.0
        if abs(nm - round(nm)) > 1e-6 or round(nm) % tech.GRID:
            raise SizeError(f"{where}: {key} = {v}: not on the {tech.GRID / 1000} um grid "
                            "(SG13G2 Layout Rules §3.1)")
        lo, why = ((MIN_L, f"min. gate length, SG13G2 Layout Rules {tech.RULES['gate_l_min'][1]}")
                   if key.startswith("l_") else
                   (MIN_W, "a contacted finger, SG13G2 Layout Rules §5.14 Cnt.a + 2 Cnt.c = 0.16 + 2 x 0.07 um"))
        if round(nm) < lo:
            raise SizeError(f"{where}: {key} = {v}: below {lo / 1000} um ({why})")
        out[key] = float(v)
    return out


def load_sizes(path=SIZES, table=TABLE):
    """The [table] of the sizes file at path, checked (check_sizes); the one loader of gm_cell sizes.
    table is a dotted path of TOML tables: "cells.gm" is [cells.gm] (default: the filter's unit cell
    in design/lpf4_sizes.toml), "gm_cell" a top-level [gm_cell]. A file whose last line has no end of
    line was cut short and fails (design review R18): a value cut mid-number may still be TOML."""
    from ..measure.values import complete
    path = pathlib.Path(path)
    parts = table.split(".") if isinstance(table, str) else []
    if not parts or not all(parts):
        raise SizeError(f"{path}: table {table!r}: want a dotted path of table names, such as cells.gm")
    try:
        doc = tomllib.loads(complete(path.read_text(), f"{path}: the [{table}] sizes", SizeError))
    except FileNotFoundError:
        raise SizeError(f"{path}: no such file: the [{table}] sizes are missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: cannot read the [{table}] sizes ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML, so no [{table}] sizes ({' '.join(str(error).split())})") from None
    node = doc
    for i, part in enumerate(parts):
        if i and not isinstance(node, dict):
            raise SizeError(f"{path}: {'.'.join(parts[:i])} is not a table, so no [{table}] table")
        if part not in node:
            raise SizeError(f"{path}: no [{table}] table")
        node = node[part]
    if not isinstance(node, dict):
        raise SizeError(f"{path}: {table} is not a table")
    return check_sizes(node, f"{path}: [{table}]")


def sizes(path=SIZES):
    """Alias of load_sizes(path) (the [cells.gm] table)."""
    return load_sizes(path)


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor of the cell: kind "n" or "p", nets, total width and length in nm, fingers."""
    name: str       # MN1 ... MP6 (the netlists' XMN1 ... XMP6)
    kind: str       # "n" (sg13_lv_nmos) or "p" (sg13_lv_pmos)
    d: str
    g: str
    s: str
    b: str
    w_nm: int       # total width: nf x the finger width of the inverter's kind
    l_nm: int
    nf: int
    inv: int        # inverter number, 1..6
    role: str       # "signal", "self" or "cross"
    nf_key: str     # the size keys behind nf, w and l
    w_key: str
    l_key: str

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def finger_nm(self):
        return self.w_nm // self.nf

    def spice(self):
        return mos(self.name, self.kind, self.d, self.g, self.s, self.b, self.w_nm, self.l_nm, self.nf)


def devices(size, where="gm_cell size"):
    """The twelve devices of the cell from its sizes (checked first, as check_sizes): for each
    inverter k = 1..6 its NMOS MNk (d = out, g = in, s = vsl, b = vss), then its PMOS MPk
    (d = out, g = in, s = vt, b = vt)."""
    s = check_sizes(size, where)
    out = []
    for k in sorted(INVERTERS):
        net_in, net_out, role = INVERTERS[k]
        nf_key, wn_key, wp_key = KINDS[role]
        lk = l_key(role, s)
        L, nf = tech.um_to_nm(s[lk], lk), s[nf_key]
        for kind, w_key, src, bulk in (("n", wn_key, "vsl", "vss"), ("p", wp_key, "vt", "vt")):
            out.append(Device(f"M{kind.upper()}{k}", kind, net_out, net_in, src, bulk,
                              nf * tech.um_to_nm(s[w_key], w_key), L, nf, k, role, nf_key, w_key, lk))
    return out


def gm_cell_spice(size, name="gm_cell"):
    """The cell's subcircuit from its sizes: the study's schematic for variants that have no xschem view
    (the signed-off cell's schematic is xschem/gm_cell.sch; a test holds the two equal)."""
    devs = sorted(devices(size, f"{name} size"), key=lambda d: (d.inv, d.kind != "p"))   # MPk, then MNk
    return subckt(name, PORTS, [d.spice() for d in devs], f"{name}: written by euclay.blocks.gm_cell.gm_cell_spice")


def stripe_spans(xs, width=STRIPE):
    """x extents of the Metal3 stripes centred at xs, each width wide; where two would be closer
    than M3.b (SG13G2 Layout Rules §5.17, 0.21 um: an inverter's input and output pins are L + 0.34 um
    apart in a two-finger inverter, so with 0.3 um stripes short gates bring them too close),
    their facing sides are trimmed to M3.b apart. Each stripe must still cover its Via2/Via3
    (Magic's 200 nm via region) and be M3.a wide, or RuleError."""
    space, via, grid = tech.rule("mx_s"), tech.rule("via_magic"), tech.GRID
    spans = [[x - width // 2, x + width // 2] for x in xs]
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    for a, b in zip(order, order[1:]):
        need = space - (spans[b][0] - spans[a][1])
        if need > 0:
            cut = (need // grid + 1) // 2 * grid       # the larger half on the left stripe, on the grid
            spans[a][1] -= cut
            spans[b][0] += need - cut
    for x, (x0, x1) in zip(xs, spans):
        if x0 > x - via // 2 or x1 < x + via // 2 or x1 - x0 < tech.rule("mx_w"):
            raise RuleError(f"Metal3 stripe at x = {x / 1000} um: no room for M3.b ({space / 1000} um) "
                            f"to its neighbours and its {via / 1000} um via")
    return [tuple(s) for s in spans]


def gm_cell(name="gm_cell", size=None, ring_margin_um=1.0):
    s = check_sizes(load_sizes() if size is None else size, f"{name} size")
    devs = {(d.inv, d.kind): d for d in devices(s, f"{name} size")}
    n_devs, p_devs = [devs[k, "n"] for k in ORDER], [devs[k, "p"] for k in ORDER]
    arr = inverter_array(name + "_arr", [d.l_nm / 1000 for d in n_devs], [d.finger_nm / 1000 for d in n_devs],
                         [d.finger_nm / 1000 for d in p_devs], [d.nf for d in n_devs])
    pins = arr.manifest["pins"]
    ymid = pins["middle_y"]
    shapes = list(arr.shapes)
    labels = [(t, layer, b) for t, layer, b in arr.labels if t in ("vt", "vsl")]
    # stripes: (x, net) for every pin
    stripes = []
    for slot, k in enumerate(ORDER):
        net_in, net_out, _ = INVERTERS[k]
        stripes.append((pins["in_x"][slot], net_in))
        stripes.append((pins["out_x"][slot], net_out))
    bus_y = {net: ymid + 600 + i * BUS_PITCH for i, net in enumerate(BUSES)}
    spans = stripe_spans([x for x, _ in stripes])
    for (x, net), (sx0, sx1) in zip(stripes, spans):
        y_top = bus_y[net] + BUS_H
        shapes.append((tech.VIA2, (x - 100, ymid - 100, x + 100, ymid + 100)))
        shapes.append((tech.M3, (sx0, ymid - 200, sx1, y_top)))
        shapes.append((tech.VIA3, (x - 100, bus_y[net] + BUS_H // 2 - 100, x + 100, bus_y[net] + BUS_H // 2 + 100)))
    # every bus spans all stripes, so that p and n see the same bus capacitance
    xs = [x for x, _ in stripes]
    for net in BUSES:
        b = (min(xs) - STRIPE // 2, bus_y[net], max(xs) + STRIPE // 2, bus_y[net] + BUS_H)
        shapes.append((tech.M4, b))
        labels.append((net, tech.M4, b))
    # ring around everything
    bx0 = min(b[0] for _, b in shapes)
    by0 = min(b[1] for _, b in shapes)
    bx1 = max(b[2] for _, b in shapes)
    by1 = max(b[3] for _, b in shapes)
    m = tech.um_to_nm(ring_margin_um, "ring_margin_um")
    ring = guard_ring(name + "_ring", "ptap", (bx1 - bx0 + 2 * m) / 1000, (by1 - by0 + 2 * m) / 1000, 0.40, net="vss")
    dx, dy = bx0 - m, by0 - m
    shapes += [(layer, (a + dx, b + dy, c + dx, d + dy)) for layer, (a, b, c, d) in ring.shapes]
    (t, layer, (a, b, c, d)), = ring.labels
    labels.append(("vss", layer, (a + dx, b + dy, c + dx, d + dy)))
    order = {p: i for i, p in enumerate(PORTS)}
    labels.sort(key=lambda lab: order[lab[0]])
    manifest = {"kind": "gm_cell", "ring": "ptap", "rows": 2, "dummies_per_row": [2, 2],
                "array": arr.manifest, "ring_outer": tuple(v + o for v, o in zip(ring.manifest["outer"], (dx, dy, dx, dy))),
                "order": list(ORDER)}
    return Primitive(name, "gm_cell", dict(s), shapes, labels, gm_cell_spice(s, name), PORTS, manifest)
