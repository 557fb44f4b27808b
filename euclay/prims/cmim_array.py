"""cap_cmim unit array primitive with an optional dummy ring, and cmim_c, the one capacitance function from geometry."""

from .. import tables, tech
from ..primitive import Primitive, RuleError
from ..spice import fmt_um, subckt
from .guard_ring import ring_boxes

R = tech.rule

# the kit's cap_cmim model (cmim_core): area capacitance cap_carea per corner, F/um2, and the
# perimeter term CJSW, F/um (w and l in um, the model's sf = 1e-6)
CAP_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CAP_PERIM = 40e-18


def cmim_c(w_um, l_um, corner="typ"):
    """Capacitance (F) of one cap_cmim of w x l um at a cap corner ('typ', 'bcs', 'wcs'): the kit's
    cmim_core, C = CJ w l + CJSW 2 (w + l), w and l in um."""
    if corner not in CAP_AREA:
        raise RuleError(f"corner = {corner!r}: the kit's cap corners are {', '.join(CAP_AREA)}")
    w, l = tables.finite(w_um, "w_um", RuleError), tables.finite(l_um, "l_um", RuleError)
    if w <= 0 or l <= 0:
        raise RuleError(f"w_um = {w_um}, l_um = {l_um}: a MIM has a positive size")
    return CAP_AREA[corner] * w * l + CAP_PERIM * 2 * (w + l)


def cmim_side_um(c_f, corner="typ"):
    """Side (um, on the 5 nm grid) of a square cap_cmim of capacitance c_f (F): the root of
    CJ s^2 + 4 CJSW s - c = 0."""
    if corner not in CAP_AREA:
        raise RuleError(f"corner = {corner!r}: the kit's cap corners are {', '.join(CAP_AREA)}")
    tables.finite(c_f, "c_mim", RuleError)
    if not c_f > 0:
        raise RuleError(f"c_mim = {c_f} F is not a positive capacitance")
    a, b = CAP_AREA[corner], 4 * CAP_PERIM
    s = (-b + (b * b + 4 * a * c_f) ** 0.5) / (2 * a)
    return round(s * 1000 / tech.GRID) * tech.GRID / 1000


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RuleError(f"{what} = {value!r}: an array needs a whole number of units, 1 or more")
    return value


def _up(nm):
    """nm rounded up to the grid."""
    return -(-nm // tech.GRID) * tech.GRID


def _half_up(nm):
    """Half of nm (0 if nm is not positive) rounded up to the grid."""
    return _up(-(-nm // 2)) if nm > 0 else 0


def frame(outer, inner):
    """Four boxes covering outer less inner (inner strictly inside outer)."""
    (X0, Y0, X1, Y1), (x0, y0, x1, y1) = outer, inner
    return [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cmim_array(name, w_um, l_um, rows, cols, dummy_ring=False):
    """rows x cols cap_cmim units of w_um x l_um (x by y) on a pitch of w + MIM.b, l + MIM.b, the
    lower left unit at the origin; dummy_ring: one ring of shorted dummy units of the same size
    around them (top tied to the bottom plate). Ports: top (TopMetal1, the kit's PLUS), then bot
    (Metal5, MINUS), so that an array is one of the two anti-parallel MIMs of a node.

    The active TopMetal1 sheet stops a inside the active block's edge and the dummies' frame d
    inside their inner edges, a + MIM.b + d = TM1.b, which also keeps each sheet MIM.e from the
    other net's MIMs; each mimcc is its unit less a (a dummy's less d). The frame reaches the
    Metal5 plate through a ring of TopVia1 outside the grid, the mimcc-to-via5 space off the
    dummies' mimcc."""
    rows, cols = _count(rows, "rows"), _count(cols, "cols")
    if not isinstance(dummy_ring, bool):
        raise RuleError(f"dummy_ring = {dummy_ring!r} is not True or False")
    W = tech.um_to_nm(tables.finite(w_um, "w_um", RuleError), "w_um")
    L = tech.um_to_nm(tables.finite(l_um, "l_um", RuleError), "l_um")
    for what, v in (("w_um", W), ("l_um", L)):
        if v < R("mim_w"):
            raise RuleError(f"{what} = {v / 1000} um is under {R('mim_w') / 1000} um "
                            f"(SG13G2 Layout Rules {tech.RULES['mim_w'][1]})")
    if W * L < R("mim_area_min"):
        raise RuleError(f"unit area {W * L / 1e6:g} um2 is under {R('mim_area_min') / 1e6:g} um2 "
                        f"(SG13G2 Layout Rules {tech.RULES['mim_area_min'][1]})")
    if W * L > R("mim_area_max"):
        raise RuleError(f"unit area {W * L / 1e6:g} um2 is over {R('mim_area_max') / 1e6:g} um2 "
                        f"(SG13G2 Layout Rules {tech.RULES['mim_area_max'][1]})")

    space = R("mim_s")                    # between units: MIM.b
    ring = int(dummy_ring)
    if ring:
        # the active sheet a inside the block, the dummies' frame d inside their inner edges
        a = _half_up(R("tm1_s") - space)
        d = max(R("tm1_s") - space - a, R("mim_tm1_s") - space, 0)
    else:
        a, d = 0, 0
    for what, v in (("w_um", W), ("l_um", L)):
        if v - 2 * max(a, d) < R("mimcc_w"):
            raise RuleError(f"{what} = {v / 1000} um leaves a mimcc under {R('mimcc_w') / 1000} um "
                            f"({tech.RULES['mimcc_w'][1]}) inside the {max(a, d) / 1000} um that keep "
                            "the active and dummy TopMetal1 TM1.b apart")
    px, py = W + space, L + space
    nr, nc = rows + 2 * ring, cols + 2 * ring
    grid = (0, 0, nc * px - space, nr * py - space)
    block = (ring * px, ring * py, (ring + cols) * px - space, (ring + rows) * py - space)
    sheet = grow(block, -a)
    for k, what in ((0, "cols"), (1, "rows")):
        if ring and sheet[k + 2] - sheet[k] < R("tm1_w"):
            raise RuleError(f"{what}: the active TopMetal1 sheet, {(sheet[k + 2] - sheet[k]) / 1000} um, is under "
                            f"TM1.a {R('tm1_w') / 1000} um inside the TM1.b gap to the dummies' TopMetal1; "
                            "use larger units or more of them")
    # without a ring the sheet grows to TM1.a about the block's centre where the block is narrower
    sheet = grow(sheet, _half_up(R("tm1_w") - (sheet[2] - sheet[0])), _half_up(R("tm1_w") - (sheet[3] - sheet[1])))

    units, dummies = [], []
    for i in range(nr):
        for j in range(nc):
            box = (j * px, i * py, j * px + W, i * py + L)
            active = not ring or (1 <= i <= rows and 1 <= j <= cols)
            (units if active else dummies).append(((i - ring, j - ring), box))

    shapes = []
    # Metal5 first: Magic's mimcap is on the Metal5 plane and would be painted over by Metal5
    if ring:
        via_off = max(_up(R("mimcc_via5_s") - d), R("mim_m5_enc"))
        via_outer = grow(grid, via_off + R("via5_magic"))
        plate = via_outer
    else:
        plate = grow(grid, R("mim_m5_enc"))
    shapes.append((tech.M5, plate))
    for _, box in units + dummies:
        shapes.append((tech.MIMCAP, box))
    shapes.append((tech.M6, sheet))
    if ring:
        m6_outer = grow(via_outer, R("tv1_tm1_enc") - R("tv1_m5_enc"))
        m6_inner = grow(block, space + d)
        for box in frame(m6_outer, m6_inner):
            shapes.append((tech.M6, box))
    for _, box in units:
        shapes.append((tech.MIMCC, grow(box, -a)))
    for _, box in dummies:
        shapes.append((tech.MIMCC, grow(box, -d)))
    if ring:
        for box in ring_boxes(*via_outer, R("via5_magic")):
            shapes.append((tech.VIA5, box))

    # labels: top on the active sheet, bot on the Metal5 strip under the grid's lower edge
    bot_strip = (grid[0], grid[1] - (via_off if ring else R("mim_m5_enc")), grid[2], grid[1])
    labels = [("top", tech.M6, sheet), ("bot", tech.M5, bot_strip)]

    c_unit = cmim_c(W / 1000, L / 1000, "typ")
    c_f = c_unit * rows * cols
    lines = [f"XC{r}_{c} top bot {tech.MODELS['mim']} w={fmt_um(W)} l={fmt_um(L)}" for (r, c), _ in units]
    ring_note = f", {len(dummies)} shorted dummies around them (not listed)" if ring else ""
    comment = (f"{name}: {rows} x {cols} cap_cmim units of {W / 1000:g} x {L / 1000:g} um{ring_note}; "
               f"C = {c_f * 1e15:.3f} fF at typ (euclay.prims.cmim_array.cmim_c); "
               "written by euclay.prims.cmim_array")
    spice = subckt(name, ["top", "bot"], lines, comment)
    xs0, ys0, xs1, ys1 = zip(*(box for _, box in shapes))
    manifest = {"kind": "cmim_array", "rows": rows, "cols": cols, "dummy_ring": dummy_ring,
                "unit_nm": [W, L], "pitch_nm": [px, py], "mim_count": len(units) + len(dummies),
                "c_f": c_f, "extent": [min(xs0), min(ys0), max(xs1), max(ys1)]}
    params = {"w_um": w_um, "l_um": l_um, "rows": rows, "cols": cols, "dummy_ring": dummy_ring}
    return Primitive(name, "cmim_array", params, shapes, labels, spice, ["top", "bot"], manifest)
