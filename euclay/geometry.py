"""The geometry check of what extraction cannot see: guard rings, dummy gates and the cap_cmim dummy ring."""

import argparse
import collections
import dataclasses
import json
import pathlib
import sys

from . import tables

# the kit's GDS layer/datatype pairs (its KLayout DRC deck: activ_drw, gatpoly_drw, ...)
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "mim": (36, 0), "metal5": (67, 0)}
# The check's own bound, not a kit rule: the longest stretch of a ring side without a contact.
# About three contact pitches (Cnt.a + Cnt.b = 0.34 um, SG13G2 Layout Rules §5.14); the generators
# leave at most 0.37 um at the ends of a side and 0.18 um between contacts.
CONT_GAP_MAX_NM = 1000
KINDS = ("inverter_array", "guard_ring", "gm_cell", "lpf4_part", "cmim_array", "lpf4")
# blocks of placed cells: a ring around each cell's gates, a grid of MIMs over each Metal5 plate
BLOCKS = ("lpf4",)
RINGS = ("ptap", "ntap", "none")
# expectation keys: every kind needs BASE_KEYS; cmim_array needs MIM_KEYS too and a block
# BLOCK_KEYS, the others refuse them
BASE_KEYS = ("ring", "rows", "dummies_per_row")
MIM_KEYS = ("mim_grid", "dummy_ring")
BLOCK_KEYS = ("mim_grids",)


class GeometryError(Exception):
    """Input that the check cannot read or decide on: always a failure."""


@dataclasses.dataclass(frozen=True)
class Expectation:
    kind: str
    ring: str                    # "ptap", "ntap" or "none"
    rows: int                    # diffusion rows with gates
    dummies_per_row: tuple       # 2 each: a dummy gate at each end
    mim_grid: tuple = None       # (rows, cols) of the capacitor's own units (cmim_array)
    dummy_ring: bool = None      # a ring of dummy MIMs around them (cmim_array)
    mim_grids: tuple = None      # sorted (rows, cols) of every MIM array placed, each in its dummy ring (blocks)

    def mim_shape(self):
        r, c = self.mim_grid
        return (r + 2, c + 2) if self.dummy_ring else (r, c)


def _is_int(v):
    return isinstance(v, int) and not isinstance(v, bool)


# expectations

def load_expectations(path):
    """{cell name: Expectation} from the hand-written TOML file, or GeometryError."""
    path = pathlib.Path(path)
    try:
        data = tables.read(path, "hand-written", GeometryError)
    except GeometryError as error:
        raise GeometryError(f"expectations {error}") from None
    if not data:
        raise GeometryError(f"expectations {path}: holds no expectation")
    out = {}
    for kind, sets in data.items():
        if kind not in KINDS:
            raise GeometryError(f"expectations {path}: unknown kind [{kind}] (known: {', '.join(KINDS)})")
        if not isinstance(sets, dict) or not sets or not all(isinstance(v, dict) for v in sets.values()):
            raise GeometryError(f"expectations {path}: [{kind}] must hold one table a parameter set, [{kind}.NAME]")
        for name, table in sets.items():
            if name in out:
                raise GeometryError(f"expectations {path}: {name} is named under [{out[name].kind}] and [{kind}]")
            out[name] = _expectation(f"expectations {path} [{kind}.{name}]", kind, table)
    return out


def _expectation(where, kind, t):
    need = BASE_KEYS + (MIM_KEYS if kind == "cmim_array" else ()) + (BLOCK_KEYS if kind in BLOCKS else ())
    missing = [k for k in need if k not in t]
    unknown = sorted(set(t) - set(need))
    if missing or unknown:
        raise GeometryError(f"{where}: " + "; ".join(
            ([f"lacks {', '.join(missing)}"] if missing else []) + ([f"unknown key(s) {', '.join(unknown)}"] if unknown else [])))
    ring, rows, dpr = t["ring"], t["rows"], t["dummies_per_row"]
    if ring not in RINGS:
        raise GeometryError(f"{where}: ring = {ring!r}, not one of {', '.join(RINGS)}")
    if not _is_int(rows) or rows < 0:
        raise GeometryError(f"{where}: rows = {rows!r}, not a count")
    if not isinstance(dpr, list) or not all(_is_int(v) for v in dpr) or len(dpr) != rows:
        raise GeometryError(f"{where}: dummies_per_row = {dpr!r}, not a list of {rows} counts (one a row)")
    if any(v != 2 for v in dpr):
        raise GeometryError(f"{where}: dummies_per_row = {dpr!r}: the check decides only 2 a row (a dummy at each end)")
    grid = dummy_ring = None
    if kind == "cmim_array":
        grid, dummy_ring = t["mim_grid"], t["dummy_ring"]
        if not isinstance(grid, list) or len(grid) != 2 or not all(_is_int(v) and v >= 1 for v in grid):
            raise GeometryError(f"{where}: mim_grid = {grid!r}, not [rows, cols] of counts >= 1")
        if not isinstance(dummy_ring, bool):
            raise GeometryError(f"{where}: dummy_ring = {dummy_ring!r}, not true or false")
        grid = tuple(grid)
    grids = None
    if kind in BLOCKS:
        grids = t["mim_grids"]
        if not isinstance(grids, list) or not all(
                isinstance(g, list) and len(g) == 2 and all(_is_int(v) and v >= 1 for v in g) for g in grids):
            raise GeometryError(f"{where}: mim_grids = {grids!r}, not a list of [rows, cols] of counts >= 1")
        grids = tuple(sorted(tuple(g) for g in grids))
    return Expectation(kind, ring, rows, tuple(dpr), grid, dummy_ring, grids)


# manifests

def _get(m, key, where, check, what):
    if key not in m:
        raise GeometryError(f"manifest {where} lacks {key!r}")
    v = m[key]
    if not check(v):
        raise GeometryError(f"manifest {where}: {key} = {v!r} is not {what}")
    return v


def _dummies(v):
    return isinstance(v, list) and all(_is_int(x) for x in v)


def read_manifest(path, kind):
    """The facts a manifest declares, as an Expectation of its own, or GeometryError (missing,
    empty, garbled, another kind, a key the check needs missing or of the wrong type). Keys the
    check does not need are left alone."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GeometryError(f"manifest {path} is missing") from None
    except (OSError, UnicodeDecodeError) as e:
        raise GeometryError(f"manifest {path} cannot be read ({e})") from None
    if not text.strip():
        raise GeometryError(f"manifest {path} is empty")
    try:
        m = json.loads(text)
    except json.JSONDecodeError as e:
        raise GeometryError(f"manifest {path} is garbled (not JSON: {e.msg} at line {e.lineno})") from None
    if not isinstance(m, dict):
        raise GeometryError(f"manifest {path} is garbled (a JSON {type(m).__name__}, not an object)")
    where = str(path)
    got = _get(m, "kind", where, lambda v: isinstance(v, str), "a string")
    if got != kind:
        raise GeometryError(f"manifest {path} declares kind {got!r}, expected {kind!r}")
    ring_ok = lambda v: v is None or v in ("ptap", "ntap")
    if kind == "cmim_array":
        rows = _get(m, "rows", where, lambda v: _is_int(v) and v >= 1, "a count >= 1")
        cols = _get(m, "cols", where, lambda v: _is_int(v) and v >= 1, "a count >= 1")
        dummy_ring = _get(m, "dummy_ring", where, lambda v: isinstance(v, bool), "true or false")
        count = _get(m, "mim_count", where, _is_int, "an integer")
        ring = _get(m, "ring", where, ring_ok, "null, 'ptap' or 'ntap'") if "ring" in m else None
        e = Expectation(kind, ring or "none", 0, (), (rows, cols), dummy_ring)
        return e, count
    ring = _get(m, "ring", where, ring_ok, "null, 'ptap' or 'ntap'")
    if kind == "guard_ring":
        if _get(m, "closed", where, lambda v: isinstance(v, bool), "true or false") is not True:
            raise GeometryError(f"manifest {path} declares its ring not closed")
        inside = _get(m, "inside", where, lambda v: isinstance(v, dict), "an object (the inner primitive's manifest)")
        holder, hwhere = inside, f"{where} (inside)"
    else:
        holder, hwhere = m, where
    rows = _get(holder, "rows", hwhere, lambda v: _is_int(v) and v >= 0, "a count")
    dpr = _get(holder, "dummies_per_row", hwhere, _dummies, "a list of counts")
    got = Expectation(kind, ring or "none", rows, tuple(dpr))
    if kind in BLOCKS:
        return _placed_arrays(m, where, got)
    return got, None


def _placed_arrays(m, where, got):
    """got with the grids of a block's mim_arrays ({placed array: {rows, cols, dummy_ring, ...}}),
    and the placed arrays declared without a dummy ring."""
    arrays = _get(m, "mim_arrays", where, lambda v: isinstance(v, dict), "an object (an entry a placed MIM array)")
    count = lambda v: _is_int(v) and v >= 1
    grids, bare = [], []
    for use, a in arrays.items():
        at = f"{where} (mim_arrays.{use})"
        if not isinstance(a, dict):
            raise GeometryError(f"manifest {where}: mim_arrays.{use} = {a!r} is not an object")
        grids.append((_get(a, "rows", at, count, "a count >= 1"), _get(a, "cols", at, count, "a count >= 1")))
        if not _get(a, "dummy_ring", at, lambda v: isinstance(v, bool), "true or false"):
            bare.append(use)
    return dataclasses.replace(got, mim_grids=tuple(sorted(grids))), bare


def _arrays(grids):
    if not grids:
        return "no MIM array"
    counts = collections.Counter(grids)
    shapes = [f"{n} of {r} x {c}" for (r, c), n in sorted(counts.items())]
    return f"{len(grids)} MIM array{'s' if len(grids) > 1 else ''} ({_and_list(shapes)})"


def manifest_faults(path, exp):
    """Reasons the manifest at path contradicts the expectation (or cannot be read)."""
    try:
        got, extra = read_manifest(path, exp.kind)
    except GeometryError as e:
        return [str(e)]
    out = []
    for key in ("ring", "rows", "dummies_per_row", "mim_grid", "dummy_ring"):
        a, b = getattr(got, key), getattr(exp, key)
        if key in ("dummies_per_row", "mim_grid") and b is not None:
            a, b = list(a), list(b)
        if a != b:
            out.append(f"manifest declares {key} {_show(a)}, expected {_show(b)}")
    if exp.kind == "cmim_array" and not out:
        r, c = exp.mim_shape()
        if extra != r * c:
            out.append(f"manifest declares mim_count {extra}, expected {r * c} ({r} x {c})")
    if exp.kind in BLOCKS:
        if got.mim_grids != exp.mim_grids:
            out.append(f"manifest declares {_arrays(got.mim_grids)}, expected {_arrays(exp.mim_grids)}")
        if extra:
            out.append(f"manifest declares mim_arrays {', '.join(extra)} without a dummy ring")
    return out


def _show(v):
    return "none" if v is None else json.dumps(v) if isinstance(v, (list, bool)) else str(v)


class Gds:
    """One GDS, flattened from its one top cell through klayout.db's recursive shape iterator, as
    regions in database units, so a hierarchical layout is judged as drawn. Magic writes psubdiff
    as Activ under pSD and nsubdiff as Activ alone in the n-well of the tap (its GDS output for the
    kit defines pSD and no nSD), so a gate is GatPoly over Activ, a ptap Activ under pSD outside
    NWell, and an ntap Activ in NWell outside pSD, neither under GatPoly."""

    def __init__(self, path, name):
        import klayout.db as kdb
        self.kdb = kdb
        path = pathlib.Path(path)
        if not path.is_file():
            raise GeometryError(f"GDS {path} is missing")
        if path.stat().st_size == 0:
            raise GeometryError(f"GDS {path} is empty")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as e:
            raise GeometryError(f"GDS {path} is garbled ({str(e).splitlines()[0]})") from None
        tops = [c.name for c in layout.top_cells()]
        if tops != [name]:
            raise GeometryError(f"GDS {path} has top cell(s) {tops or 'none'}, not the one top cell {name}")
        self.layout, self.top = layout, layout.cell(name)
        if self.top.bbox().empty():
            raise GeometryError(f"GDS {path} has no shapes")
        self.nm = layout.dbu * 1000.0          # nm per database unit
        r = {key: self.region(*ld) for key, ld in LAYERS.items()}
        self.activ, self.poly, self.cont = r["activ"].merged(), r["gatpoly"].merged(), r["cont"]
        self.mim, self.metal5 = r["mim"].merged(), r["metal5"].merged()
        self.gates = (self.activ & self.poly).merged()
        self.taps = {"ptap": ((self.activ & r["psd"]) - r["nwell"] - self.poly).merged(),
                     "ntap": ((self.activ & r["nwell"]) - r["psd"] - self.poly).merged()}

    def region(self, layer, datatype):
        kdb = self.kdb
        index = self.layout.find_layer(kdb.LayerInfo(layer, datatype))
        return kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))

    def um(self, dbu):
        return f"{dbu * self.nm / 1000:.3f}".rstrip("0").rstrip(".")

    def at(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}) um"

    def cell_of(self, box):
        """The name of the smallest cell placed in the top cell that holds box, or None."""
        if not hasattr(self, "placed"):
            self.placed = sorted(((i.bbox(), self.layout.cell(i.cell_index).name) for i in self.top.each_inst()),
                                 key=lambda t: t[0].area())
        return next((name for b, name in self.placed if _encloses(b, box)), None)

    def where(self, box):
        """box's lower left corner, and the placed cell that holds it."""
        cell = self.cell_of(box)
        return f"at {self.at(box)}" + (f" in {cell}" if cell else "")

    def dbu(self, nm):
        return round(nm / self.nm)


def _encloses(outer, inner):
    return outer.left <= inner.left and outer.bottom <= inner.bottom and outer.right >= inner.right and outer.top >= inner.top


def _longest_gap(spans, lo, hi):
    """The longest stretch of [lo, hi] that no (a, b) of spans covers."""
    worst, at = 0, lo
    for a, b in sorted(spans):
        worst = max(worst, min(a, hi) - at)
        at = max(at, b)
        if at >= hi:
            break
    return max(worst, hi - at)


def _and_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def ring_faults(geo, kind):
    """Reasons the ring of tap kind is not closed around every gate and contacted on every side.
    The ring is the tap polygon with a hole that holds most gates (of equal ones the smallest, so
    an outer second ring does not stand in for the inner one). It must have one hole holding every
    gate, and each side must carry Cont on the ring's tap with no stretch longer than
    CONT_GAP_MAX_NM without one. Without such a polygon the ring is open where a tap polygon of
    that kind spans every gate, else left out."""
    kdb = geo.kdb
    gates = geo.gates
    if gates.is_empty():
        return [f"no transistor gates for a {kind} ring to enclose"]
    taps = list(geo.taps[kind].each())
    # a closed ring: a tap polygon with a hole that holds gates (the one that holds most)
    held = {}
    for i, p in enumerate(taps):
        for h in range(p.holes()):
            n = gates.inside(kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))).count()
            held[i] = held.get(i, 0) + n
    if not any(held.values()):
        gb = gates.bbox()
        if any(_encloses(p.bbox(), gb) for p in taps):
            return [f"{kind} ring around the gates is open (its tap has no hole)"]
        return [f"no {kind} ring around the gates"]
    ring = taps[max(held, key=lambda i: (held[i], -taps[i].bbox().area()))]
    holes = ring.holes()
    if holes > 1:
        return [f"{kind} ring has {holes} holes, not one"]
    hole = kdb.Polygon(list(ring.each_point_hole(0)))
    left_out = (gates - kdb.Region(hole)).merged()
    if not left_out.is_empty():
        return [f"{kind} ring's hole leaves out {left_out.count()} of {gates.count()} gates"]
    bare, gaps = side_faults(geo, geo.cont.inside(kdb.Region(ring)), hole.bbox())
    out = [f"{kind} ring's {side} side has {geo.um(gap)} um without a contact (over {CONT_GAP_MAX_NM / 1000:g} um)"
           for side, gap in gaps]
    if bare:
        out.insert(0, f"{kind} ring has no contacts along its {_sides(bare)}")
    return out


def _sides(bare):
    return f"{_and_list(bare)} side{'s' if len(bare) > 1 else ''}"


def side_faults(geo, conts, hb, reach=None):
    """The sides of a ring's hole (box hb) with no contact of conts beside them, and (side, gap)
    where the longest stretch without one exceeds CONT_GAP_MAX_NM. With reach (dbu), a contact
    counts only within that distance of the hole."""
    far = reach if reach is not None else float("inf")
    conts = [c.bbox() for c in conts.each()]
    sides = {"bottom": ([(b.left, b.right) for b in conts if b.top <= hb.bottom and b.bottom >= hb.bottom - far],
                        hb.left, hb.right),
             "top": ([(b.left, b.right) for b in conts if b.bottom >= hb.top and b.top <= hb.top + far],
                     hb.left, hb.right),
             "left": ([(b.bottom, b.top) for b in conts if b.right <= hb.left and b.left >= hb.left - far],
                      hb.bottom, hb.top),
             "right": ([(b.bottom, b.top) for b in conts if b.left >= hb.right and b.right <= hb.right + far],
                       hb.bottom, hb.top)}
    bare, gaps = [], []
    for side, (spans, lo, hi) in sides.items():
        spans = [(a, b) for a, b in spans if b > lo and a < hi]
        if not spans:
            bare.append(side)
            continue
        gap = _longest_gap(spans, lo, hi)
        if gap > geo.dbu(CONT_GAP_MAX_NM):
            gaps.append((side, gap))
    return bare, gaps


def block_ring_faults(geo, kind):
    """Reasons the gates of a block are not each inside a closed ring of tap kind, contacted on
    every side. Every hole of a tap polygon is a ring's opening (the rings of abutting cells merge
    into one polygon with a hole a cell). A gate belongs to the smallest hole that holds it, and
    each hole that holds gates is judged as a cell's one ring is, except that a contact counts
    for a side only within CONT_GAP_MAX_NM of the hole: a merged ring's contacts would otherwise
    serve the holes of its neighbours."""
    kdb = geo.kdb
    gates = geo.gates
    if gates.is_empty():
        return [f"no transistor gates for a {kind} ring to enclose"]
    rings = list(geo.taps[kind].each())
    holes = sorted(((kdb.Polygon(list(p.each_point_hole(h))), i) for i, p in enumerate(rings) for h in range(p.holes())),
                   key=lambda t: t[0].area())
    conts = {}
    free, out = gates, []
    for hole, i in holes:
        opening = kdb.Region(hole)
        if free.inside(opening).is_empty():
            continue
        free = free.not_inside(opening)
        if i not in conts:
            conts[i] = geo.cont.inside(kdb.Region(rings[i]))
        hb = hole.bbox()
        bare, gaps = side_faults(geo, conts[i], hb, geo.dbu(CONT_GAP_MAX_NM))
        name = f"{kind} ring {geo.where(hb)}"
        if bare:
            out.append(f"{name} has no contacts along its {_sides(bare)}")
        out += [f"{name} has {geo.um(gap)} um without a contact along its {side} side "
                f"(over {CONT_GAP_MAX_NM / 1000:g} um)" for side, gap in gaps]
    if not free.is_empty():
        groups = {}
        for g in free.each():
            groups.setdefault(geo.cell_of(g.bbox()), []).append(g.bbox())
        places = []
        for cell, boxes in groups.items():
            box = kdb.Box()
            for b in boxes:
                box += b
            places.append(f"{len(boxes)} {geo.where(box)}" + ("" if cell else ", in no placed cell"))
        out.insert(0, f"{free.count()} of {gates.count()} gates lie in no closed {kind} ring: {', '.join(places)}")
    return out


def row_faults(geo, exp, placed=False):
    """Reasons the diffusion rows (merged Activ that holds gates) are not as many as expected, or a
    row's outermost gate is no dummy. A dummy is a GatPoly polygon that holds no other gate, so it
    is joined on poly to no signal gate, with the row's diffusion beyond it contacted. With placed
    (a block), each row is named by its place and cell as well."""
    kdb = geo.kdb
    rows = sorted(geo.activ.interacting(geo.gates).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    n = len(rows)
    out = []
    if n != exp.rows:
        out.append(f"{n} diffusion row{'s' if n != 1 else ''} with gates, expected {exp.rows}")
    for i, row in enumerate(rows, start=1):
        rr = kdb.Region(row)
        gates = [g.bbox() for g in (geo.gates & rr).merged().each()]
        name = f"diffusion row {i} of {n}" + (f" {geo.where(row.bbox())}" if placed else "")
        if len(gates) < 3:
            out.append(f"{name} has {len(gates)} gate{'s' if len(gates) != 1 else ''}: no room for a dummy at each end and a device between")
            continue
        spread = lambda f: max(map(f, gates)) - min(map(f, gates))
        along_x = spread(lambda b: b.center().x) >= spread(lambda b: b.center().y)
        rb = row.bbox()
        if along_x:
            lo, hi = min(gates, key=lambda b: b.left), max(gates, key=lambda b: b.right)
            ends = [("left", lo, kdb.Box(rb.left, rb.bottom, lo.left, rb.top)),
                    ("right", hi, kdb.Box(hi.right, rb.bottom, rb.right, rb.top))]
        else:
            lo, hi = min(gates, key=lambda b: b.bottom), max(gates, key=lambda b: b.top)
            ends = [("bottom", lo, kdb.Box(rb.left, rb.bottom, rb.right, lo.bottom)),
                    ("top", hi, kdb.Box(rb.left, hi.top, rb.right, rb.top))]
        for end, gate, beyond_box in ends:
            poly = geo.poly.interacting(kdb.Region(gate))
            others = geo.gates.interacting(poly).count() - 1
            why = []
            if others:
                why.append(f"its outermost gate is joined on poly to {others} other gate{'s' if others > 1 else ''}")
            beyond = rr & kdb.Region(beyond_box) if not beyond_box.empty() else kdb.Region()
            if beyond.is_empty():
                why.append("its outermost gate has no diffusion beyond it")
            elif geo.cont.inside(beyond).is_empty():
                why.append("the diffusion beyond its outermost gate has no contact")
            if why:
                out.append(f"{name} has no dummy gate at its {end} end: {', '.join(why)}")
    return out


def mim_faults(geo, exp):
    """Reasons the MIMs are not rectangles inside Metal5 whose centres fill the expected grid, one
    MIM to each place: (rows + 2) x (cols + 2) with the dummy ring, rows x cols without. Which MIMs
    are dummies would need connectivity, so only their places are judged."""
    r, c = exp.mim_grid
    want_r, want_c = exp.mim_shape()
    mims = list(geo.mim.each())
    if not mims:
        return ["no MIM (36/0) in the layout"]
    out = []
    odd = sum(1 for p in mims if not p.is_box())
    if odd:
        out.append(f"{odd} MIM polygon{'s are' if odd > 1 else ' is'} not a rectangle")
    bare = (geo.mim - geo.metal5).merged()
    if not bare.is_empty():
        out.append(f"{bare.count()} MIM area{'s' if bare.count() > 1 else ''} not over Metal5")
    grid = _grid(mims)
    full = lambda nr, nc: grid == (nr, nc, nr * nc, 0)
    if full(want_r, want_c):
        return out
    if exp.dummy_ring and full(r, c):
        out.append(f"cap_cmim array has no dummy ring: its {len(mims)} MIMs form a full {r} x {c} grid, "
                   f"expected {want_r} x {want_c} with the dummy ring")
    elif not exp.dummy_ring and full(r + 2, c + 2):
        out.append(f"cap_cmim array has a dummy ring that its parameters do not ask for: its {len(mims)} MIMs "
                   f"form a full {r + 2} x {c + 2} grid, expected {r} x {c}")
    else:
        out.append(f"cap_cmim array's {len(mims)} MIMs do not form a full {want_r} x {want_c} grid"
                   f"{' (with the dummy ring)' if exp.dummy_ring else ''}: {_spread(grid)}")
    return out


def _grid(mims):
    """(rows, columns) of the MIMs' centres, the places taken and the MIMs on a place taken twice."""
    centres = [(p.bbox().left + p.bbox().right, p.bbox().bottom + p.bbox().top) for p in mims]   # doubled
    places = set(centres)
    return len({y for _, y in centres}), len({x for x, _ in centres}), len(places), len(centres) - len(places)


def _spread(grid):
    return "centres in {} rows x {} columns, {} places taken, {} twice".format(*grid)


def block_mim_faults(geo, exp):
    """Reasons the MIMs of a block are not the expected arrays. The MIMs over one Metal5 polygon
    (an array's bottom plate) are one array and must fill a (rows + 2) x (cols + 2) grid, its
    units in their dummy ring, and the arrays found must be exactly those of exp.mim_grids. Places
    alone cannot tell an array without its dummy ring from another array with one whose grid is
    as large, so such a fault names every grid of that size."""
    kdb = geo.kdb
    want = collections.Counter((r + 2, c + 2) for r, c in exp.mim_grids)
    total = len(exp.mim_grids)
    if geo.mim.is_empty():
        return [f"no MIM (36/0) in the layout, expected {_arrays(exp.mim_grids)}"] if total else []
    out = []
    odd = sum(1 for p in geo.mim.each() if not p.is_box())
    if odd:
        out.append(f"{odd} MIM polygon{'s are' if odd > 1 else ' is'} not a rectangle")
    bare = (geo.mim - geo.metal5).merged()
    if not bare.is_empty():
        out.append(f"{bare.count()} MIM area{'s' if bare.count() > 1 else ''} not over Metal5")
    found, odd_grids, full = 0, [], collections.defaultdict(list)
    for plate in geo.metal5.each():
        mims = list(geo.mim.interacting(kdb.Region(plate)).each())
        if not mims:
            continue
        found += 1
        box = kdb.Box()
        for p in mims:
            box += p.bbox()
        grid = _grid(mims)
        nr, nc, taken, twice = grid
        if taken != nr * nc or twice:
            out.append(f"the {len(mims)} MIMs over the Metal5 plate {geo.where(box)} do not form a full grid: {_spread(grid)}")
            continue
        full[nr, nc].append(geo.where(box))
        if want[nr, nc]:
            want[nr, nc] -= 1
        else:
            odd_grids.append((nr, nc, len(mims), box))
    # a full grid that matches no array is judged after every exact match is taken
    for nr, nc, n, box in odd_grids:
        if want[nr + 2, nc + 2] and len(full[nr, nc]) > 1:
            want[nr + 2, nc + 2] -= 1
            out.append(f"a cap_cmim array of {nr} x {nc} units has no dummy ring: one full {nr} x {nc} grid too many, "
                       f"one {nr + 2} x {nc + 2} too few, among the {nr} x {nc} grids {_and_list(full[nr, nc])}")
        elif want[nr + 2, nc + 2]:
            want[nr + 2, nc + 2] -= 1
            out.append(f"cap_cmim array {geo.where(box)} has no dummy ring: its {n} MIMs form a full {nr} x {nc} grid, "
                       f"expected {nr + 2} x {nc + 2} with the dummy ring")
        else:
            out.append(f"the {n} MIMs over the Metal5 plate {geo.where(box)} form a full {nr} x {nc} grid, "
                       "no expected array's with its dummy ring")
    if found != total:
        out.append(f"{found} MIM array{'s' if found != 1 else ''} (MIMs over one Metal5 plate), expected {total}")
    for (nr, nc), n in sorted(want.items()):
        if n:
            out.append(f"missing {n} MIM array{'s' if n > 1 else ''} of {nr - 2} x {nc - 2} units in "
                       f"{'their' if n > 1 else 'its'} dummy ring (a full {nr} x {nc} grid)")
    return out


def gds_faults(path, name, exp):
    """Reasons the GDS at path misses what exp asks for (or cannot be read), and the facts it shows."""
    try:
        geo = Gds(path, name)
    except GeometryError as e:
        return [str(e)], ""
    block = exp.kind in BLOCKS
    out = []
    if exp.ring != "none":
        out += block_ring_faults(geo, exp.ring) if block else ring_faults(geo, exp.ring)
    out += row_faults(geo, exp, placed=block)
    if exp.kind == "cmim_array":
        out += mim_faults(geo, exp)
    if block:
        out += block_mim_faults(geo, exp)
    facts = []
    if exp.ring != "none":
        facts.append(f"{exp.ring} ring{'s' if block else ''} closed around {geo.gates.count()} gates, contacted on 4 sides")
    if exp.rows:
        facts.append(f"{exp.rows} row{'s' if exp.rows != 1 else ''}, a dummy at each end")
    if exp.kind == "cmim_array":
        facts.append("MIMs on a full {} x {} grid{}".format(*exp.mim_shape(), " with the dummy ring" if exp.dummy_ring else ""))
    if block and exp.mim_grids:
        facts.append(f"{len(exp.mim_grids)} MIM arrays, each a full grid with its dummy ring")
    return out, "; ".join(facts)


def check_cell(name, exp, build):
    """(reasons, facts) of one cell: its manifest and its GDS held to exp. No reasons: it passes."""
    build = pathlib.Path(build)
    try:
        reasons = manifest_faults(build / "manifest" / f"{name}.json", exp)
        more, facts = gds_faults(build / "gds" / f"{name}.gds", name, exp)
    except Exception as e:      # a check that crashes has not passed
        return [f"check crashed: {type(e).__name__}: {e}"], ""
    return reasons + more, facts


def run(expect, build, only=None, cells=None):
    """[(name, reasons, facts)] for the cells (default: every cell `make gds` builds), or only those
    named. Raises GeometryError if the expectations cannot be read."""
    if cells is None:
        from .cells import all_cells
        cells = list(all_cells())
    cells = list(cells)
    exps = load_expectations(expect)
    names = list(dict.fromkeys(only)) if only else cells + [n for n in exps if n not in cells]
    results = []
    for name in names:
        if name not in cells:
            results.append((name, ["an expectation with no cell: `make gds` builds no such cell (euclay.cells)"
                                   if name in exps else "not a cell that `make gds` builds (euclay.cells)"], ""))
        elif name not in exps:
            results.append((name, [f"a cell with no expectation in {expect}"], ""))
        else:
            results.append((name, *check_cell(name, exps[name], build)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--expect", required=True, help="the hand-written expectations (TOML)")
    parser.add_argument("--build", default="build", help="the build folder (manifest/, gds/)")
    parser.add_argument("--only", nargs="+", metavar="NAME")
    args = parser.parse_args(argv)
    try:
        results = run(args.expect, args.build, args.only)
    except GeometryError as e:
        print(f"geometry: FAIL {e}")
        return 1
    failed = 0
    for name, reasons, facts in results:
        if reasons:
            failed += 1
            print(f"geometry {name}: FAIL {'; '.join(reasons)}")
        else:
            print(f"geometry {name}: pass" + (f" ({facts})" if facts else ""))
    return 1 if failed or not results else 0


if __name__ == "__main__":
    sys.exit(main())
