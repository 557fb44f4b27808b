"""MOS row primitive: fingers of one device type on shared diffusion, its body tie, straps, buses and gate contacts."""

from .. import tech
from ..primitive import Primitive, RuleError, check_name
from ..spice import mos, subckt

R = tech.rule
CO, CG, CE = R("cont"), R("cont_gate_s"), R("cont_act_enc")
COL = 2 * CG + CO                     # source/drain column between two gates: 380
OUTER = CG + CO + CE                  # contacted diffusion beyond a dummy gate: 340
STRAP = CO + 2 * R("m1_endcap")       # Metal1 over a contact column or a poly contact: 260
PAD = CO + 2 * R("cont_poly_enc")     # poly under a poly contact: 300
VIA = R("via_magic")
BAR_END = VIA // 2 + R("m1_endcap")   # a gate bar or bus beyond the last via's centre: 150
BAR_INSET = (STRAP - VIA) // 2
JUMPER = 300                          # Metal3 jumper: M3.c1 beside its Via2s
MIN_W = CO + 2 * CE
TIE_W = CO + 2 * CE
M1_MIN = -(-R("m1_area") // STRAP // tech.GRID) * tech.GRID    # a bar this long meets M1.d: 350
M2_MIN = -(-R("mx_area") // STRAP // tech.GRID) * tech.GRID    # a bus this long meets M2.d: 555

# y levels above the diffusion's gate-side edge (the edge at W before a flip)
STRAP_TOP = -CE + R("m1_endcap")                  # -20
BAR_LO = STRAP_TOP + R("m1_s")                    # gate bar, gate bus: 160
BAR_HI = BAR_LO + STRAP                           # 420
PCONT_LO = BAR_LO + R("m1_endcap")                # 210, Cnt.e from the diffusion
PAD_LO, PAD_HI = PCONT_LO - R("cont_poly_enc"), PCONT_LO + CO + R("cont_poly_enc")   # 140, 440

# The tap keeps pSD.i/pSD.j (0.30 um) from the channel, with the 30 nm of pSD that Magic draws
# around a substrate tap and a margin for the n-well tap.
TIE_GAP = 400

KINDS = {"nmos": (tech.NDIFF, tech.NDIFFC, tech.PTAP, tech.PTAPC),
         "pmos": (tech.PDIFF, tech.PDIFFC, tech.NTAP, tech.NTAPC)}


def _snap_down(nm):
    return (nm // tech.GRID) * tech.GRID


def _fingers(fingers, even=False, why=""):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1 or (even and fingers % 2):
        want = "an even count of 2 or more" if even else "a count of 1 or more"
        raise RuleError(f"fingers = {fingers!r}: {want}{why}")
    return fingers


def alternating(outer, inner, fingers):
    """Column nets outer, inner, outer, ... of one device whose outer net (its source) ends the row
    on both sides, so that rows and neighbours can share it."""
    _fingers(fingers, even=True, why=" (the outer net on both ends of the row)")
    return [outer if k % 2 == 0 else inner for k in range(fingers + 1)]


def stacked(top, middle, bottom, fingers):
    """Column nets of two devices in series on one row, top, middle, bottom, middle, top, ...: each
    middle column is shared by one finger of each device, so every middle column is contacted.
    fingers counts the gates, half of them each device's."""
    _fingers(fingers, even=True, why=" (one finger of each stacked device a pair)")
    cycle = [top, middle, bottom, middle]
    return [cycle[k % 4] for k in range(fingers + 1)]


def _stretch(x0, x1, least, left, right, what):
    """(x0, x1) lengthened to least, towards the free sides (left, right) only."""
    need = least - (x1 - x0)
    if need <= 0:
        return x0, x1
    if not (left or right):
        raise RuleError(f"{what} is {x1 - x0} nm long between two other gate nets: no room for the "
                        f"{least} nm that its area needs (SG13G2 Layout Rules §5.16, §5.17)")
    if left and right:
        half = -(-need // 2 // tech.GRID) * tech.GRID
        return x0 - half, x0 - half + least
    return (x1 - least, x1) if left else (x0, x0 + least)


def _devices(columns, gates, body):
    """Fingers grouped into devices by gate net and the unordered pair of their column nets."""
    groups = {}
    for k, g in enumerate(gates):
        s, d = columns[k], columns[k + 1]
        key = (frozenset((s, d)), g)
        if key not in groups:
            groups[key] = {"d": d, "g": g, "s": s, "b": body, "fingers": 0}
        groups[key]["fingers"] += 1
    return list(groups.values())


def mos_row(name, kind, w_um, l_um, columns, gates, body, dummies=(None, None), buses=None,
            bus_w_um=0.26, dummy_l_um=None, flip=False):
    """One row of kind ("nmos" or "pmos") fingers of width w_um and length l_um on one diffusion.

    columns holds a net per source/drain column (fingers + 1), gates a net per gate or one net for
    all, body the net of the tap strip (and of the n-well for pmos). A dummy gate ends the row on
    each side, with a contacted column beyond it; gate and column are on the adjacent column's net.
    dummies names those nets (None takes the adjacent column's) only to have them checked, because
    signoff's LVS drops a dummy only where its gate, source and drain are one net.

    Before a flip, from the bottom: the tap strip, the Metal2 tracks (buses: a net per track,
    bottom to top, each across the whole row, over the diffusion where it is wide enough), the
    diffusion with a Metal1 strap on every column and a Via1 wherever a strap crosses a track of its
    net, then the gate row (a poly contact on every gate, a Metal1 bar and a Metal2 bus on each run
    of gates of one net). Columns on the body net are strapped down to the tap; a gate net that is
    also a column net is joined to its track by a Metal3 jumper. flip mirrors the row about y = 0,
    so that two rows can face each other. Origin: the diffusion's left end and its edge away from
    the gates."""
    if kind not in KINDS:
        raise RuleError(f"kind = {kind!r}: a row is 'nmos' or 'pmos'")
    W = tech.um_to_nm(w_um, "w_um")
    L = tech.um_to_nm(l_um, "l_um")
    Ld = L if dummy_l_um is None else tech.um_to_nm(dummy_l_um, "dummy_l_um")
    for what, v in (("l_um", L), ("dummy_l_um", Ld)):
        if v < R("gate_l_min"):
            raise RuleError(f"{what} = {v / 1000} um is under {R('gate_l_min') / 1000} um "
                            f"(SG13G2 Layout Rules {tech.RULES['gate_l_min'][1]})")
    if W < MIN_W:
        raise RuleError(f"w_um = {W / 1000} um is under {MIN_W / 1000} um: a contacted finger needs "
                        f"Cnt.a + 2 Cnt.c (SG13G2 Layout Rules §5.14)")
    bus_w = tech.um_to_nm(bus_w_um, "bus_w_um")
    if bus_w < VIA:
        raise RuleError(f"bus_w_um = {bus_w / 1000} um is under {VIA / 1000} um: a track holds a Via1 "
                        f"(V1.a + 2 M2.c, SG13G2 Layout Rules §5.19)")
    if not isinstance(columns, (list, tuple)) or len(columns) < 2:
        raise RuleError(f"columns = {columns!r}: a row needs a net per column, two or more")
    fingers = len(columns) - 1
    columns = [check_name(c, f"columns[{k}]") for k, c in enumerate(columns)]
    if isinstance(gates, str):
        gates = [gates] * fingers
    if not isinstance(gates, (list, tuple)) or len(gates) != fingers:
        raise RuleError(f"gates: {len(gates) if isinstance(gates, (list, tuple)) else gates!r} nets "
                        f"for {fingers} fingers")
    gates = [check_name(g, f"gates[{k}]") for k, g in enumerate(gates)]
    body = check_name(body, "body")
    for k in range(fingers):
        if columns[k] == columns[k + 1]:
            raise RuleError(f"finger {k + 1} has {columns[k]} on both sides: a shorted finger is no device")
    runs = []   # (net, first finger, last finger)
    for k, g in enumerate(gates):
        if runs and runs[-1][0] == g:
            runs[-1][2] = k
        else:
            if any(r[0] == g for r in runs):
                raise RuleError(f"gate net {g} is split into two runs: the gates of a net must be neighbours")
            runs.append([g, k, k])
    sd_nets = list(dict.fromkeys(columns))
    if body in gates and body not in sd_nets:
        raise RuleError(f"body {body} is a gate net but no column net: the row joins its tap to no gate bus")
    if buses is None:
        buses = list(sd_nets)
    buses = [check_name(b, f"buses[{k}]") for k, b in enumerate(buses)]
    unknown = [b for b in buses if b not in sd_nets]
    lacking = [n for n in sd_nets if n not in buses]
    if unknown or lacking:
        raise RuleError(f"buses {buses}: " + "; ".join(
            ([f"{', '.join(unknown)} on no column"] if unknown else [])
            + ([f"no track for {', '.join(lacking)}"] if lacking else [])))
    if not isinstance(dummies, (list, tuple)) or len(dummies) != 2:
        raise RuleError(f"dummies = {dummies!r}: a net or None for each end")
    dummy_nets = []
    for side, net, col in (("left", dummies[0], columns[0]), ("right", dummies[1], columns[-1])):
        net = col if net is None else check_name(net, f"dummies ({side})")
        if net != col:
            raise RuleError(f"the {side} dummy on {net}: a dummy takes the adjacent column's net ({col}), "
                            "or it is a device between the two")
        dummy_nets.append(net)

    diff, diffc, tap, tapc = KINDS[kind]
    shapes = []

    def add(layer, x0, y0, x1, y1):
        shapes.append((layer, (x0, y0, x1, y1)))

    # along x: outer column, dummy, (column, gate) ..., column, dummy, outer column
    col_x, gate_x = [], []
    x = OUTER
    dummy_x = [x]
    x += Ld
    for k in range(fingers):
        col_x.append(x + COL // 2)
        x += COL
        gate_x.append(x)
        x += L
    col_x.append(x + COL // 2)
    x += COL
    dummy_x.append(x)
    x += Ld + OUTER
    X = x
    outer_x = [CE + CO // 2, X - CE - CO // 2]

    def contact_x(gx, length):
        return gx + _snap_down((length - CO) // 2)

    # tracks, straps, tie
    space = R("mx_s_wide") if bus_w > 390 else R("mx_s")
    n = len(buses)
    tracks = []
    for k, net in enumerate(buses):
        y1 = W + BAR_LO - space - (n - 1 - k) * (bus_w + space)
        tracks.append((net, (y1 - bus_w, y1)))
    band_lo = tracks[0][1][0]
    strap_lo = min(CE, band_lo) - R("m1_endcap")
    tie_hi = min(-TIE_GAP, strap_lo - R("m1_s"))
    tie_lo = tie_hi - TIE_W
    top = W + STRAP_TOP

    add(diff, 0, 0, X, W)
    every_col = list(zip(col_x, columns)) + [(outer_x[0], columns[0]), (outer_x[1], columns[-1])]
    inset = min(R("m1_endcap"), _snap_down((bus_w - VIA) // 2))
    for cx, net in every_col:
        add(diffc, cx - CO // 2, CE, cx + CO // 2, W - CE)
        lo = tie_lo if net == body else strap_lo
        add(tech.M1, cx - STRAP // 2, lo, cx + STRAP // 2, top)
        for tnet, (y0, y1) in tracks:
            if tnet == net:
                add(tech.VIA1, cx - VIA // 2, y0 + inset, cx + VIA // 2, y1 - inset)
    for tnet, (y0, y1) in tracks:
        add(tech.M2, 0, y0, X, y1)
    add(tap, 0, tie_lo, X, tie_hi)
    add(tapc, CE, tie_lo + CE, X - CE, tie_hi - CE)
    add(tech.M1, 0, tie_lo, X, tie_hi)
    well = None
    if kind == "pmos":
        well = (-R("nw_enc_pact"), tie_lo - R("nw_enc_ntap"), X + R("nw_enc_pact"), W + R("nw_enc_pact"))
        add(tech.NWELL, *well)

    # gates, their contacts, bars and buses
    def gate(gx, length):
        pw = max(PAD, length)
        px0 = gx + _snap_down((length - pw) // 2)
        cx0 = contact_x(gx, length)
        add(tech.POLY, gx, -R("poly_ext"), gx + length, W + PAD_LO)
        add(tech.POLY, px0, W + PAD_LO, px0 + pw, W + PAD_HI)
        add(tech.POLYC, cx0, W + PCONT_LO, cx0 + CO, W + PCONT_LO + CO)
        return cx0 + CO // 2

    gate_cc = [gate(gx, L) for gx in gate_x]
    dummy_cc = [gate(dx, Ld) for dx in dummy_x]
    bar = (W + BAR_LO, W + BAR_HI)
    segments = {}
    for index, (net, first, last) in enumerate(runs):
        x0, x1 = gate_cc[first] - BAR_END, gate_cc[last] + BAR_END
        free = (index == 0, index == len(runs) - 1)
        m1 = _stretch(x0, x1, M1_MIN, *free, f"the Metal1 bar of gate net {net}")
        m2 = _stretch(x0, x1, M2_MIN, *free, f"the Metal2 bus of gate net {net}")
        add(tech.M1, m1[0], bar[0], m1[1], bar[1])
        add(tech.M2, m2[0], bar[0], m2[1], bar[1])
        segments[net] = (m2[0], bar[0], m2[1], bar[1])
        for k in range(first, last + 1):
            add(tech.VIA1, gate_cc[k] - VIA // 2, bar[0] + BAR_INSET, gate_cc[k] + VIA // 2, bar[1] - BAR_INSET)
    # each dummy's contact joined to the strap of the diffusion beyond it
    for cc, ox in zip(dummy_cc, outer_x):
        x0, x1 = min(cc - STRAP // 2, ox - STRAP // 2), max(cc + STRAP // 2, ox + STRAP // 2)
        add(tech.M1, x0, bar[0], x1, bar[1])
        add(tech.M1, ox - STRAP // 2, top - 10, ox + STRAP // 2, bar[1])
    jumpers = []
    for net, first, last in runs:
        if net not in sd_nets:
            continue
        cx = gate_cc[first]
        y0, y1 = [t for t in tracks if t[0] == net][-1][1]
        ym = (y0 + y1) // 2
        add(tech.VIA2, cx - VIA // 2, ym - VIA // 2, cx + VIA // 2, ym + VIA // 2)
        add(tech.VIA2, cx - VIA // 2, bar[0] + BAR_INSET, cx + VIA // 2, bar[1] - BAR_INSET)
        jumper = (cx - JUMPER // 2, ym - JUMPER // 2, cx + JUMPER // 2, bar[1])
        add(tech.M3, *jumper)
        jumpers.append(jumper)

    labels = []
    for net in sd_nets:
        y0, y1 = [t for t in tracks if t[0] == net][0][1]
        labels.append((net, tech.M2, (0, y0, X, y1)))
    for net, _, _ in runs:
        if net not in sd_nets:
            labels.append((net, tech.M2, segments[net]))
    if body not in sd_nets:
        labels.append((body, tech.M1, (0, tie_lo, X, tie_hi)))
    ports = [lab[0] for lab in labels]

    flipped = (lambda b: (b[0], -b[3], b[2], -b[1])) if flip else (lambda b: tuple(b))
    shapes = [(layer, flipped(b)) for layer, b in shapes]
    labels = [(net, layer, flipped(b)) for net, layer, b in labels]
    span = (lambda y0, y1: (-y1, -y0)) if flip else (lambda y0, y1: (y0, y1))

    devices = _devices(columns, gates, body)
    model = tech.MODELS[kind]
    lines = [mos(f"M{k}", kind[0], d["d"], d["g"], d["s"], d["b"], d["fingers"] * W, L, d["fingers"])
             for k, d in enumerate(devices, start=1)]
    spice = subckt(name, ports, lines, f"{name}: {kind} row, written by euclay.prims.mos_row")
    manifest = {"kind": "mos_row", "device": kind, "model": model, "rows": 1, "dummies_per_row": [2],
                "ring": None, "flip": bool(flip), "fingers": fingers, "w_nm": W, "l_nm": L, "dummy_l_nm": Ld,
                "columns": list(columns), "gates": list(gates), "body": body, "dummies": dummy_nets,
                "devices": [dict(d, model=model, w_nm=d["fingers"] * W, l_nm=L) for d in devices],
                "column_x": col_x, "outer_x": outer_x, "gate_x": gate_cc, "dummy_x": dummy_cc,
                "tracks": [(net, span(y0, y1)) for net, (y0, y1) in tracks],
                "gate_bar": span(*bar), "gate_buses": {net: flipped(b) for net, b in segments.items()},
                "tie": flipped((0, tie_lo, X, tie_hi)), "well": flipped(well) if well else None,
                "diffusion": flipped((0, 0, X, W)), "jumpers": [flipped(b) for b in jumpers], "length": X}
    params = {"kind": kind, "w_um": w_um, "l_um": l_um, "columns": list(columns), "gates": list(gates),
              "body": body, "dummies": list(dummies), "buses": list(buses), "bus_w_um": bus_w_um,
              "dummy_l_um": dummy_l_um, "flip": bool(flip)}
    return Primitive(name, "mos_row", params, shapes, labels, spice, ports, manifest)
