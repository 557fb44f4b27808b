"""gm_cell: Nauta's six-inverter transconductor (architecture §2.1), drawn from the primitives.

One inverter array, in the order INV3 INV1 INV4 | INV5 INV2 INV6 (mirror-symmetric with p and n
exchanged), inside a ptap guard ring on vss. NMOS sources are on vsl (the array's vsl rail), NMOS
bulks, the array's substrate strip and the ring on vss (design review R3). Each inverter pin
rises on a Metal3 stripe to one of four Metal4 buses over the array: outp, outn, inp, inn.

    INV1: inp -> outn   INV2: inn -> outp          signal
    INV3: outp -> outp  INV6: outn -> outn         self-loaded
    INV4: outp -> outn  INV5: outn -> outp         cross-coupled

Sizes come from design/gm_cell.toml, the file the schematic is generated from.
"""

import pathlib
import tomllib

from .. import tech
from ..primitive import Primitive, RuleError
from ..prims.guard_ring import guard_ring
from ..prims.inverter_array import inverter_array
from ..spice import mos, subckt

SIZES = pathlib.Path(__file__).resolve().parents[2] / "design" / "gm_cell.toml"
KEYS = ("l_um", "nf_signal", "wn_um", "wp_um", "nf_self", "wn_self_um", "wp_self_um",
        "nf_cross", "wn_cross_um", "wp_cross_um")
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


def sizes(path=SIZES):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())["gm_cell"]
    except FileNotFoundError:
        raise RuleError(f"{path}: the gm_cell sizes table is missing")
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise RuleError(f"{path}: no readable [gm_cell] table ({error})")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise RuleError(f"{path}: [gm_cell] lacks {', '.join(missing)}")
    return {key: table[key] for key in KEYS}


def gm_cell_spice(size, name="gm_cell"):
    """The cell's subcircuit from its sizes: the study's schematic for variants that have no xschem view
    (the signed-off cell's schematic is xschem/gm_cell.sch; a test holds the two equal)."""
    L = tech.um_to_nm(size["l_um"], "l_um")
    lines = []
    for k in sorted(INVERTERS):
        net_in, net_out, kind = INVERTERS[k]
        nf_key, wn_key, wp_key = KINDS[kind]
        nf = size[nf_key]
        wn, wp = tech.um_to_nm(size[wn_key], wn_key), tech.um_to_nm(size[wp_key], wp_key)
        lines.append(mos(f"MP{k}", "p", net_out, net_in, "vt", "vt", nf * wp, L, nf))
        lines.append(mos(f"MN{k}", "n", net_out, net_in, "vsl", "vss", nf * wn, L, nf))
    return subckt(name, PORTS, lines, f"{name}: written by euclay.blocks.gm_cell.gm_cell_spice")


def gm_cell(name="gm_cell", size=None, ring_margin_um=1.0):
    s = size or sizes()
    kinds = [KINDS[INVERTERS[k][2]] for k in ORDER]
    arr = inverter_array(name + "_arr", s["l_um"], [s[wn] for _, wn, _ in kinds], [s[wp] for _, _, wp in kinds],
                         [s[nf] for nf, _, _ in kinds])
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
    for x, net in stripes:
        y_top = bus_y[net] + BUS_H
        shapes.append((tech.VIA2, (x - 100, ymid - 100, x + 100, ymid + 100)))
        shapes.append((tech.M3, (x - STRIPE // 2, ymid - 200, x + STRIPE // 2, y_top)))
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
