"""lpf4's layout: the Gm cells in one row in signal-flow order, each integrator's capacitor pair
beside its cells, the vtune and vsl rails as a TopMetal mesh over the row."""

import dataclasses

from ... import tech
from ...primitive import Builder, RuleError, shift
from ...prims.cmim_array import cmim_array
from ...spice import subckt
from ..gm_cell import BUS_H, BUS_PITCH, gm_cell
from . import netlist
from .sizes import load_sizes

R = tech.rule
GM_PORTS = ["inp", "inn", "outp", "outn", "vt", "vsl", "vss"]

# the row, left to right: (instance, mirrored). Neighbours alternate so that the buses they share
# meet on the same track. The replica is the mirror image of section 1's first five cells, so that
# its node is drawn and routed like s1a, and it sits at the middle of the rails.
ROW = [("s1g1", False), ("s1g3", True), ("s1q", False), ("s1g2a", False), ("s1g2b", True),
       ("rib", False), ("ria", True), ("rd", True), ("ro", False), ("rg", True),
       ("vc", False),
       ("s2g1", False), ("s2g3", True), ("s2q", False), ("s2g2a", False), ("s2g2b", True)]

TRACKS = 4
M5_W = 300          # a vertical on Metal5
VIA = 200           # Magic's via region, Via1-Via4
TAP_PITCH = 600     # columns of verticals in a gap between two cells
STACK_INSET = 300   # rail via stacks stop this far inside the bus ends
TM1_ENC = 320       # TopMetal1 beyond Magic's via5 (TV1.d less TV1.c)
VIA2 = 610          # Magic's via region of two Via4 cuts side by side (2 V4.a + V4.b, 5 nm each side)
DROP_W = 720        # a wide Metal5 drop: two Via4 cuts across it, 55 nm of endcap each side (M5.c1)
WIDE = 390          # Metal2-5 wider than this keeps M2.e-M5.e from other metal


def grow(b, dx, dy=None):
    dy = dx if dy is None else dy
    return (b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


@dataclasses.dataclass
class Placed:
    """A Gm cell in the row: its instance, end nets per track and bus ends in the block."""
    inst: object
    nets: dict          # cell port -> block net
    mirror: bool

    def end_nets(self, side):
        """Nets of tracks 0..3 at the cell's left or right bus end."""
        n = self.nets
        normal = {"left": [n["outp"], n["outn"], n["inp"], n["inn"]],
                  "right": [n["outn"], n["outp"], n["inn"], n["inp"]]}
        if self.mirror:
            side = "right" if side == "left" else "left"
        return normal[side]

    def bus_end(self, side):
        """x of the bus end on that side, in the block."""
        x0, x1 = self.inst.cell.manifest["bus_x"]
        if self.mirror:
            x0, x1 = self.inst.dx - x1, self.inst.dx - x0
        else:
            x0, x1 = self.inst.dx + x0, self.inst.dx + x1
        return x0 if side == "left" else x1

    def rail(self, net):
        return shift(self.inst.cell.manifest["rails"][net], self.inst.dx, self.inst.dy, self.mirror)

    @property
    def bbox(self):
        return self.inst.bbox


def track_box(t, x0, x1):
    y = t * BUS_PITCH
    return (min(x0, x1), y, max(x0, x1), y + BUS_H)


def gm_cells(sizes):
    """Each Gm cell variant once, by its sizes key."""
    return {key: gm_cell(name, sizes["cells"][key]) for key, name in netlist.CELLS.items()}


def place_row(block, sizes):
    """The row's cells abutting ring to ring, every bus track 0 at y = 0. Returns [Placed]."""
    by_name = {i.name: i for i in netlist.INSTANCES}
    cells = gm_cells(sizes)
    placed, x = [], 0
    for name, mirror in ROW:
        inst = by_name[name]
        cell = cells[inst.cell]
        bx0, _, bx1, _ = cell.bbox
        dx = x + bx1 if mirror else x - bx0
        dy = -cell.manifest["bus_y"][0]
        nets = dict(zip(GM_PORTS, inst.nets))
        use = block.place(cell, name, dx, dy, nets, mirror=mirror)
        placed.append(Placed(use, nets, mirror))
        x = use.bbox[2]
    return placed


def bridges(block, placed):
    """Metal4 across each junction on every track whose two ends carry one net. Returns the
    unbridged ends: {(index, side, track): net}."""
    open_ends = {}
    for i, cell in enumerate(placed):
        for side in ("left", "right"):
            for t, net in enumerate(cell.end_nets(side)):
                open_ends[i, side, t] = net
    for i, (a, b) in enumerate(zip(placed, placed[1:])):
        for t, (na, nb) in enumerate(zip(a.end_nets("right"), b.end_nets("left"))):
            if na == nb:
                block.paint(tech.M4, track_box(t, a.bus_end("right") - VIA, b.bus_end("left") + VIA))
                del open_ends[i, "right", t]
                del open_ends[i + 1, "left", t]
    return open_ends


def rail_stacks(block, placed, vt_top, vsl_bottom):
    """Via stacks from each cell's vt and vsl rails (Metal2) up to TopMetal1, and a TopMetal1 tab
    from each rail to the strap it joins: vt upwards to vt_top, vsl downwards to vsl_bottom. Each
    stack is a plate on Metal2-Metal5 from its rail to the cell's bus stack (STACK_CLEAR short of
    it), full of cuts: a single row of 9-ohm Via2-Via4 cuts on the rail alone would put about
    1.6 ohm between the mesh and a unit cell. Returns {instance: {net: the stack's plate}}."""
    taps = {}
    v5 = R("via5_magic")
    for cell in placed:
        x0 = min(cell.bus_end("left"), cell.bus_end("right")) + STACK_INSET
        x1 = max(cell.bus_end("left"), cell.bus_end("right")) - STACK_INSET
        for net in ("vt", "vsl"):
            _, ry0, _, ry1 = cell.rail(net)
            if net == "vt":
                plate = (x0, min(ry0, VT_STACK_LOW), x1, ry1)
            else:
                plate = (x0, ry0, x1, max(ry1, VSL_STACK_HIGH))
            taps.setdefault(cell.inst.name, {})[net] = plate
            # the metals run 100 nm past the via rows, for the end cuts' endcap (M3.c1, M4.c1)
            for metal in (tech.M2, tech.M3, tech.M4, tech.M5):
                block.paint(metal, (x0 - 100, plate[1], x1 + 100, plate[3]))
            for via in (tech.VIA2, tech.VIA3, tech.VIA4):
                block.paint(via, plate)
            if plate[3] - plate[1] < v5:
                yc = (plate[1] + plate[3]) // 2
                cut = (x0, yc - v5 // 2, x1, yc + v5 // 2)
            else:
                cut = plate
            block.paint(tech.VIA5, cut)
            if net == "vt":
                block.paint(tech.M6, (x0 - TM1_ENC, cut[1] - TM1_ENC, x1 + TM1_ENC, vt_top))
            else:
                block.paint(tech.M6, (x0 - TM1_ENC, vsl_bottom, x1 + TM1_ENC, cut[3] + TM1_ENC))
    return taps


# capacitor pairs

PAD = 2400          # the TopMetal1 pad column in a pair's gap, two via5 side by side
V6 = 1900           # Magic's via6 region
TM2_W = 2000


def cap_pair(name, node, sizes, edge):
    """A node's two anti-parallel MIMs (architecture eq. 2) as two cmim_array instances side by side,
    the right one mirrored: A (top plate on p, bottom on n) and B (top on n, bottom on p). Each top
    plate leaves its sheet on TopMetal2 over the dummy frame into the gap between the arrays, drops
    to Metal5 there, and each bottom plate leaves its Metal5 plate directly: four Metal5 stubs, n p
    n p from the left, mirror-symmetric about the pair's centre, end on the `edge` side ("bottom"
    or "top"). Ports p and n on the top-plate stubs."""
    array = node_mim(name + "_mim", node, sizes)
    labels = {text: b for text, _, b in array.labels}
    size = labels["bot"][2]                               # the grid's side
    sheet = labels["top"]
    ax0, ay0, ax1, ay1 = array.bbox
    gap = R("tm1_s") + PAD + R("tm1_s")
    b_dx = 2 * ax1 + gap                                  # B's bbox starts at A's right edge plus the gap
    block = Builder(name)
    block.place(array, "a", 0, 0, {"top": "p", "bot": "n"})
    block.place(array, "b", b_dx, 0, {"top": "n", "bot": "p"}, mirror=True)
    pad0 = ax1 + R("tm1_s")
    plate = ax1 - (R("tv1_tm1_enc") - R("tv1_m5_enc"))   # the Metal5 plate's right edge (A)
    end = ay0 - M5_W                                      # the stubs' end, beyond the frame

    def y(v):
        return v if edge == "bottom" else size - v

    def box(x0, y0, x1, y1):
        ya, yb = y(y0), y(y1)
        return (x0, min(ya, yb), x1, max(ya, yb))

    v5 = R("via5_magic")
    stubs = {}
    for side, low, net in (("a", sheet[1] + 4200, "p"), ("b", sheet[1] + 200, "n")):
        # the top plate: via6 on the sheet, TopMetal2 to the pad, via6, via5, Metal5 to the edge
        if side == "a":
            sx, via_x = sheet[2] - 500 - V6, pad0 + TM1_ENC
        else:
            sx, via_x = b_dx - sheet[2] + 500, pad0 + PAD - TM1_ENC - v5   # B's sheet, mirrored
        block.paint(tech.VIA6, box(sx, low + 50, sx + V6, low + 50 + V6))
        block.paint(tech.M7, box(min(sx, pad0), low, max(sx + V6, pad0 + PAD), low + TM2_W))
        block.paint(tech.M6, box(pad0, low + 50, pad0 + PAD, low + 50 + V6))
        block.paint(tech.VIA6, box(pad0 + (PAD - V6) // 2, low + 50, pad0 + (PAD + V6) // 2, low + 50 + V6))
        vy = low + 50 + (V6 - v5) // 2
        block.paint(tech.VIA5, box(via_x, vy, via_x + v5, vy + v5))
        cx = via_x + v5 // 2
        stubs[side + "_top"] = (cx - M5_W // 2, net)
        block.paint(tech.M5, box(cx - M5_W // 2, end, cx + M5_W // 2, vy + v5))
    # the bottom plates: Metal5 from each plate's lower edge, near the gap
    for side, x0, net in (("a", plate - 600, "n"), ("b", b_dx - plate + 600 - M5_W, "p")):
        block.paint(tech.M5, box(x0, end, x0 + M5_W, ay0 + (R("tv1_tm1_enc") - R("tv1_m5_enc")) + 10))
        stubs[side + "_bot"] = (x0, net)
    for key, net in (("a_top", "p"), ("b_top", "n")):
        x0 = stubs[key][0]
        block.labels.append((net, tech.M5, box(x0, end, x0 + M5_W, end + M5_W)))
    spice = block.spice(["p", "n"], comment=f"{name}: the MIM pair of node {node}, written by euclay.blocks.lpf4.layout")
    manifest = {"kind": "cap_pair", "node": node, "edge": edge,
                "stubs": {key: [x, net] for key, (x, net) in stubs.items()}, "end_y": y(end)}
    return block.primitive("cap_pair", {"node": node, "edge": edge}, ["p", "n"], manifest, spice)


# taps and channels

class Router:
    """Metal5 verticals and Metal4 stubs in the gaps of the row, checked against each other as they
    are drawn: two verticals in one column must not overlap, and a stub must not cross another
    on its track."""

    def __init__(self, block, placed):
        self.block, self.placed = block, placed
        self.verticals = []     # (x, y0, y1, net, width)
        self.stubs = []         # (track, x0, x1, net)

    def gap(self, i):
        """x of the bus ends on either side of the gap right of cell i."""
        return self.placed[i].bus_end("right"), self.placed[i + 1].bus_end("left")

    def column(self, i, j):
        """x of column j in the gap right of cell i (j < 0 counts from the right)."""
        x0, x1 = self.gap(i)
        x = x0 + 500 + TAP_PITCH * j if j >= 0 else x1 - 500 + TAP_PITCH * (j + 1)
        if not x0 + 450 <= x <= x1 - 450:
            raise RuleError(f"lpf4: column {j} does not fit the gap right of {self.placed[i].inst.name}")
        return x

    def vertical(self, x, y0, y1, net, width=M5_W):
        y0, y1 = min(y0, y1), max(y0, y1)
        for vx, v0, v1, vnet, vw in self.verticals:
            space = R("mx_s_wide") if max(width, vw) > WIDE else R("mx_s")
            if abs(vx - x) < (width + vw) // 2 + space and v0 < y1 + space and y0 < v1 + space and vnet != net:
                raise RuleError(f"lpf4: Metal5 of {net} at x = {x} meets that of {vnet} at x = {vx}")
        self.verticals.append((x, y0, y1, net, width))
        self.block.paint(tech.M5, (x - width // 2, y0 - VIA // 2, x + width // 2, y1 + VIA // 2))

    def via4(self, x, y, cuts=1):
        half = VIA // 2 if cuts == 1 else VIA2 // 2
        self.block.paint(tech.VIA4, (x - half, y - VIA // 2, x + half, y + VIA // 2))

    def stub(self, i, side, t, x, cuts=1):
        """Metal4 from cell i's bus end on track t to x, with a via4 of one or two cuts at x. Returns
        the net."""
        cell = self.placed[i]
        net = cell.end_nets(side)[t]
        end = cell.bus_end(side)
        half = VIA // 2 if cuts == 1 else VIA2 // 2
        lo, hi = (min(end, x - half), max(end, x + half))
        for st, s0, s1, snet in self.stubs:
            if st == t and s0 < hi + R("mx_s") and lo < s1 + R("mx_s") and snet != net:
                raise RuleError(f"lpf4: the stub of {net} on track {t} meets that of {snet}")
        self.stubs.append((t, lo, hi, net))
        self.block.paint(tech.M4, track_box(t, lo, hi))
        self.via4(x, t * BUS_PITCH + BUS_H // 2, cuts)
        return net

    def tap(self, i, side, t, j, to_y=None, bridged=False, cuts=1):
        """A tap of the net on track t at the gap right of cell i (side: the cell whose end it is,
        "left" for cell i, "right" for cell i + 1), column j: a via4 on the track there, and a
        Metal5 vertical to to_y with a via4 there where to_y is given. A bridged track is tapped
        where it crosses the column. Returns (x, net, y of the track's middle)."""
        x = self.column(i, j)
        y = t * BUS_PITCH + BUS_H // 2
        if bridged:
            net = self.placed[i].end_nets("right")[t]
            self.via4(x, y, cuts)
        else:
            net = self.stub(i if side == "left" else i + 1, "right" if side == "left" else "left", t, x, cuts)
        if to_y is not None:
            self.vertical(x, y, to_y, net)
            self.via4(x, to_y)
        return x, net, y

    def join(self, i, side, tracks, j):
        """One Metal5 vertical in column j over the stubs of several tracks at one cell end, which
        carry one net of the block but are separate buses in the cell. Returns (x, net)."""
        x = self.column(i, j)
        nets = {self.stub(i if side == "left" else i + 1, "right" if side == "left" else "left", t, x) for t in tracks}
        if len(nets) != 1:
            raise RuleError(f"lpf4: the tracks {tracks} joined right of cell {i} carry {sorted(nets)}")
        net, = nets
        ys = [t * BUS_PITCH + BUS_H // 2 for t in tracks]
        self.vertical(x, min(ys), max(ys), net)
        return x, net


def channel_pair(block, router, tracks_y, drops, swap_x, net_p, net_n):
    """Two Metal4 tracks at tracks_y (lower, upper) for a differential pair, p on the lower track
    left of swap_x and on the upper one right of it, n the other way, as in the Gm cell: p crosses
    on Metal5, n steps on Metal4. drops: [(x, net, y_from)] or [(x, net, y_from, width)], each a
    Metal5 vertical from y_from to its net's track at its x, with a via4 there, of two cuts under a
    wide drop."""
    lo, hi = tracks_y
    xs = [x for x, *_ in drops] + [swap_x - 1500, swap_x + 1500]
    x0, x1 = min(xs) - DROP_W // 2, max(xs) + DROP_W // 2
    for x, *_ in drops:
        if abs(x - swap_x) < 1200:
            raise RuleError(f"lpf4: a drop at x = {x} is too close to the swap of {net_p}/{net_n} at {swap_x}")
    jog = 510
    block.paint(tech.M4, (x0, lo, swap_x - jog + 200, lo + BUS_H))                       # p, left
    block.paint(tech.M4, (swap_x + jog - 200, hi, x1, hi + BUS_H))                       # p, right
    block.paint(tech.VIA4, (swap_x - jog, lo + BUS_H // 2 - 100, swap_x - jog + 200, lo + BUS_H // 2 + 100))
    block.paint(tech.VIA4, (swap_x + jog - 200, hi + BUS_H // 2 - 100, swap_x + jog, hi + BUS_H // 2 + 100))
    block.paint(tech.M5, (swap_x - jog, lo, swap_x + 100, lo + BUS_H))
    block.paint(tech.M5, (swap_x - 100, lo, swap_x + 100, hi + BUS_H))
    block.paint(tech.M5, (swap_x - 100, hi, swap_x + jog, hi + BUS_H))
    block.paint(tech.M4, (x0, hi, swap_x + 100, hi + BUS_H))                              # n, left
    block.paint(tech.M4, (swap_x - 100, lo, swap_x + 100, hi + BUS_H))                    # n, the step
    block.paint(tech.M4, (swap_x - 100, lo, x1, lo + BUS_H))                              # n, right
    router.verticals.append((swap_x, lo, hi + BUS_H, net_p, M5_W))
    for x, net, y_from, *width in drops:
        left = x < swap_x
        on_lo = (net == net_p) == left
        y = (lo if on_lo else hi) + BUS_H // 2
        if net not in (net_p, net_n):
            raise RuleError(f"lpf4: a drop of {net} onto the pair {net_p}/{net_n}")
        wide = bool(width) and width[0] > M5_W
        router.vertical(x, y_from, y, net, width[0] if wide else M5_W)
        router.via4(x, y, 2 if wide else 1)


def drop_zone(router, i):
    """(least, greatest) x of a wide drop's middle in the gap right of cell i, M5.e from the rail
    stacks' plates, which reach 200 nm past each bus end into the cell."""
    x0, x1 = router.gap(i)
    return x0 + DROP_W // 2 + 400, x1 - DROP_W // 2 - 400


def c1_shift(stubs, zone, least, most):
    """The shift of a C1 pair (its manifest's stubs {key: [x, net]}) that puts one stub of each net
    into the drop zone, nearest to the zone's middle, within least..most; a RuleError if none does."""
    lo, hi = zone
    xs = {net: [x + M5_W // 2 for x, n in stubs.values() if n == net] for net in ("p", "n")}
    best = None
    for xp in xs["p"]:
        for xn in xs["n"]:
            a = max(lo - min(xp, xn), least)
            b = min(hi - max(xp, xn), most)
            want = (lo + hi - xp - xn) // 2
            dx = min(max(want - want % tech.GRID, a), b)
            if a <= dx <= b and (best is None or abs(dx - want) < best[0]):
                best = (abs(dx - want), dx)
    if best is None:
        raise RuleError(f"lpf4: no shift within {least}..{most} puts a stub of each net into the gap {lo}..{hi}")
    return best[1]


def c1_drops(block, router, i, stubs, bar_y):
    """A C1 pair's stubs [(x, net, y_from)] joined to its node's tracks in the gap right of cell i.
    For each net the stub nearest the gap's middle drops on wide Metal5 to its track there, and the
    net's other stub drops to the bar of its net (bar_y: net -> the bar's lower edge), which joins
    it to the first. Every junction takes two Via4 cuts."""
    x0, x1 = router.gap(i)
    ends = zip(router.placed[i].end_nets("right"), router.placed[i + 1].end_nets("left"))
    track = {a: t for t, (a, b) in enumerate(ends) if a == b}
    lo, hi = drop_zone(router, i)
    for net in sorted({net for _, net, _ in stubs}):
        if net not in track:
            raise RuleError(f"lpf4: no track of {net} is bridged across the gap {x0}..{x1}")
        (_, _, x, y_from), (_, _, other, other_from) = sorted(
            (not lo <= x <= hi, abs(2 * x - lo - hi), x, y_from) for x, n, y_from in stubs if n == net)
        if not lo <= x <= hi:
            raise RuleError(f"lpf4: no stub of {net} fits the gap {x0}..{x1} (nearest at x = {x})")
        y = track[net] * BUS_PITCH + BUS_H // 2
        router.vertical(x, y_from, y, net, DROP_W)
        router.via4(x, y, cuts=2)
        bar = bar_y[net] + BUS_H // 2
        router.vertical(other, other_from, bar, net, DROP_W)
        for bx in (x, other):
            router.via4(bx, bar, cuts=2)
        block.paint(tech.M4, (min(x, other) - DROP_W // 2, bar_y[net], max(x, other) + DROP_W // 2, bar_y[net] + BUS_H))


# the block

# the rail straps' inner edges (nm, from the row's track 0): vtune's above every cell's vt rail
# stack bottom, vsl's below every vsl rail stack top, TopMetal2 5 um apart (TM2.bR)
VT_TM1_LOW, VT_TM2_LOW = 2500, 4200
# the rail stacks' plates reach the bus stack's top (track 3's top at 2500) and the Metal3 stripes'
# and Metal2 pins' bottom (-800 and -1000) to within STACK_CLEAR
STACK_CLEAR = 300
VT_STACK_LOW = (TRACKS - 1) * BUS_PITCH + BUS_H + STACK_CLEAR
VSL_STACK_HIGH = -1250
VSL_TM1_HIGH, VSL_TM2_HIGH = -1200, -800
# the channels' tracks, from the row outwards: above, the two bars of a C1 pair and single nets;
# below, a C2 node's pair one track apart (less coupling between p and n) and a single net
TOP_TRACKS = ("bar", "bar", "vcm", "pdb", "vdd")
BOTTOM_TRACKS = ("pair", "", "pair", "pdb")
TOP_NODES = {"s1a": "s1g3", "rep": "rd", "s2a": "s2g3"}      # each C1 pair over the gap right of this cell
PARTS_CLEAR = 2000    # a C1 pair right of the vcm cell starts this far past it, clear of the pd buffer
BOTTOM_NODES = {"s1b": ("s1g1", "left"), "s2b": ("s2g2b", "right")}


@dataclasses.dataclass
class Frame:
    """The block's levels (nm): the row's extent, the channel tracks, the strips' edges."""
    row: tuple
    top_tracks: list
    bottom_tracks: list

    @property
    def top_strip(self):
        return self.top_tracks[-1] + BUS_H + 600

    @property
    def bottom_strip(self):
        return self.bottom_tracks[-1] - 600


def lpf4_layout(name="lpf4", sizes=None):
    sizes = sizes or load_sizes()
    block = Builder(name)
    placed = place_row(block, sizes)
    index = {c.inst.name: i for i, c in enumerate(placed)}
    bridges(block, placed)
    boxes = [c.bbox for c in placed]
    row = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    top0 = row[3] + 400
    bottom0 = row[1] - 400 - BUS_H
    frame = Frame(row, [top0 + k * BUS_PITCH for k in range(len(TOP_TRACKS))],
                  [bottom0 - k * BUS_PITCH for k in range(len(BOTTOM_TRACKS))])
    router = Router(block, placed)
    pairs = {}

    # the C1 pairs above, each as near the middle of the gap where its node's outputs meet as the
    # replica's pins on the left of the vcm cell and the pd buffer on its right allow; the C2 pairs
    # below
    rep_pins_x = router.column(index["rg"], 0) - M5_W // 2 - R("m5_s_wide")
    for node, (first, side) in [(n, (c, None)) for n, c in TOP_NODES.items()] + list(BOTTOM_NODES.items()):
        top = node in TOP_NODES
        pair = cap_pair(f"lpf4_c_{node}", node, sizes, "bottom" if top else "top")
        cell = placed[index[first]].bbox
        x0, _, x1, _ = pair.bbox
        if top:
            least, most = -10 ** 9, 10 ** 9
            if index[first] < index["rg"]:
                most = rep_pins_x - x1
            else:
                least = placed[index["vc"]].bbox[2] + PARTS_CLEAR - x0
            dx = c1_shift(pair.manifest["stubs"], drop_zone(router, index[first]), least, most)
        else:
            dx = cell[0] - x0 if side == "left" else cell[2] - x1
        dy = (frame.top_strip if top else frame.bottom_strip) - pair.manifest["end_y"]
        p, n = netlist.NODES[node]
        use = block.place(pair, f"c{node}", dx, dy, {"p": p, "n": n})
        stubs = [(x + dx + M5_W // 2, {"p": p, "n": n}[net], pair.manifest["end_y"] + dy)
                 for x, net in pair.manifest["stubs"].values()]
        pairs[node] = (use, stubs)

    # each C1 pair straight down into its gap, one stub of each net to the node's track there, the
    # other on a Metal4 bar to it
    t_lo, t_hi = frame.top_tracks[:2]
    for node, first in TOP_NODES.items():
        c1_drops(block, router, index[first], pairs[node][1], {netlist.NODES[node][0]: t_lo, netlist.NODES[node][1]: t_hi})

    # bottom channel: s1b from Gm2 of section 1 to Gm3's inputs, to section 2's Gm1 and to its
    # pair; out from Gm2 of section 2 to Gm3's inputs and to its pair
    b_hi, b_lo = [y for name, y in zip(BOTTOM_TRACKS, frame.bottom_tracks) if name == "pair"]
    # Gm2's outputs at both ends of its first cell, on wide Metal5 with two cuts a junction, as the
    # pair's stubs
    outputs = {}
    for node, (g2a, first) in (("s1b", ("s1g2a", "s1q")), ("s2b", ("s2g2a", "s2q"))):
        outputs[node] = [router.tap(index[g2a], "left", 0, 0, bridged=True, cuts=2),
                         router.tap(index[g2a], "left", 1, 2, bridged=True, cuts=2),
                         router.tap(index[first], "right", 0, -1, cuts=2),
                         router.tap(index[first], "right", 1, -3, cuts=2)]
    down = {
        "s1b": [router.tap(index["s1g1"], "right", 2, -1), router.tap(index["s1g1"], "right", 3, -2),
                router.tap(index["vc"], "right", 2, -1), router.tap(index["vc"], "right", 3, -2)],
        "s2b": [router.tap(index["s2g1"], "right", 2, -1), router.tap(index["s2g1"], "right", 3, -2)],
    }
    for node in BOTTOM_NODES:
        p, n = netlist.NODES[node]
        drops = down[node] + [(*d, DROP_W) for d in outputs[node] + pairs[node][1]]
        xs = sorted(x for x, *_ in drops)
        gaps = [(b - a, (a + b) // 2) for a, b in zip(xs, xs[1:])]
        _, swap = max(gaps)
        swap -= swap % tech.GRID
        channel_pair(block, router, (b_lo, b_hi), drops, swap, p, n)

    # rails: TopMetal1 and TopMetal2 straps of vtune over the row's upper half and the top channel,
    # of vsl over its lower half and the bottom channel, joined by TopVia2 along their length
    top_frame = min(use.bbox[1] for node, (use, _) in pairs.items() if node in TOP_NODES)
    bottom_frame = max(use.bbox[3] for node, (use, _) in pairs.items() if node in BOTTOM_NODES)
    x0, x1 = row[0], row[2]
    vt_tm1 = (x0, VT_TM1_LOW, x1, top_frame - R("tm1_s"))
    vt_tm2 = (x0, VT_TM2_LOW, x1, top_frame)
    vsl_tm1 = (x0, bottom_frame + R("tm1_s"), x1, VSL_TM1_HIGH)
    vsl_tm2 = (x0, bottom_frame, x1, VSL_TM2_HIGH)
    taps = rail_stacks(block, placed, vt_tm1[3], vsl_tm1[1])
    for tm1, tm2 in ((vt_tm1, vt_tm2), (vsl_tm1, vsl_tm2)):
        block.paint(tech.M6, tm1)
        block.paint(tech.M7, tm2)
        overlap = (x0 + 500, max(tm1[1], tm2[1]) + 500, x1 - 500, min(tm1[3], tm2[3]) - 500)
        block.paint(tech.VIA6, overlap)

    # buses that one block net takes at a cell's two pins: each Gq cell's (and the damping cell's)
    # input and output of one side, each dummy input's two outputs, the vcm cell's four, the dummy
    # output's two inputs
    for q in ("s1q", "s2q"):
        i = index[q]
        x = router.column(i, 0)
        router.stub(i, "right", 1, x)
        router.via4(x, 2 * BUS_PITCH + BUS_H // 2)
        router.vertical(x, BUS_PITCH + BUS_H // 2, 2 * BUS_PITCH + BUS_H // 2, placed[i].end_nets("right")[1])
        x = router.column(i, 1)
        router.stub(i, "right", 0, x)
        router.via4(x, 3 * BUS_PITCH + BUS_H // 2)
        router.vertical(x, BUS_H // 2, 3 * BUS_PITCH + BUS_H // 2, placed[i].end_nets("right")[0])
    i = index["rd"] - 1                      # the replica's mirror image: the gap left of its damping cell
    x = router.column(i, -1)
    router.stub(i + 1, "left", 1, x)
    router.via4(x, 2 * BUS_PITCH + BUS_H // 2)
    router.vertical(x, BUS_PITCH + BUS_H // 2, 2 * BUS_PITCH + BUS_H // 2, placed[i + 1].end_nets("left")[1])
    x = router.column(i, -2)
    router.stub(i + 1, "left", 0, x)
    router.via4(x, 3 * BUS_PITCH + BUS_H // 2)
    router.vertical(x, BUS_H // 2, 3 * BUS_PITCH + BUS_H // 2, placed[i + 1].end_nets("left")[0])
    joins = {"rep_db": router.join(index["rib"], "left", (0, 1), 0),
             "rep_da": router.join(index["rib"], "right", (0, 1), -1),
             "vcm": router.join(index["ro"], "left", (2, 3), 0),
             "vcmi": router.join(index["vc"] - 1, "right", (0, 1, 2, 3), -1)}

    parts = place_parts(block, router, frame, placed, index, pairs, joins, sizes)

    # the replica's pins, straight up from its unit cell's outer end to the top edge; the filter's
    # inputs and outputs on their tracks to the left and right edges
    top_edge = max(use.bbox[3] for use, _ in pairs.values())
    rep_pins = {}
    for j, t in enumerate(range(TRACKS)):
        x, net, y = router.tap(index["rg"], "left", t, j)
        router.vertical(x, y, top_edge - VIA // 2, net)
        rep_pins[net] = (x - M5_W // 2, top_edge - M5_W, x + M5_W // 2, top_edge)
    edge_pins = {}
    for name_, side, tracks, x_edge in (("s1g1", "left", (2, 3), row[0]), ("s2g2b", "right", (0, 1), row[2])):
        cell = placed[index[name_]]
        for t in tracks:
            net = cell.end_nets(side)[t]
            block.paint(tech.M4, track_box(t, cell.bus_end(side), x_edge))
            x0 = x_edge if side == "left" else x_edge - 2 * BUS_H
            edge_pins[net] = track_box(t, x0, x0 + 2 * BUS_H)
    pins = {**{net: (tech.M5, b) for net, b in rep_pins.items()}, **{net: (tech.M4, b) for net, b in edge_pins.items()}}
    pins.update(parts)
    router.taps = taps
    return block, placed, frame, router, pairs, pins, joins


# the power-down path, the vcm switch and keeper

# a part drawn under the name of its schematic subcircuit
PART_NAMES = {"lpf4_keeper": "vcm_keeper"}
PORT_PAD = 600      # a Metal4 landing over a part's Metal3 port (M4.d)


def land(block, x, y, up=0, metal5=True):
    """A part's Metal3 port reached from Metal5 (or from Metal4 alone): via3 and via4 on a Metal4
    pad at (x, y), the pad moved up by `up` (off a part's own Metal4 below the port)."""
    h = PORT_PAD // 2
    block.paint(tech.M4, (x - h, y - h + up, x + h, y + h + up))
    block.paint(tech.VIA3, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    if metal5:
        block.paint(tech.VIA4, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def to_metal1(block, x, y, top=tech.M3):
    """A stack from `top` down to a Metal1 ring at (x, y), with a pad on every metal between."""
    order = [tech.M1, tech.M2, tech.M3, tech.M4, tech.M5]
    vias = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4]
    h = 200
    for k in range(order.index(top)):
        if k:
            block.paint(order[k], (x - h, y - h, x + h, y + h))
        block.paint(vias[k], (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def ring_y(use, side):
    """y of the middle of a cell's guard ring along its top or bottom edge."""
    outer, inner = use.cell.manifest["outer"], use.cell.manifest.get("inner")
    width = inner[1] - outer[1] if inner else 400
    b = use.bbox
    return b[3] - width // 2 if side == "top" else b[1] + width // 2


def centre(b):
    return (b[0] + b[2]) // 2, (b[1] + b[3]) // 2


def down_to_tm1(block, router, x, y_from, tm1_top, net):
    """A Metal5 vertical from y_from down into a TopMetal1 strap whose top edge is tm1_top, and a
    via5 there, TV1.d inside the strap's edge."""
    v5 = R("via5_magic")
    y1 = tm1_top - TM1_ENC
    router.vertical(x, y_from, y1 - v5 // 2, net)
    block.paint(tech.VIA5, (x - v5 // 2, y1 - v5, x + v5 // 2, y1))


def place_parts(block, router, frame, placed, index, pairs, joins, sizes):
    """The vcm switch and the pd buffer beside the replica's pins, the keeper between the first two
    C1 pairs, the hold switches at the outputs' end, all above the top channel; the footer between
    the C2 pairs below the bottom channel. Returns the pins they give: {net: (layer, box)}."""
    from .parts import PARTS
    made = {key: fn(sizes, name=PART_NAMES.get(key, key)) for key, fn in PARTS.items()}
    base = frame.top_strip
    top_frame = min(use.bbox[1] for node, (use, _) in pairs.items() if node in TOP_NODES)
    vt_tm1_top = top_frame - R("tm1_s")
    track = {name: y + BUS_H // 2 for name, y in zip(TOP_TRACKS, frame.top_tracks)}
    top_edge = max(use.bbox[3] for use, _ in pairs.values())
    pins = {}

    # vcm switch: its vcmi port over the vcm cell's join
    switch = made["lpf4_vcm_switch"]
    vcmi_x, _ = joins["vcmi"]
    port_x = centre([b for t, _, b in switch.labels if t == "vcmi"][0])[0]
    tg = block.place(switch, "xsw", vcmi_x - port_x, base, {p: p for p in switch.ports})
    pdbuf = made["lpf4_pdbuf"]
    buf = block.place(pdbuf, "xbuf", tg.bbox[2] + 580, base, {p: p for p in pdbuf.ports})
    port = lambda use, name: centre(use.port(name)[1])

    x, y = port(tg, "vcmi")
    router.vertical(x, 3 * BUS_PITCH + BUS_H // 2, y, "vcmi")
    land(block, x, y)
    # pdb: the switch's and the buffer's to the top channel's pdb track
    for use in (tg, buf):
        x, y = port(use, "pdb")
        land(block, x, y)
        router.vertical(x, y, track["pdb"], "pdb")
        router.via4(x, track["pdb"])
    # vcm: the switch to the vcm track and up to the pin
    x, y = port(tg, "vcm")
    land(block, x, y)
    router.vertical(x, track["vcm"], top_edge - VIA // 2, "vcm")
    router.via4(x, track["vcm"])
    pins["vcm"] = (tech.M5, (x - M5_W // 2, top_edge - M5_W, x + M5_W // 2, top_edge))
    # pd: the buffer's input up to the pin, across to the switch on Metal4 above the switch
    bx, by = port(buf, "pd")
    land(block, bx, by)
    router.vertical(bx, by, top_edge - VIA // 2, "pd")
    pins["pd"] = (tech.M5, (bx - M5_W // 2, top_edge - M5_W, bx + M5_W // 2, top_edge))
    sx, sy = port(tg, "pd")
    land(block, sx, sy, metal5=False)
    jog = buf.bbox[3] + 700
    block.paint(tech.M4, (sx - BUS_H // 2, sy, sx + BUS_H // 2, jog + BUS_H))
    block.paint(tech.M4, (sx - BUS_H // 2, jog, bx + BUS_H // 2, jog + BUS_H))
    router.via4(bx, jog + BUS_H // 2)
    # vdd: the buffer's up to the pin and down to the vdd track
    x, y = port(buf, "vdd")
    land(block, x, y)
    router.vertical(x, track["vdd"], top_edge - VIA // 2, "vdd")
    router.via4(x, track["vdd"])
    pins["vdd"] = (tech.M5, (x - M5_W // 2, top_edge - M5_W, x + M5_W // 2, top_edge))
    vdd_x = x
    # vtune: the switch's PMOS bulk up to the TopMetal2 riser through a stack
    x, y = port(tg, "vtune")
    land(block, x, y)
    v5, v6 = R("via5_magic"), V6
    block.paint(tech.M5, (x - v5 // 2, y - v5 // 2, x + v5 // 2, y + v5 // 2))
    block.paint(tech.VIA5, (x - v5 // 2, y - v5 // 2, x + v5 // 2, y + v5 // 2))
    pad = (x - v6 // 2, y - v5 // 2 - TM1_ENC, x + v6 // 2, y + v5 // 2 + TM1_ENC + 300 + v6)
    block.paint(tech.M6, pad)
    block.paint(tech.VIA6, (pad[0], pad[3] - v6, pad[2], pad[3]))
    riser = (tg.bbox[0] + 900, top_frame, buf.bbox[2] - 300, top_edge)
    block.paint(tech.M7, riser)
    pins["vtune"] = (tech.M7, (riser[0], top_edge - TM2_W, riser[2], top_edge))

    # keeper: centred between the first two C1 pairs
    keeper = made["lpf4_keeper"]     # drawn as vcm_keeper, the schematic's subcircuit
    left = pairs["s1a"][0].bbox[2]
    right = pairs["rep"][0].bbox[0]
    kx = (left + right - keeper.bbox[2]) // 2
    kx -= kx % tech.GRID
    kp = block.place(keeper, "xkp", kx, base, {"out": "vcm", "vt": "vtune", "vdd": "vdd", "vss": "vss"})
    x, y = port(kp, "out")
    land(block, x, y)
    router.vertical(x, track["vcm"], y, "vcm")
    router.via4(x, track["vcm"])
    vcm_xs = [x, port(tg, "vcm")[0], joins["vcm"][0]]
    x, y = port(kp, "vt")
    land(block, x, y)
    down_to_tm1(block, router, x, y, vt_tm1_top, "vtune")
    x, y = port(kp, "vdd")
    land(block, x, y)
    router.vertical(x, track["vdd"], y, "vdd")
    router.via4(x, track["vdd"])
    vdd_xs = [x, vdd_x]
    # the dummy output's inputs up to the vcm track
    x, _ = joins["vcm"]
    router.vertical(x, 3 * BUS_PITCH + BUS_H // 2, track["vcm"], "vcm")
    router.via4(x, track["vcm"])

    # hold switches: beside the last C1 pair, the outputs up from the row's end
    hold = made["lpf4_hold"]
    hx = pairs["s2a"][0].bbox[2] + 800
    hd = block.place(hold, "xhold", hx, base, {p: p for p in hold.ports})
    if hd.bbox[2] > frame.row[2]:
        raise RuleError(f"lpf4: the hold switches end at {hd.bbox[2]}, past the row's end {frame.row[2]}")
    end = placed[index["s2g2b"]].bus_end("right")
    turn = hd.bbox[3] + 500
    for k, (net, t) in enumerate((("outn", 1), ("outp", 0))):
        vx = end + 500 + k * TAP_PITCH
        router.via4(vx, t * BUS_PITCH + BUS_H // 2)
        px, py = port(hd, net)
        land(block, px, py)
        ty = turn + k * (M5_W + 500)
        router.vertical(vx, t * BUS_PITCH + BUS_H // 2, ty, net)
        block.paint(tech.M5, (px - M5_W // 2, ty - M5_W // 2, vx + M5_W // 2, ty + M5_W // 2))
        router.vertical(px, py, ty, net)
    x, y = port(hd, "pdb")
    land(block, x, y)
    router.vertical(x, track["pdb"], y, "pdb")
    router.via4(x, track["pdb"])
    pdb_xs = [port(tg, "pdb")[0], port(buf, "pdb")[0], x]
    x, y = port(hd, "vtune")
    land(block, x, y)
    down_to_tm1(block, router, x, y, vt_tm1_top, "vtune")

    # vss by metal: the keeper's and the buffer's NMOS sources to the rings of the cells below them,
    # and the row's rings to the footer's vss strap (a source fed only through the substrate is open)
    for use, cell in ((kp, "rib"), (buf, "vc")):
        x, y = port(use, "vss")
        target = ring_y(placed[index[cell]].inst, "top")
        block.paint(tech.M3, (x - M5_W // 2, target - M5_W // 2, x + M5_W // 2, y))
        to_metal1(block, x, target)

    # top channel: the single nets' tracks
    for net, xs in (("vcm", vcm_xs), ("vdd", vdd_xs)):
        y = track[net] - BUS_H // 2
        block.paint(tech.M4, (min(xs) - VIA, y, max(xs) + VIA, y + BUS_H))

    # pdb down through the row, beside the vcm cell, to the footer
    footer = made["lpf4_footer"]
    c2_left = pairs["s1b"][0].bbox[2]
    c2_right = pairs["s2b"][0].bbox[0]
    fx = (c2_left + c2_right - footer.bbox[2]) // 2
    fx -= fx % tech.GRID
    # on the block's lower edge, where its vss pin is, or below the C2 pairs if it is taller
    fy = min(frame.bottom_strip - footer.bbox[3],
             min(use.bbox[1] for node, (use, _) in pairs.items() if node in BOTTOM_NODES))
    ft = block.place(footer, "xfooter", fx, fy, {"vsl": "vsl", "pdb": "pdb", "vss": "vss"})
    down_x = router.column(index["vc"], 2)
    bottom_pdb = frame.bottom_tracks[BOTTOM_TRACKS.index("pdb")] + BUS_H // 2
    router.vertical(down_x, bottom_pdb, track["pdb"], "pdb")
    router.via4(down_x, track["pdb"])
    router.via4(down_x, bottom_pdb)
    x, y = port(ft, "pdb")
    land(block, x, y, up=200)
    router.vertical(x, y, bottom_pdb, "pdb")
    router.via4(x, bottom_pdb)
    pdb_xs.append(down_x)
    y = track["pdb"] - BUS_H // 2
    block.paint(tech.M4, (min(pdb_xs) - VIA, y, max(pdb_xs) + VIA, y + BUS_H))
    block.paint(tech.M4, (min(x, down_x) - VIA, bottom_pdb - BUS_H // 2, max(x, down_x) + VIA, bottom_pdb + BUS_H // 2))

    # vsl: TopMetal1 and TopMetal2 over the footer, TopVia1 on its vsl straps
    straps = footer.manifest["straps"]
    fb = ft.bbox
    # one TopMetal stripe over each vsl strap: a plate over the whole footer would need slits (Slt.c)
    vss_pin = None
    for net, b in straps:
        b = shift(b, ft.dx, ft.dy)
        if net == "vsl":
            stripe = (b[0] - 800, fb[1] + 700, b[2] + 800, frame.bottom_strip + 2000)
            block.paint(tech.M6, stripe)
            block.paint(tech.M7, stripe)
            block.paint(tech.VIA6, (stripe[0] + 500, stripe[1] + 500, stripe[2] - 500, frame.bottom_strip + 1500))
            block.paint(tech.VIA5, (b[0] + 400, b[1] + 400, b[2] - 400, b[3] - 400))
        elif vss_pin is None:
            block.paint(tech.M5, (b[0], fb[1], b[2], b[1] + 100))
            vss_pin = (b[0], fb[1], b[2], fb[1] + M5_W)
    pins["vss"] = (tech.M5, vss_pin)
    rd = placed[index["rd"]].inst
    rd_x = (rd.bbox[0] + rd.bbox[2]) // 2
    vss_straps = sorted((abs((b[0] + b[2]) // 2 + ft.dx - rd_x), shift(b, ft.dx, ft.dy)) for net, b in straps if net == "vss")
    for _, b in vss_straps:
        x = (b[0] + b[2]) // 2
        try:
            router.vertical(x, b[3] - 1000, ring_y(rd, "bottom"), "vss")
        except RuleError:
            continue
        to_metal1(block, x, ring_y(rd, "bottom"), top=tech.M5)
        break
    else:
        raise RuleError("lpf4: no vss strap of the footer reaches the row's rings")
    return pins


def lpf4(name="lpf4", sizes=None):
    """The filter's layout as one cell: lpf4_layout's block with a label on each of the 13 ports
    (netlist.PORTS), every one on the block's edge."""
    block, placed, frame, router, pairs, pins, joins = lpf4_layout(name, sizes)
    missing = [p for p in netlist.PORTS if p not in pins]
    if missing:
        raise RuleError(f"{name}: no pin drawn for {', '.join(missing)}")
    for net in netlist.PORTS:
        layer, b = pins[net]
        block.labels.append((net, layer, b))
    x0, y0, x1, y1 = block_bbox = _bbox(block)
    off = [net for net, (_, b) in pins.items() if not (b[0] == x0 or b[2] == x1 or b[1] == y0 or b[3] == y1)]
    if off:
        raise RuleError(f"{name}: the pins of {', '.join(off)} are not on the block's edge {block_bbox}")
    cells = {}
    for inst in block.instances:
        for cell in inst.cell.cells():
            cells[cell.name] = cell
    arrays = {f"{i.name}/{a.name}": {"cell": a.cell.name, "rows": a.cell.manifest["rows"], "cols": a.cell.manifest["cols"],
                                      "dummy_ring": a.cell.manifest["dummy_ring"]}
              for i in block.instances if i.cell.kind == "cap_pair" for a in i.cell.instances if a.cell.kind == "cmim_array"}
    rows = sum(i.cell.manifest["rows"] for i in block.instances if i.cell.kind != "cap_pair")
    manifest = {"kind": "lpf4", "ring": "ptap", "rows": rows, "dummies_per_row": [2] * rows,
                "cells": sorted({inst.cell.name for inst in block.instances}),
                "instances": {inst.name: inst.cell.name for inst in block.instances},
                "mim_arrays": arrays,
                "row": [c.inst.name for c in placed], "area_um2": (x1 - x0) * (y1 - y0) / 1e6,
                "rail_taps": router.taps, "footer": [i.bbox for i in block.instances if i.name == "xfooter"][0]}
    spice = block.spice(netlist.PORTS, comment=f"{name}: written by euclay.blocks.lpf4.layout (the layout's own view; "
                        "the schematic is xschem/lpf4.sch)")
    return block.primitive("lpf4", {}, netlist.PORTS, manifest, spice)


def _bbox(block):
    boxes = [b for _, b in block.shapes] + [i.bbox for i in block.instances]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def cells(sizes=None):
    """Every cell lpf4 places, by name, each as the block draws it: the Gm cell variants, the parts
    and each node's MIM array. {name: function of no arguments}."""
    from .parts import PARTS
    sizes = sizes or load_sizes()
    out = {name: (lambda key=key, name=name: gm_cell(name, sizes["cells"][key]))
           for key, name in netlist.CELLS.items() if key != "gm"}
    out.update({PART_NAMES.get(key, key): (lambda fn=fn, key=key: fn(sizes, name=PART_NAMES.get(key, key)))
                for key, fn in PARTS.items()})
    for node in list(TOP_NODES) + list(BOTTOM_NODES):
        out[f"lpf4_c_{node}_mim"] = lambda node=node: node_mim(f"lpf4_c_{node}_mim", node, sizes)
    return out


def node_mim(name, node, sizes):
    """One MIM of a node: its units in a ring of dummies, at the sizes table's unit and count."""
    entry = sizes["node"][node]
    unit, units = entry["mim_unit_um"], entry["mim_units"]
    return cmim_array(name, unit, unit, units, units, dummy_ring=True)
