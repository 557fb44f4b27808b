"""Guard ring primitive, and a cell placed inside a guard ring."""

from .. import tech
from ..primitive import Builder, Primitive, RuleError
from ..spice import subckt

R = tech.rule


def ring_boxes(x0, y0, x1, y1, w):
    """Four sides of a ring whose outer edge is (x0, y0, x1, y1) and width w; overlapping at the
    corners, they close the ring by construction."""
    return [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]


def guard_ring(name, kind, inner_w_um, inner_h_um, width_um=0.30, net=None):
    """A ring around an inner opening of inner_w x inner_h um; origin at the opening's lower left."""
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"kind = {kind!r}: a guard ring is 'ptap' or 'ntap'")
    iw = tech.um_to_nm(inner_w_um, "inner_w_um")
    ih = tech.um_to_nm(inner_h_um, "inner_h_um")
    w = tech.um_to_nm(width_um, "width_um")
    wmin = R("cont") + 2 * R("cont_act_enc")
    if w < wmin:
        raise RuleError(f"width_um = {width_um} is under {wmin / 1000} um: a contacted tap needs Cnt.a + 2 Cnt.c")
    # an n-well ring's hole must stay open (NW.b 0.62 um notch) after NW.e enclosure on both sides
    omin = 2000
    for what, v in (("inner_w_um", iw), ("inner_h_um", ih)):
        if v < omin:
            raise RuleError(f"{what} = {v / 1000} um is under {omin / 1000} um (the n-well hole of an ntap ring closes under NW.b)")
    net = net or ("vss" if kind == "ptap" else "vdd")
    diff, cont = (tech.PTAP, tech.PTAPC) if kind == "ptap" else (tech.NTAP, tech.NTAPC)
    x0, y0, x1, y1 = -w, -w, iw + w, ih + w
    shapes = []
    for b in ring_boxes(x0, y0, x1, y1, w):
        shapes.append((diff, b))
        shapes.append((tech.M1, b))
    ce = R("cont_act_enc")
    for b in ring_boxes(x0 + ce, y0 + ce, x1 - ce, y1 - ce, w - 2 * ce):
        shapes.append((cont, b))
    if kind == "ntap":
        e = R("nw_enc_ntap")
        for b in ring_boxes(x0 - e, y0 - e, x1 + e, y1 + e, w + 2 * e):
            shapes.append((tech.NWELL, b))
    labels = [(net, tech.M1, (x0, y0, x1, y0 + w))]
    spice = subckt(name, [net], [], f"{name}: {kind} guard ring, written by euclay.prims.guard_ring")
    manifest = {"kind": "guard_ring", "ring": kind, "closed": True, "rows": 0, "dummies_per_row": [],
                "outer": (x0, y0, x1, y1), "inner": (0, 0, iw, ih), "width": w}
    return Primitive(name, "guard_ring", {"kind": kind, "inner_w_um": inner_w_um, "inner_h_um": inner_h_um,
                                          "width_um": width_um}, shapes, labels, spice, [net], manifest)


def ringed(name, ring_kind, ring_width_um, inside, margin_um=1.0, net=None, strap=None, kind="guard_ring"):
    """A guard ring around another primitive, both placed as instances: the ring at the origin, its
    opening margin_um around the inside cell. strap names a Metal1 port of the inside that a Metal1
    strap joins to the ring's left side. Ports: the inside's, then the ring's net where it is not
    one of them."""
    x0, y0, x1, y1 = inside.bbox
    m = tech.um_to_nm(margin_um, "margin_um")
    iw, ih = (x1 - x0) + 2 * m, (y1 - y0) + 2 * m
    ring = guard_ring(name + "_ring", ring_kind, iw / 1000, ih / 1000, ring_width_um, net=net)
    ring_net, = ring.ports
    block = Builder(name)
    core = block.place(inside, "core", m - x0, m - y0, {p: p for p in inside.ports})
    ring_use = block.place(ring, "ring", 0, 0, {ring_net: ring_net})
    for p in inside.ports:
        block.pin(p, core, p)
    ports = list(inside.ports)
    if ring_net not in ports:
        block.pin(ring_net, ring_use, ring_net)
        ports.append(ring_net)
    if strap:
        _, (sx0, sy0, sx1, sy1) = core.port(strap, tech.M1)
        block.paint(tech.M1, (0, sy0, sx0 + 200, sy1))   # from the ring's inner edge (x = 0) to the rail
    manifest = dict(ring.manifest)
    manifest.update({"inside": inside.manifest, "outer": tuple(ring.manifest["outer"])})
    spice = block.spice(ports, comment=f"{name}: {inside.name} inside a {ring_kind} guard ring, written by euclay.cells.ringed")
    return block.primitive(kind, ring.params | {"inside": inside.name}, ports, manifest, spice)
