"""Inverter array primitive: a row of CMOS inverters on shared diffusion, a dummy gate at each end of each row."""

from .. import tech
from ..primitive import Primitive, RuleError
from ..spice import mos, subckt

R = tech.rule
CO, CG, CE = R("cont"), R("cont_gate_s"), R("cont_act_enc")
COL = 2 * CG + CO                     # source/drain column between two gates: 380
PAD = CO + 2 * R("cont_poly_enc")     # poly pad under a poly contact: 300
COL_GATE = PAD + R("poly_s")          # a source column that also holds the next gate's pad: 480
OUTER = CG + CO + CE                  # diffusion beyond a dummy gate, contacted: 340
STRIPE = CO + 2 * 50                  # Metal1 over a contact column, 50 nm each side: 260
MID = 700                             # NMOS-to-PMOS channel: n-well rules need 620; 700 keeps Metal1 ends 220 apart
M2PIN_W = 200                         # Metal2 pin width: a Via1 (Magic's 200 nm via region) wide
M2PIN_H = 800                         # Metal2 pin height, so a one-drain pin has area >= M2.d (0.144 um2)


def _per_inverter(value, n, what, noun="widths"):
    """One value for all n inverters, or a list of n: in nm on the grid; a list's items are named what[k]."""
    if isinstance(value, (list, tuple)):
        if len(value) != n:
            raise RuleError(f"{what} has {len(value)} {noun} for {n} inverters")
        return [tech.um_to_nm(v, f"{what}[{k}]") for k, v in enumerate(value, start=1)]
    return [tech.um_to_nm(value, what)] * n


def _snap_down(nm):
    """nm rounded down to the grid (offsets that centre a contact or pad on an odd-multiple length)."""
    return (nm // tech.GRID) * tech.GRID


def inverter_array(name, l_um, wn_um, wp_um, fingers, vt_rail_um=None):
    """fingers: one even finger count per inverter, so that both outer columns are sources that
    neighbours share; l_um (gate length), wn_um, wp_um (finger widths): one value for all, or one
    per inverter. From the bottom: a ptap strip on vss, the vsl rail, the NMOS row, the middle
    channel (gate contacts, drain straps, Metal2 pins), the PMOS row in the n-well, the vt rail over
    an n-well tie. The NMOS diffusions share their top edge and the PMOS ones their bottom edge, and
    a width step falls in the middle of a shared source column, so widths can be trimmed in 5 nm
    steps. Each dummy gate takes the length of its neighbour and is shorted to vsl or vt with the
    diffusion beyond it. vt_rail_um, where given, raises the vt rail (and the n-well tie above it)
    to at least that height over the NMOS diffusions' top edge, leaving room between the PMOS row
    and the rail for wiring above the devices. Ports: in1..inN out1..outN vt vsl vss."""
    if not fingers:
        raise RuleError("fingers is empty: an inverter array needs at least one inverter")
    for k, nf in enumerate(fingers, start=1):
        if not isinstance(nf, int) or isinstance(nf, bool) or nf < 2 or nf % 2:
            raise RuleError(f"fingers[{k}] = {nf}: each inverter needs an even finger count >= 2 (sources on both sides)")
    n = len(fingers)
    Ls = _per_inverter(l_um, n, "l_um", "lengths")
    wns = _per_inverter(wn_um, n, "wn_um")
    wps = _per_inverter(wp_um, n, "wp_um")
    listed = lambda what, value, k: f"{what}[{k}]" if isinstance(value, (list, tuple)) else what
    for k, L in enumerate(Ls, start=1):
        if L < R("gate_l_min"):
            raise RuleError(f"{listed('l_um', l_um, k)} = {L / 1000} um is under {R('gate_l_min') / 1000} um "
                            f"(SG13G2 Layout Rules {tech.RULES['gate_l_min'][1]})")
    wmin = CO + 2 * CE
    for what, value, ws in (("wn_um", wn_um, wns), ("wp_um", wp_um, wps)):
        for k, w in enumerate(ws, start=1):
            if w < wmin:
                raise RuleError(f"{listed(what, value, k)} = {w / 1000} um is under {wmin / 1000} um: "
                                "a contacted finger needs Cnt.a + 2 Cnt.c")

    shapes, labels = [], []

    def add(layer, x0, y0, x1, y1):
        shapes.append((layer, (x0, y0, x1, y1)))

    # y levels: NMOS diffusions hang below 0, PMOS diffusions stand on MID
    WN, WP = max(wns), max(wps)
    if vt_rail_um is not None:
        WP = max(WP, tech.um_to_nm(vt_rail_um, "vt_rail_um") - MID - 220)
    ymid = MID // 2
    # columns along x: (kind, x0, width, owners); gates: (x0, owner, k, length) owner = index or
    # 'dummy', k the inverter whose length the gate has (a dummy's neighbour)
    cols, gates = [], []
    x = 0
    cols.append(("outer", x, OUTER, (0,))); x += OUTER
    gates.append((x, "dummy", 0, Ls[0])); x += Ls[0]
    for k, nf in enumerate(fingers):
        cols.append(("S", x, COL_GATE, (k - 1, k) if k else (k,))); x += COL_GATE
        for f in range(nf):
            gates.append((x, k, k, Ls[k])); x += Ls[k]
            if f == nf - 1:
                break
            cols.append(("D" if f % 2 == 0 else "S", x, COL, (k,))); x += COL
    cols.append(("S", x, COL, (n - 1,))); x += COL
    gates.append((x, "dummy", n - 1, Ls[n - 1])); x += Ls[n - 1]
    cols.append(("outer", x, OUTER, (n - 1,))); x += OUTER
    xr = x

    # diffusion: each inverter from the middle of its left shared column to the middle of its right one
    bounds = [0] + [c[1] + c[2] // 2 for c in cols if c[0] == "S" and len(c[3]) == 2] + [xr]
    for k in range(n):
        add(tech.NDIFF, bounds[k], -wns[k], bounds[k + 1], 0)
        add(tech.PDIFF, bounds[k], MID, bounds[k + 1], MID + wps[k])
    rail_n = (-WN - 620, -WN - 220)       # vsl rail
    rail_p = (MID + WP + 220, MID + WP + 880)   # vt rail (over the n-well tie)
    drains = {k: [] for k in range(n)}
    pads = {}
    for kind, x0, w, owners in cols:
        cx = x0 + w // 2
        if kind == "S" and w == COL_GATE:
            pads[owners[-1]] = x0 + R("poly_s") + PAD // 2   # the gate pad, 180 from the previous gate
        if kind == "outer":   # the contact sits at Cnt.f from the dummy gate, Cnt.c inside the diffusion's end
            cx = x0 + CE + CO // 2 if x0 == 0 else x0 + w - CE - CO // 2
        wn_c, wp_c = min(wns[k] for k in owners), min(wps[k] for k in owners)
        c0, c1 = cx - CO // 2, cx + CO // 2
        add(tech.NDIFFC, c0, -wn_c + CE, c1, -CE)
        add(tech.PDIFFC, c0, MID + CE, c1, MID + wp_c - CE)
        s0, s1 = cx - STRIPE // 2, cx + STRIPE // 2
        if kind == "D":
            add(tech.M1, s0, -wn_c + CE - 50, s1, MID + wp_c - CE + 50)
            drains[owners[0]].append(cx)
        else:
            add(tech.M1, s0, rail_n[1] - 10, s1, -CE + 50)
            add(tech.M1, s0, MID + CE - 50, s1, rail_p[0] + 10)
    # gates
    pad_lo = (-WN - 520, -WN - 220)
    pad_hi = (MID + WP + 220, MID + WP + 520)
    dummies = 0
    for gx, owner, k, L in gates:
        if owner == "dummy":
            # pad and contact centred on the gate, offsets rounded down to the grid together, so that
            # the pad encloses the contact by Cnt.d on both sides whatever the length
            pw = max(PAD, L)
            px0 = gx + _snap_down((L - pw) // 2)
            cx0 = gx + _snap_down((L - CO) // 2)
            add(tech.POLY, gx, pad_lo[1], gx + L, R("poly_ext"))
            add(tech.POLY, px0, pad_lo[0], px0 + pw, pad_lo[1])
            add(tech.POLYC, cx0, pad_lo[0] + 70, cx0 + CO, pad_lo[1] - 70)
            add(tech.POLY, gx, MID - R("poly_ext"), gx + L, pad_hi[0])
            add(tech.POLY, px0, pad_hi[0], px0 + pw, pad_hi[1])
            add(tech.POLYC, cx0, pad_hi[0] + 70, cx0 + CO, pad_hi[1] - 70)
            dummies += 1
        else:
            add(tech.POLY, gx, -wns[k] - R("poly_ext"), gx + L, MID + wps[k] + R("poly_ext"))
    # gate bars, poly contacts, Metal1/Via1/Metal2 pins
    bar = (200, 500)
    for k in range(n):
        own = [gx for gx, owner, _, _ in gates if owner == k]
        cx = pads[k]
        add(tech.POLY, cx - PAD // 2, bar[0], max(own) + Ls[k], bar[1])
        add(tech.POLYC, cx - CO // 2, bar[0] + 70, cx + CO // 2, bar[1] - 70)
        add(tech.M1, cx - 150, bar[0], cx + 150, bar[1])
        add(tech.VIA1, cx - 100, ymid - 100, cx + 100, ymid + 100)
        add(tech.M2, cx - M2PIN_W // 2, ymid - M2PIN_H // 2, cx + M2PIN_W // 2, ymid + M2PIN_H // 2)
        for dx in drains[k]:
            add(tech.VIA1, dx - 100, ymid - 100, dx + 100, ymid + 100)
        d0, d1 = min(drains[k]) - M2PIN_W // 2, max(drains[k]) + M2PIN_W // 2
        add(tech.M2, d0, ymid - M2PIN_H // 2, d1, ymid + M2PIN_H // 2)
    # rails, n-well tie, substrate tie
    add(tech.M1, -200, rail_n[0], xr + 200, rail_n[1])
    add(tech.M1, -200, rail_p[0], xr + 200, rail_p[1])
    ntap = (MID + WP + 600, MID + WP + 900)
    add(tech.NTAP, -70, ntap[0], xr + 70, ntap[1])
    add(tech.NTAPC, -70 + CE, ntap[0] + CE, xr + 70 - CE, ntap[1] - CE)
    nw = (-R("nw_enc_pact"), MID - R("nw_enc_pact"), xr + R("nw_enc_pact"), ntap[1] + R("nw_enc_ntap"))
    add(tech.NWELL, *nw)
    ptap = (-WN - 1200, -WN - 900)
    add(tech.PTAP, -70, ptap[0], xr + 70, ptap[1])
    add(tech.PTAPC, -70 + CE, ptap[0] + CE, xr + 70 - CE, ptap[1] - CE)
    add(tech.M1, -200, ptap[0] + 20, xr + 200, ptap[1] - 20)

    ins = [f"in{k + 1}" for k in range(n)]
    outs = [f"out{k + 1}" for k in range(n)]
    for k in range(n):
        cx = pads[k]
        labels.append((ins[k], tech.M2, (cx - M2PIN_W // 2, ymid - M2PIN_H // 2, cx + M2PIN_W // 2, ymid + M2PIN_H // 2)))
    for k in range(n):
        d0, d1 = min(drains[k]) - M2PIN_W // 2, max(drains[k]) + M2PIN_W // 2
        labels.append((outs[k], tech.M2, (d0, ymid - M2PIN_H // 2, d1, ymid + M2PIN_H // 2)))
    labels.append(("vt", tech.M1, (-200, rail_p[0], xr + 200, rail_p[1])))
    labels.append(("vsl", tech.M1, (-200, rail_n[0], xr + 200, rail_n[1])))
    labels.append(("vss", tech.M1, (-200, ptap[0] + 20, xr + 200, ptap[1] - 20)))
    ports = ins + outs + ["vt", "vsl", "vss"]

    lines = []
    for k, nf in enumerate(fingers):
        lines.append(mos(f"MN{k + 1}", "n", f"out{k + 1}", f"in{k + 1}", "vsl", "vss", nf * wns[k], Ls[k], nf))
        lines.append(mos(f"MP{k + 1}", "p", f"out{k + 1}", f"in{k + 1}", "vt", "vt", nf * wps[k], Ls[k], nf))
    spice = subckt(name, ports, lines, f"{name}: inverter array, written by euclay.prims.inverter_array")
    manifest = {"kind": "inverter_array", "rows": 2, "dummies_per_row": [2, 2], "ring": None,
                "dummy_gates": dummies * 2, "tap_strips": ["ptap:vss", "ntap:vt"],
                "gate_l_nm": list(Ls), "dummy_l_nm": [Ls[0], Ls[n - 1]],
                "fingers": list(fingers), "wn_nm": list(wns), "wp_nm": list(wps),
                "pins": {"middle_y": ymid, "in_x": [pads[k] for k in range(n)],
                         "out_x": [(min(drains[k]) + max(drains[k])) // 2 for k in range(n)],
                         "out_span": [(min(drains[k]) - M2PIN_W // 2, max(drains[k]) + M2PIN_W // 2) for k in range(n)],
                         "pin_h": M2PIN_H},
                "extent": (0, ptap[0], xr, nw[3])}
    params = {"l_um": l_um, "wn_um": wn_um, "wp_um": wp_um, "fingers": list(fingers)}
    if vt_rail_um is not None:
        params["vt_rail_um"] = vt_rail_um
    return Primitive(name, "inverter_array", params,
                     shapes, labels, spice, ports, manifest)
