"""lpf4's small device cells: the footer, the power-down buffer, the vcm switch, the hold switches and the vcm keeper."""

import dataclasses

from ... import tables, tech
from ...primitive import Builder, RuleError
from ...prims.guard_ring import guard_ring
from ...prims.mos_row import BAR_LO, COL, OUTER, mos_row, stacked
from ...spice import fet, subckt
from .keeper import KEEPER_PORTS, keeper_devices
from .netlist import INSTANCES
from .sizes import load_sizes

R = tech.rule
VIA = R("via_magic")
RING_W = R("cont") + 2 * R("cont_act_enc")
PAD = 600                 # port pad side on Metal3
STRIPE = 300              # Metal3 from a pad down to its buses
SLOT = 900                # pad pitch: PAD and M3.e (0.24 um) between wide pads, with margin
ROW_GAP = 180             # facing gate rows: Gat.b between their poly pads
TIE_GAP = 400             # tap strips back to back: pSD.b between them, Cnt.b across
MARGIN = 1000             # ring opening around the rows of a small cell
FOOTER_MARGIN = 400       # footer: pSD.b between its tap strips and the ring
WELL_GAP = 1800           # n-wells of two nets: NW.b1
POWER_W = 4400            # footer Metal3-Metal5 strap width
POWER_PITCH = 5700        # footer straps, vsl and vss by turns, about this far apart
STRAP_GAP = 1200          # the least gap between two straps: the 600 nm pdb pad and M3.e on both sides
FOOTER_BUS = 600          # footer source/drain tracks: at least this wide, or fewer of them
# A dummy beside a long gate is drawn this long: it sets the gate edge's surroundings as well as a
# copy of the gate would, and an 8 um copy on each side triples the keeper's rows.
LONG_DUMMY_UM = 1.0

PORTS = {
    "lpf4_footer": ["vsl", "pdb", "vss"],
    "lpf4_pdbuf": ["pd", "pdb", "vdd", "vss"],
    "lpf4_vcm_switch": ["vcmi", "vcm", "pd", "pdb", "vtune", "vss"],
    "lpf4_hold": ["outp", "outn", "pdb", "vtune", "vss"],
    "lpf4_keeper": list(KEEPER_PORTS),
}
# the filter's instances each cell draws (lpf4_keeper draws the keeper's own devices)
MEMBERS = {"lpf4_footer": ["mf1", "mf2"], "lpf4_pdbuf": ["mbn", "mbp"], "lpf4_vcm_switch": ["msn", "msp"],
           "lpf4_hold": ["mhp", "mhn"]}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str      # without the X
    kind: str      # "nmos" or "pmos"
    nets: tuple    # d g s b
    key: str       # its entry in [device]
    w_nm: int
    l_nm: int
    ng: int

    @property
    def finger_nm(self):
        return self.w_nm // self.ng

    @property
    def model(self):
        return tech.MODELS[self.kind]


def devices(part, sizes):
    """The schematic's devices of a part (a key of PORTS), sized from the sizes table's [device] entries."""
    if part == "lpf4_keeper":
        found = [(d.name, d.cell, d.nets, d.dev) for d in keeper_devices()]
    else:
        by_name = {i.name: i for i in INSTANCES}
        found = [(n, by_name[n].cell, by_name[n].nets, by_name[n].dev) for n in MEMBERS[part]]
    out = []
    for name, kind, nets, key in found:
        table = sizes.get("device") if isinstance(sizes, dict) else None
        size = table.get(key) if isinstance(table, dict) else None
        if not isinstance(size, dict) or any(k not in size for k in ("w_um", "l_um", "ng")):
            raise RuleError(f"{part}: the sizes hold no complete [device.{key}] for {name}")
        w = tech.um_to_nm(size["w_um"], f"[device.{key}] w_um")
        l = tech.um_to_nm(size["l_um"], f"[device.{key}] l_um")
        ng = tables.count(size["ng"], f"[device.{key}] ng", "a finger count", RuleError)
        if w % ng or (w // ng) % tech.GRID:
            raise RuleError(f"[device.{key}]: w {w / 1000} um over {ng} fingers is off the {tech.GRID} nm grid")
        out.append(Device(name, kind, tuple(nets), key, w, l, ng))
    return out


def cell_spice(name, part, devs, sizes):
    lines = [fet(d.name, d.kind, d.nets, sizes["device"][d.key], d.key) for d in devs]
    return subckt(name, PORTS[part], lines, f"{name}: {part}, written by euclay.blocks.lpf4.parts")


def drawn(rows):
    """The devices the rows draw, parallel fingers summed: {(model, {d, s}, g, b, l): [fingers, w]}."""
    out = {}
    for row in rows:
        for d in row.manifest["devices"]:
            key = (d["model"], frozenset((d["d"], d["s"])), d["g"], d["b"], d["l_nm"])
            entry = out.setdefault(key, [0, 0])
            entry[0] += d["fingers"]
            entry[1] += d["w_nm"]
    return out


def check_drawn(cell, devs, rows):
    """RuleError unless the rows draw exactly the devices of the schematic."""
    want = {(d.model, frozenset((d.nets[0], d.nets[2])), d.nets[1], d.nets[3], d.l_nm): [d.ng, d.w_nm] for d in devs}
    got = drawn(rows)
    if want != got:
        raise RuleError(f"{cell}: the rows draw {sorted(map(str, got.items()))}, the schematic holds "
                        f"{sorted(map(str, want.items()))}")


def columns(source, drain, fingers):
    """Column nets source, drain, source, ... of one device of any finger count."""
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def shifted(box, inst):
    x0, y0, x1, y1 = box
    return (x0 + inst.dx, y0 + inst.dy, x1 + inst.dx, y1 + inst.dy)


class Floor:
    """A cell under construction: rows stacked upwards, their buses reached by Metal3 stripes from
    pads on the ring's top and bottom sides."""

    def __init__(self, name):
        self.name = name
        self.block = Builder(name)
        self.rows = []
        self.top = None
        self.stripes = []   # (net, box) on Metal3

    def stack(self, prim, use, gap):
        """prim placed as use with its bbox gap above the rows so far, its diffusion's left end at x = 0."""
        x0, y0, x1, y1 = prim.bbox
        dy = (0 if self.top is None else self.top + gap) - y0
        inst = self.block.place(prim, use, 0, dy, {p: p for p in prim.ports})
        self.rows.append(inst)
        self.top = y1 + dy
        return inst

    def track(self, inst, net, last=False):
        found = [span for tnet, span in inst.cell.manifest["tracks"] if tnet == net]
        y0, y1 = found[-1 if last else 0]
        return (0, y0 + inst.dy, inst.cell.manifest["length"], y1 + inst.dy)

    def gate_bus(self, inst, net):
        return shifted(inst.cell.manifest["gate_buses"][net], inst)

    def tie(self, inst):
        return shifted(inst.cell.manifest["tie"], inst)

    def core(self):
        boxes = [i.bbox for i in self.rows] + [b for _, b in self.block.shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def ring(self, margin, x_span=None):
        """The ptap ring on vss, margin around the rows (and x_span, where wider)."""
        x0, y0, x1, y1 = self.core()
        if x_span:
            x0, x1 = min(x0, x_span[0]), max(x1, x_span[1])
        x0, y0, x1, y1 = x0 - margin, y0 - margin, x1 + margin, y1 + margin
        ring = guard_ring(self.name + "_ring", "ptap", (x1 - x0) / 1000, (y1 - y0) / 1000, RING_W / 1000, net="vss")
        self.block.place(ring, "ring", x0, y0, {"vss": "vss"})
        self.inner = (x0, y0, x1, y1)
        self.outer = (x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W)

    def bridge(self, inst):
        """The row's tap strip joined to both sides of the ring on Metal1."""
        x0, y0, x1, y1 = self.tie(inst)
        self.block.paint(tech.M1, (self.inner[0], y0, x0 + 10, y1))
        self.block.paint(tech.M1, (x1 - 10, y0, self.inner[2], y1))

    def reach(self, box, x, layer=tech.M2):
        """box (a bus or a tap strip) lengthened along x to hold a via centred at x."""
        x0, y0, x1, y1 = box
        lo, hi = x - STRIPE // 2, x + STRIPE // 2
        if lo < x0:
            self.block.paint(layer, (lo, y0, x0 + 10, y1))
        if hi > x1:
            self.block.paint(layer, (x1 - 10, y0, hi, y1))

    def via2(self, x, y):
        self.block.paint(tech.VIA2, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def strip_via(self, x, box):
        """Via1 and Via2 from a Metal1 tap strip at x, on a Metal2 pad along the strip."""
        y = (box[1] + box[3]) // 2
        self.block.paint(tech.VIA1, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
        self.block.paint(tech.M2, (x - 280, box[1], x + 280, box[3]))
        self.via2(x, y)
        return y

    def pad(self, net, x, edge, targets):
        """A port pad on Metal3 at x on the ring's edge ("top" or "bottom"), a stripe from it to
        every target ((layer, box): Metal2 buses, Metal1 tap strips) and a via at each."""
        ys = []
        for layer, box in targets:
            self.reach(box, x, layer)
            ys.append(self.strip_via(x, box) if layer == tech.M1 else self.via_on(x, box))
        y_pad = (self.outer[3] - PAD, self.outer[3]) if edge == "top" else (self.outer[1], self.outer[1] + PAD)
        pad = (x - PAD // 2, y_pad[0], x + PAD // 2, y_pad[1])
        if ys:
            lo, hi = min(ys + [y_pad[0] + STRIPE // 2]), max(ys + [y_pad[1] - STRIPE // 2])
            self.stripe(net, (x - STRIPE // 2, lo - STRIPE // 2, x + STRIPE // 2, hi + STRIPE // 2))
        self.stripes.append((net, pad))
        self.block.label(net, tech.M3, pad)
        return pad

    def via_on(self, x, box):
        y = (box[1] + box[3]) // 2
        self.via2(x, y)
        return y

    def link(self, net, x, targets):
        """A Metal3 stripe at x joining targets (Metal2 buses) of one net, with no pad."""
        ys = []
        for layer, box in targets:
            self.reach(box, x, layer)
            ys.append(self.via_on(x, box))
        self.stripe(net, (x - STRIPE // 2, min(ys) - STRIPE // 2, x + STRIPE // 2, max(ys) + STRIPE // 2))

    def stripe(self, net, box):
        self.block.paint(tech.M3, box)
        self.stripes.append((net, box))

    def ring_pad(self, x):
        """The vss pad on the ring's bottom side: Via1 on the ring, a Metal2 pad, Via2 beside it, Metal3."""
        y0 = self.outer[1]
        ring_mid, via_mid = y0 + RING_W // 2, y0 + PAD - STRIPE // 2
        box = (x - PAD // 2, y0, x + PAD // 2, y0 + PAD)
        self.block.paint(tech.VIA1, (x - VIA // 2, ring_mid - VIA // 2, x + VIA // 2, ring_mid + VIA // 2))
        self.block.paint(tech.M2, box)
        self.via2(x, via_mid)
        self.stripes.append(("vss", box))
        self.block.label("vss", tech.M3, box)
        return box

    def check_stripes(self):
        """RuleError where Metal3 of two nets comes closer than M3.b (M3.e next to a wide one)."""
        for i, (na, a) in enumerate(self.stripes):
            for nb, b in self.stripes[i + 1:]:
                if na == nb:
                    continue
                wide = min(a[2] - a[0], a[3] - a[1]) > 390 or min(b[2] - b[0], b[3] - b[1]) > 390
                need = R("mx_s_wide") if wide else R("mx_s")
                dx = max(a[0] - b[2], b[0] - a[2])
                dy = max(a[1] - b[3], b[1] - a[3])
                if max(dx, dy) < need:
                    raise RuleError(f"{self.name}: Metal3 of {na} {a} and of {nb} {b} are closer than {need} nm")

    def slots(self, count):
        """count pad positions, SLOT apart, centred over the rows."""
        x0, _, x1, _ = self.core()
        width = (count - 1) * SLOT
        start = (x0 + x1) // 2 - width // 2
        start -= start % tech.GRID
        return [start + k * SLOT for k in range(count)]

    def finish(self, kind, ports, devs, spice, extra=None):
        """The cell, moved so that the ring's lower left corner is its origin."""
        self.check_stripes()
        dx, dy = -self.outer[0], -self.outer[1]

        def move(b):
            return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)

        block = self.block
        block.shapes = [(layer, move(b)) for layer, b in block.shapes]
        block.labels = [(text, layer, move(b)) for text, layer, b in block.labels]
        for inst in block.instances:
            inst.dx, inst.dy = inst.dx + dx, inst.dy + dy
        self.outer, self.inner = move(self.outer), move(self.inner)
        manifest = {"kind": "lpf4_part", "part": kind, "ring": "ptap", "rows": len(self.rows),
                    "dummies_per_row": [2] * len(self.rows),
                    "outer": self.outer, "inner": self.inner,
                    "rows_drawn": [dict(i.cell.manifest, dx=i.dx, dy=i.dy, cell=i.cell.name) for i in self.rows],
                    "devices": [dataclasses.asdict(d) for d in devs],
                    "ports": {t: (layer, b) for t, layer, b in block.labels}}
        for key, value in (extra or {}).items():
            manifest[key] = [(net, move(b)) for net, b in value] if key == "straps" else value
        return block.primitive(kind, {}, ports, manifest, spice)


def _sizes(sizes):
    return load_sizes() if sizes is None else sizes


def _row(cell, suffix, dev, nets, gates, body, **options):
    return mos_row(f"{cell}_{suffix}", dev.kind, dev.finger_nm / 1000, dev.l_nm / 1000, nets, gates, body, **options)


def footer_rows(ng, w_nm, l_nm):
    """Each row's gate pairs (a finger of each device): an even number of rows, so that they face
    in pairs, chosen for the squarest footprint."""
    best = None
    for rows in (2, 4, 6, 8):
        if rows > ng:
            break
        pairs = [ng // rows + (k < ng % rows) for k in range(rows)]
        length = max(pairs) * 2 * (l_nm + COL) + 2 * (OUTER + l_nm) + COL
        height = rows * (w_nm + 1200)     # a finger, its tap and its gate row
        score = max(length, height)
        if best is None or score < best[0]:
            best = (score, pairs)
    return best[1]


def footer_tracks(w_nm):
    """Source/drain tracks over a footer finger: vss and vsl by turns from the tap side, one vf
    track in the middle, as many as fit at FOOTER_BUS or more; with their width."""
    space = R("mx_s_wide")
    room = w_nm + BAR_LO - space - R("cont_act_enc")
    for n in (7, 5, 3):
        width = (room - (n - 1) * space) // n // tech.GRID * tech.GRID
        if width >= FOOTER_BUS or n == 3:
            break
    width = max(width, 260)
    power = ["vss" if k % 2 == 0 else "vsl" for k in range(n - 1)]
    return power[:(n - 1) // 2] + ["vf"] + power[(n - 1) // 2:], width


def lpf4_footer(sizes=None, name="lpf4_footer", rows=2):
    """The footer, mf1 over mf2 from vsl to vss, both gated by pdb: rows of the stacked pair on
    shared diffusion (vsl, vf, vss, vf, vsl, ...), facing in pairs across their gate rows, their
    tap strips back to back. Metal3-Metal5 straps, vsl and vss by turns, run across every row and
    land on each row's tracks of their net; vsl and vss are labelled on Metal5 for the TopVia1s of
    the mesh above. vf is joined across the rows on Metal3, pdb on Metal3 to a pad on the top edge.
    rows: the number of rows (even), two by default to fit the height of the C2 pairs beside the
    footer in the layout; None for the count that gives the squarest footprint."""
    sizes = _sizes(sizes)
    devs = devices("lpf4_footer", sizes)
    top, bottom = devs
    if (top.w_nm, top.l_nm, top.ng) != (bottom.w_nm, bottom.l_nm, bottom.ng):
        raise RuleError(f"{name}: mf1 and mf2 differ in size; the stacked rows need one size")
    if rows is None:
        pairs = footer_rows(top.ng, top.finger_nm, top.l_nm)
    elif isinstance(rows, bool) or not isinstance(rows, int) or rows < 2 or rows % 2 or rows > top.ng:
        raise RuleError(f"{name}: rows = {rows!r}: want an even count from 2 to the {top.ng} fingers")
    else:
        pairs = [top.ng // rows + (k < top.ng % rows) for k in range(rows)]
    tracks, bus_w = footer_tracks(top.finger_nm)
    floor = Floor(name)
    made, rows = {}, []
    for k, m in enumerate(pairs):
        flip = k % 2 == 1
        key = (m, flip)
        if key not in made:
            made[key] = _row(name, f"row{2 * m}" + ("f" if flip else ""), top, stacked("vsl", "vf", "vss", 2 * m),
                             "pdb", "vss", buses=tracks, bus_w_um=bus_w / 1000, flip=flip)
        rows.append(floor.stack(made[key], f"row{k}", ROW_GAP if flip else TIE_GAP))
    check_drawn(name, devs, [r.cell for r in rows])

    length = min(r.cell.manifest["length"] for r in rows)
    y_lo, y_hi = rows[0].bbox[1], rows[-1].bbox[3]
    count = max(4, 2 * round(length / POWER_PITCH / 2))
    # the pdb pad sits in the middle gap between two straps: fewer straps where it would not fit
    while count > 4 and length // count - POWER_W < STRAP_GAP:
        count -= 2
    pitch = length // count
    centres = [pitch * k + pitch // 2 for k in range(count)]
    straps = []
    for k, cx in enumerate(centres):
        net = "vsl" if k % 2 == 0 else "vss"
        x0, x1 = cx - POWER_W // 2, cx + POWER_W // 2
        x0 -= x0 % tech.GRID
        x1 = x0 + POWER_W
        box = (x0, y_lo, x1, y_hi)
        for layer in (tech.M3, tech.M4, tech.M5):
            floor.block.paint(layer, box)
        inner = (x0 + 50, y_lo + 50, x1 - 50, y_hi - 50)
        floor.block.paint(tech.VIA3, inner)
        floor.block.paint(tech.VIA4, inner)
        for row in rows:
            if x1 > row.cell.manifest["length"]:
                raise RuleError(f"{name}: the strap at x = {x0 / 1000} um runs past the end of {row.name}")
            for tnet, (t0, t1) in row.cell.manifest["tracks"]:
                if tnet == net:
                    floor.block.paint(tech.VIA2, (x0 + 50, t0 + row.dy + 50, x1 - 50, t1 + row.dy - 50))
        floor.stripes.append((net, box))
        straps.append((net, box))

    # vf and pdb stripes in the gaps between the straps
    gaps = [(centres[k] + centres[k + 1]) // 2 for k in range(count - 1)]
    vf_x, pdb_x = [gaps[0], gaps[-1]], [gaps[len(gaps) // 2]]
    for x in vf_x:
        floor.link("vf", x, [(tech.M2, floor.track(r, "vf")) for r in rows])
    floor.ring(FOOTER_MARGIN)
    for r in rows:
        floor.bridge(r)
    for x in pdb_x:
        floor.pad("pdb", x, "top", [(tech.M2, floor.gate_bus(r, "pdb")) for r in rows])
    labelled = {}
    for net, box in straps:
        if net not in labelled:
            labelled[net] = box
            floor.block.labels.append((net, tech.M5, box))
    spice = cell_spice(name, "lpf4_footer", devs, sizes)
    return floor.finish("lpf4_footer", PORTS["lpf4_footer"], devs, spice,
                        {"straps": [(net, b) for net, b in straps], "pairs_per_row": pairs, "tracks": tracks,
                         "track_w_nm": bus_w})


def lpf4_pdbuf(sizes=None, name="lpf4_pdbuf"):
    """The power-down buffer, an inverter on vdd from pd to pdb: the NMOS row, then the PMOS row
    turned over so that both gate rows face each other and join on Metal2."""
    sizes = _sizes(sizes)
    devs = devices("lpf4_pdbuf", sizes)
    n, p = devs
    floor = Floor(name)
    rn = floor.stack(_row(name, "n", n, columns(n.nets[2], n.nets[0], n.ng), n.nets[1], n.nets[3]), "mbn", 0)
    rp = floor.stack(_row(name, "p", p, columns(p.nets[2], p.nets[0], p.ng), p.nets[1], p.nets[3], flip=True),
                     "mbp", ROW_GAP)
    check_drawn(name, devs, [rn.cell, rp.cell])
    gn, gp = floor.gate_bus(rn, "pd"), floor.gate_bus(rp, "pd")
    floor.block.paint(tech.M2, (max(gn[0], gp[0]), gn[1], min(gn[2], gp[2]), gp[3]))
    xs = floor.slots(4)
    floor.ring(MARGIN, (xs[0] - SLOT // 2, xs[-1] + SLOT // 2))
    floor.bridge(rn)
    floor.pad("pdb", xs[0], "top", [(tech.M2, floor.track(rn, "pdb")), (tech.M2, floor.track(rp, "pdb"))])
    floor.pad("vdd", xs[2], "top", [(tech.M2, floor.track(rp, "vdd"))])
    floor.pad("pd", xs[1], "bottom", [(tech.M2, gn)])
    floor.ring_pad(xs[3])
    return floor.finish("lpf4_pdbuf", PORTS["lpf4_pdbuf"], devs, cell_spice(name, "lpf4_pdbuf", devs, sizes))


def lpf4_vcm_switch(sizes=None, name="lpf4_vcm_switch"):
    """The vcm switch, a transmission gate from vcmi to vcm: msn on pdb, msp on pd in its n-well on
    vtune, the PMOS row turned over, both rows' vcmi and vcm tracks joined on Metal3."""
    sizes = _sizes(sizes)
    devs = devices("lpf4_vcm_switch", sizes)
    n, p = devs
    floor = Floor(name)
    rn = floor.stack(_row(name, "n", n, columns(n.nets[2], n.nets[0], n.ng), n.nets[1], n.nets[3]), "msn", 0)
    rp = floor.stack(_row(name, "p", p, columns(p.nets[2], p.nets[0], p.ng), p.nets[1], p.nets[3], flip=True),
                     "msp", ROW_GAP)
    check_drawn(name, devs, [rn.cell, rp.cell])
    xs = floor.slots(6)
    floor.ring(MARGIN, (xs[0] - SLOT // 2, xs[-1] + SLOT // 2))
    floor.bridge(rn)
    floor.ring_pad(xs[0])
    floor.pad("vcmi", xs[1], "bottom", [(tech.M2, floor.track(rn, "vcmi")), (tech.M2, floor.track(rp, "vcmi"))])
    floor.pad("pdb", xs[2], "bottom", [(tech.M2, floor.gate_bus(rn, "pdb"))])
    floor.pad("pd", xs[3], "top", [(tech.M2, floor.gate_bus(rp, "pd"))])
    floor.pad("vcm", xs[4], "top", [(tech.M2, floor.track(rn, "vcm")), (tech.M2, floor.track(rp, "vcm"))])
    floor.pad("vtune", xs[5], "top", [(tech.M1, floor.tie(rp))])
    spice = cell_spice(name, "lpf4_vcm_switch", devs, sizes)
    return floor.finish("lpf4_vcm_switch", PORTS["lpf4_vcm_switch"], devs, spice)


def lpf4_hold(sizes=None, name="lpf4_hold"):
    """The hold switches, mhp and mhn from vtune to outp and outn, gated by pdb: one PMOS row in an
    n-well on vtune, outp | vtune | outn, the sources shared."""
    sizes = _sizes(sizes)
    devs = devices("lpf4_hold", sizes)
    a, b = devs
    if (a.w_nm, a.l_nm, a.ng, a.nets[1:]) != (b.w_nm, b.l_nm, b.ng, b.nets[1:]):
        raise RuleError(f"{name}: {a.name} and {b.name} share the row's middle source column, so they "
                        "must be of one size, gate and source")
    left = columns(a.nets[2], a.nets[0], a.ng)[::-1]
    right = columns(b.nets[2], b.nets[0], b.ng)
    floor = Floor(name)
    row = floor.stack(_row(name, "p", a, left + right[1:], a.nets[1], a.nets[3]), "mh", 0)
    check_drawn(name, devs, [row.cell])
    xs = floor.slots(5)
    floor.ring(MARGIN, (xs[0] - SLOT // 2, xs[-1] + SLOT // 2))
    floor.pad("vtune", xs[0], "bottom", [(tech.M2, floor.track(row, "vtune"))])
    floor.ring_pad(xs[4])
    floor.pad("outp", xs[1], "top", [(tech.M2, floor.track(row, "outp"))])
    floor.pad("pdb", xs[2], "top", [(tech.M2, floor.gate_bus(row, "pdb"))])
    floor.pad("outn", xs[3], "top", [(tech.M2, floor.track(row, "outn"))])
    return floor.finish("lpf4_hold", PORTS["lpf4_hold"], devs, cell_spice(name, "lpf4_hold", devs, sizes))


def lpf4_keeper(sizes=None, name="lpf4_keeper"):
    """The vcm keeper: the footer copy's NMOS row (vsl_k, vf, vss, gates on vdd), above it mpb in
    its own n-well on out (turned over, gate rows facing), then mpt in its n-well on vt, NW.b1
    apart. vsl_k is joined on Metal3 between the NMOS row and mpb."""
    sizes = _sizes(sizes)
    devs = devices("lpf4_keeper", sizes)
    by = {d.name: d for d in devs}
    mpt, mpb, mf1, mf2 = by["MPT"], by["MPB"], by["MF1"], by["MF2"]
    if (mf1.w_nm, mf1.l_nm, mf1.ng) != (mf2.w_nm, mf2.l_nm, mf2.ng):
        raise RuleError(f"{name}: the footer copy's stacked row needs MF1 and MF2 of one size")
    dummy = {d.name: min(d.l_nm / 1000, LONG_DUMMY_UM) for d in devs}
    floor = Floor(name)
    foot = stacked(mf1.nets[0], mf1.nets[2], mf2.nets[2], 2 * mf1.ng)
    rn = floor.stack(_row(name, "n", mf1, foot, mf1.nets[1], mf1.nets[3], dummy_l_um=dummy["MF1"]), "mf", 0)
    rb = floor.stack(_row(name, "pb", mpb, columns(mpb.nets[2], mpb.nets[0], mpb.ng), mpb.nets[1], mpb.nets[3],
                          flip=True, dummy_l_um=dummy["MPB"]), "mpb", ROW_GAP)
    rt = floor.stack(_row(name, "pt", mpt, columns(mpt.nets[2], mpt.nets[0], mpt.ng), mpt.nets[1], mpt.nets[3],
                          dummy_l_um=dummy["MPT"]), "mpt", WELL_GAP)
    check_drawn(name, devs, [rn.cell, rb.cell, rt.cell])
    xs = [SLOT // 2 + k * SLOT for k in range(5)]
    floor.ring(MARGIN)
    floor.bridge(rn)
    floor.link("vsl_k", xs[0], [(tech.M2, floor.track(rn, "vsl_k")), (tech.M2, floor.track(rb, "vsl_k"))])
    floor.pad("out", xs[1], "top", [(tech.M2, floor.track(rb, "out")), (tech.M2, floor.track(rt, "out"))])
    floor.pad("vt", xs[2], "top", [(tech.M2, floor.track(rt, "vt"))])
    floor.pad("vdd", xs[3], "bottom", [(tech.M2, floor.gate_bus(rn, "vdd"))])
    floor.ring_pad(xs[4])
    return floor.finish("lpf4_keeper", PORTS["lpf4_keeper"], devs, cell_spice(name, "lpf4_keeper", devs, sizes))


PARTS = {"lpf4_footer": lpf4_footer, "lpf4_pdbuf": lpf4_pdbuf, "lpf4_vcm_switch": lpf4_vcm_switch,
         "lpf4_hold": lpf4_hold, "lpf4_keeper": lpf4_keeper}
