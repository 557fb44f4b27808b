"""gm_cell, Nauta's six-inverter transconductor: its sizes loader, device list, subcircuit and layout."""

import dataclasses
import pathlib

from .. import tables, tech
from ..primitive import Builder, RuleError, shift
from ..prims.guard_ring import ringed
from ..prims.inverter_array import MID, inverter_array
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
JOG = 510   # half-length of a bus swap: a bus end, over its 200 nm Via4, M4.b (0.21 um) from the other bus's step
# the vt rail's lowest place in an array (over the NMOS diffusions' top edge): the bus stack's top
# (the middle channel's centre + 600 + three pitches + a bus) and 300 nm, for the rail's via stack
VT_RAIL_NM = MID // 2 + 600 + (len(BUSES) - 1) * BUS_PITCH + BUS_H + 300
MIN_NF = 2                                                  # even and >= 2: the array shares source diffusion
MIN_W = tech.rule("cont") + 2 * tech.rule("cont_act_enc")   # contacted finger: Cnt.a + 2 Cnt.c = 300 nm
MIN_L = tech.rule("gate_l_min")                             # Gat.a1/Gat.a2: 130 nm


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
        tables.finite(v, f"{where}: {key}", SizeError)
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
    in design/lpf4_sizes.toml), "gm_cell" a top-level [gm_cell]."""
    path = pathlib.Path(path)
    parts = table.split(".") if isinstance(table, str) else []
    if not parts or not all(parts):
        raise SizeError(f"{path}: table {table!r}: want a dotted path of table names, such as cells.gm")
    node = tables.read(path, f"the [{table}] sizes", SizeError)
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
        return tech.MODELS[self.kind + "mos"]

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


def bus_tracks(side):
    """Track (0 at the bottom) of each bus on the left or right of the centre line: each
    differential pair swaps tracks there, so that outp and outn, and inp and
    inn, see the same wiring and coupling, mirrored."""
    left = {net: i for i, net in enumerate(BUSES)}
    if side == "left":
        return left
    return {"outp": left["outn"], "outn": left["outp"], "inp": left["inn"], "inn": left["inp"]}


def half_array(name, kinds, devs):
    """An inverter array of the inverters `kinds` (inverter numbers, left to right) at their sizes,
    its vt rail above the buses (VT_RAIL_NM), so that the rail can be fed from above."""
    n_devs, p_devs = [devs[k, "n"] for k in kinds], [devs[k, "p"] for k in kinds]
    return inverter_array(name, [d.l_nm / 1000 for d in n_devs], [d.finger_nm / 1000 for d in n_devs],
                          [d.finger_nm / 1000 for d in p_devs], [d.nf for d in n_devs], vt_rail_um=VT_RAIL_NM / 1000)


def gm_core(name, s):
    """Two arrays (instances, their pins found by name) and their Metal3 stripes and Metal4 buses,
    without the ring. The left array holds ORDER's first three inverters; the right one its last
    three, drawn in the reverse order and mirrored, so that the cell is mirror-symmetric about its
    centre line with p and n exchanged, and the p and n pins load the filter alike. Returns (Primitive, [left, right])."""
    devs = {(d.inv, d.kind): d for d in devices(s, f"{name} size")}
    half = len(ORDER) // 2
    left_kinds, right_kinds = ORDER[:half], ORDER[half:][::-1]
    if [INVERTERS[k][2] for k in left_kinds] != [INVERTERS[k][2] for k in right_kinds]:
        raise RuleError(f"{name}: ORDER {ORDER} is not mirror-symmetric in inverter kinds")
    arrays = [half_array(name + "_arr" + side, kinds, devs) for side, kinds in (("l", left_kinds), ("r", right_kinds))]
    block = Builder(name)
    _, _, xr, _ = arrays[0].manifest["extent"]
    x_out = arrays[0].bbox[2]                     # the left array's right edge (its n-well)
    dx_right = 2 * x_out                          # the right array's mirror image abuts it there
    uses, stripes = [], []   # stripes: (x, net, y of the pin's middle, inverter), found by port name
    centre = lambda b: (b[0] + b[2]) // 2
    for side, arr, kinds in (("l", arrays[0], left_kinds), ("r", arrays[1], right_kinds)):
        nets = {"vt": "vt", "vsl": "vsl", "vss": "vss"}
        for slot, k in enumerate(kinds, start=1):
            nets[f"in{slot}"], nets[f"out{slot}"] = INVERTERS[k][0], INVERTERS[k][1]
        use = block.place(arr, "arr" + side, dx_right if side == "r" else 0, 0, nets, mirror=(side == "r"))
        uses.append(use)
        for slot, k in enumerate(kinds, start=1):
            for port in (f"in{slot}", f"out{slot}"):
                _, b = use.port(port, tech.M2)
                stripes.append((centre(b), nets[port], (b[1] + b[3]) // 2, k))
    # the rails and the substrate strip run on across the joint, on Metal1; each is the port there,
    # at the centre line, so that both arrays are fed alike
    rails = {}
    for p in ("vt", "vsl", "vss"):
        _, (x0, y0, x1, y1) = uses[0].port(p, tech.M1)
        _, (u0, _, u1, _) = uses[1].port(p, tech.M1)
        rails[p] = (x0, y0, u1, y1)
        block.label(p, tech.M1, (x1 - 200, y0, u0 + 200, y1))
        if p != "vss":
            # the supply rails carry the cell's current: Metal2 over their whole length, on a Via1 row,
            # so that the rail between the signal inverters, which are far apart, does not
            # degenerate them
            block.paint(tech.M2, (x0, y0, u1, y1))
            block.paint(tech.VIA1, (x0 + 100, (y0 + y1) // 2 - 100, u1 - 100, (y0 + y1) // 2 + 100))
    stripes.sort()
    ymid = stripes[0][2]
    xs = [x for x, _, _, _ in stripes]
    xj = x_out                                    # the centre line: the swap is there
    track_y = lambda t: ymid + 600 + t * BUS_PITCH
    x_lo, x_hi = min(xs) - STRIPE // 2, max(xs) + STRIPE // 2
    left, right = bus_tracks("left"), bus_tracks("right")
    segments = {}   # net -> its Metal4 boxes
    for upper, lower in (("outp", "outn"), ("inp", "inn")):
        # upper: left on the lower track of the pair, right on the upper; it crosses on Metal5.
        # lower: left on the upper track, right on the lower; it steps on Metal4 at xj.
        t0, t1 = left[upper], left[lower]
        y0, y1 = track_y(t0), track_y(t1)
        assert right[upper] == t1 and right[lower] == t0
        segments[upper] = [(x_lo, y0, xj - JOG + 200, y0 + BUS_H), (xj + JOG - 200, y1, x_hi, y1 + BUS_H)]
        segments[lower] = [(x_lo, y1, xj + 100, y1 + BUS_H), (xj - 100, y0, xj + 100, y1 + BUS_H),
                           (xj - 100, y0, x_hi, y0 + BUS_H)]
        for b in segments[upper] + segments[lower]:
            block.paint(tech.M4, b)
        block.paint(tech.VIA4, (xj - JOG, y0 + BUS_H // 2 - 100, xj - JOG + 200, y0 + BUS_H // 2 + 100))
        block.paint(tech.VIA4, (xj + JOG - 200, y1 + BUS_H // 2 - 100, xj + JOG, y1 + BUS_H // 2 + 100))
        block.paint(tech.M5, (xj - JOG, y0, xj + 100, y0 + BUS_H))
        block.paint(tech.M5, (xj - 100, y0, xj + 100, y1 + BUS_H))
        block.paint(tech.M5, (xj - 100, y1, xj + JOG, y1 + BUS_H))
    # each bus's pin on its half of the signal inverter it feeds or is fed by, so that no signal
    # current crosses the swap; the four pins are mirror images (p and n exchanged)
    for net in BUSES:
        x, = [x for x, n, _, k in stripes if n == net and INVERTERS[k][2] == "signal"]
        seg = segments[net][0] if x < xj else segments[net][-1]
        block.labels.append((net, tech.M4, seg))
    spans = stripe_spans(xs)
    for (x, net, _, _), (sx0, sx1) in zip(stripes, spans):
        y = track_y(bus_tracks("left" if x < xj else "right")[net])
        via = (x - 100, y + BUS_H // 2 - 100, x + 100, y + BUS_H // 2 + 100)
        if not any(b[0] <= via[0] and via[2] <= b[2] and b[1] <= via[1] and via[3] <= b[3] for b in segments[net]):
            raise RuleError(f"{name}: the {net} stripe at x = {x / 1000} um lands beside its bus, in the swap at "
                            f"x = {xj / 1000} um (the stripes nearest the centre are too close to it)")
        block.paint(tech.VIA2, (x - 100, ymid - 100, x + 100, ymid + 100))
        block.paint(tech.M3, (sx0, ymid - 200, sx1, y + BUS_H))
        block.paint(tech.VIA3, via)
    spice = block.spice(PORTS, comment=f"{name}: two mirrored arrays and their buses, written by euclay.blocks.gm_cell.gm_core")
    manifest = {"kind": "gm_core", "arrays": [a.manifest for a in arrays], "order": list(ORDER), "swap_x": xj,
                "rails": rails, "buses": [track_y(0), track_y(len(BUSES) - 1) + BUS_H], "bus_x": [x_lo, x_hi]}
    return block.primitive("gm_core", {}, PORTS, manifest, spice), arrays


def slots(arrays):
    """The two arrays' manifests as one, slot by slot in ORDER (the right array's read from the
    centre outwards, as it is mirrored): fingers, finger widths and gate lengths per slot, and the
    outer dummies' lengths."""
    left, right = (a.manifest for a in arrays)
    joined = {key: list(left[key]) + list(right[key])[::-1] for key in ("fingers", "wn_nm", "wp_nm", "gate_l_nm")}
    joined["dummy_l_nm"] = [left["dummy_l_nm"][0], right["dummy_l_nm"][0]]
    return joined


def gm_cell(name="gm_cell", size=None, ring_margin_um=1.0):
    """The cell: gm_core inside a 0.4 um ptap ring on vss, both instances (ringed): two levels of
    hierarchy, gm_cell / core / arr. The NMOS sources sit on vsl while their bulks, the substrate
    strip and the ring are on vss, because a vsl that tapped the substrate would merge with vss in
    extraction, and the footer could then never power the cell down."""
    s = check_sizes(load_sizes() if size is None else size, f"{name} size")
    core, arrays = gm_core(name + "_core", s)
    cell = ringed(name, "ptap", 0.40, core, margin_um=ring_margin_um, net="vss", kind="gm_cell")
    cell.params = dict(s)
    cell.manifest.update({"kind": "gm_cell", "ring": "ptap", "rows": 4, "dummies_per_row": [2, 2, 2, 2],
                          "array": slots(arrays), "arrays": [a.manifest for a in arrays],
                          "ring_outer": cell.manifest["outer"], "order": list(ORDER), "swap_x": core.manifest["swap_x"]})
    # the core's rails, bus stack and bus ends in the cell's coordinates, for the level above
    use, = [i for i in cell.instances if i.name == "core"]
    cell.manifest["rails"] = {net: shift(b, use.dx, use.dy) for net, b in core.manifest["rails"].items()}
    cell.manifest["bus_y"] = [y + use.dy for y in core.manifest["buses"]]
    cell.manifest["bus_x"] = [x + use.dx for x in core.manifest["bus_x"]]
    cell.manifest["swap_x"] = core.manifest["swap_x"] + use.dx
    return cell
