"""The latch-up tie distance (LU.b, *SG13G2 Layout Rules* §7.2) and the spacing beside wide lines
(M1.e and M1.f §5.16, Mn.e and Mn.f §5.17, TM2.bR §5.25), measured on drawn GDS."""

import argparse
import contextlib
import dataclasses
import math
import os
import pathlib
import sys

import klayout.db as kdb

# the kit's GDS layer/datatype pairs (its KLayout layer properties and DRC layer definitions)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0


@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space: float           # um, the least space beside a wide line
    width: float           # um, a line is wide when it is wider than this
    run: float             # um, over a parallel run longer than this
    exempt: str = None     # layer under which no line counts as wide


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[WideRule(f"M{n}.{rule}", f"Metal{n}", space, width, run)
      for n in range(2, 6) for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    # §5.25 note 1: not checked within IND regions
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exempt="IND"),
]

# A point counts as near a tie when it lies inside the ties grown by a regular polygon drawn around
# a circle of the rule's radius. With 360 sides it reaches at most 1 nm past the circle at 20 um.
CIRCLE_SIDES = 360
# counts, not times: doublings to bracket the farthest distance, then halvings to narrow it
BRACKET_STEPS = 40
BISECT_STEPS = 60


class KitRuleError(Exception):
    """An input the check cannot read or judge: always a failure."""


@dataclasses.dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float               # um, the place of the violation
    y: float
    value: float           # um, None when no substrate tie is drawn at all
    limit: float
    run: float = None      # um, the parallel run of a spacing violation

    def describe(self):
        where = f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um"
        if self.rule == "LU.b":
            if self.value is None:
                return f"{where}: no substrate tie in the cell, limit {self.limit:g} um"
            return f"{where}: {self.value:.3f} um from the nearest substrate tie, limit {self.limit:g} um"
        return f"{where}: space {self.value:.3f} um over a {self.run:.3f} um run, limit {self.limit:g} um"


def worse(a, b):
    """True when a is the worse of two violations of one rule."""
    if a.rule == "LU.b":
        return b.value is not None and (a.value is None or a.value > b.value)
    return a.value < b.value


@contextlib.contextmanager
def stdout_to_stderr():
    """KLayout's GDS reader prints its warnings on standard output. They are sent to standard
    error while a file is read, so the report holds nothing but violations and the summary."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


class Cell:
    """The one top cell of a GDS, flattened into merged regions in database units."""

    def __init__(self, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise KitRuleError("missing")
        if path.stat().st_size == 0:
            raise KitRuleError("empty file")
        layout = kdb.Layout()
        try:
            with stdout_to_stderr():
                layout.read(str(path))
        except RuntimeError as error:
            raise KitRuleError(f"garbled GDS ({str(error).splitlines()[0]})") from None
        tops = layout.top_cells()
        if not tops:
            raise KitRuleError("no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise KitRuleError(f"{len(tops)} top cells ({names}), expected one")
        if tops[0].bbox().empty():
            raise KitRuleError(f"top cell {tops[0].name} draws nothing")
        self.path, self.layout, self.top = path, layout, tops[0]
        self.dbu = layout.dbu

    def region(self, name):
        index = self.layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, um):
        return round(um / self.dbu)

    def to_um(self, dbu):
        return dbu * self.dbu


# latch-up tie distance

def circle(radius):
    """A regular polygon around the circle of radius (database units) at the origin."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    return kdb.Polygon([kdb.Point(round(outer * math.cos(2 * math.pi * (i + 0.5) / CIRCLE_SIDES)),
                                  round(outer * math.sin(2 * math.pi * (i + 0.5) / CIRCLE_SIDES)))
                        for i in range(CIRCLE_SIDES)])


def beyond(area, ties, radius):
    """The part of area farther than radius (database units) from every tie."""
    near = ties.interacting(kdb.Region(area.bbox().enlarged(radius, radius)))
    if near.is_empty():
        return area.dup()
    return area - near.minkowski_sum(circle(radius)).merged()


def farthest(piece, ties, limit):
    """The distance from ties (database units) of the farthest point of piece, known to lie
    beyond limit, and the place of that point as a box."""
    low, high = limit, 2 * limit
    rest = piece
    for _ in range(BRACKET_STEPS):
        left = beyond(piece, ties, high)
        if left.is_empty():
            break
        low, high, rest = high, 2 * high, left
    else:
        raise KitRuleError(f"LU.b found no tie within {high} database units in {BRACKET_STEPS} doublings")
    for _ in range(BISECT_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = beyond(piece, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox()


def latchup_ties(cell):
    """LU.b: every part of N+ Activ in the PWell lies within 20 um of a pSD-PWell tie.

    The PWell is everything outside NWell and PWell.block, as in the kit's deck. N+ Activ is Activ
    outside pSD and nSD.block, and a tie is Activ under pSD, both within that PWell. The kit's deck
    flags only an N+ polygon with no part within reach of a tie, while this check measures every
    part of it, so an N+ strip that reaches out of range is flagged here alone. The deck also cuts
    a 1 nm seam along DigiSub edges out of the PWell, which is left out here because it moves no
    distance by more than 1 nm."""
    activ, psd = cell.region("Activ"), cell.region("pSD")
    outside = cell.region("NWell") + cell.region("PWell.block")
    nplus = ((activ - psd - cell.region("nSD.block")) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    if nplus.is_empty():
        return []

    limit = LU_B_UM
    found = []
    if ties.is_empty():
        for polygon in nplus.each():
            center = polygon.bbox().center()
            found.append(Violation("LU.b", "Activ", cell.to_um(center.x), cell.to_um(center.y), None, limit))
        return found

    reach = cell.to_dbu(limit)
    for piece in beyond(nplus, ties, reach).merged().each():
        distance, place = farthest(kdb.Region(piece), ties, reach)
        center = place.center()
        found.append(Violation("LU.b", "Activ", cell.to_um(center.x), cell.to_um(center.y),
                               cell.to_um(distance), limit))
    return found


# spacing beside wide lines

def run_length(pair):
    """The length over which the two edges of pair face each other."""
    first, second = pair.first, pair.second
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = lambda point: ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
    low = max(0.0, min(along(second.p1), along(second.p2)))
    high = min(length, max(along(second.p1), along(second.p2)))
    return max(0.0, high - low)


def undirected(edge):
    return edge if edge.p1 < edge.p2 else edge.swapped_points()


def wide_spacing(cell, rule):
    """rule: the space from any line to the part of a line wider than rule.width (found by sizing
    down and back up by half that width, so a line of exactly that width is not wide) where the
    two face each other over more than rule.run. This is the kit deck's own construction."""
    metal = cell.region(rule.layer)
    if metal.is_empty():
        return []
    half = cell.to_dbu(rule.width / 2)
    lines = metal - cell.region(rule.exempt) if rule.exempt else metal
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return []
    # Shielding stays off. With it on, each wide line's own Metal edge hides it from the check, so
    # two wide lines facing each other go unflagged, as they do in the kit's deck. A shape between
    # two lines this close would break the rule itself, so no legal layout gains a false flag.
    pairs = metal.separation_check(wide, cell.to_dbu(rule.space), whole_edges=False,
                                   metrics=kdb.Metrics.Euclidian, min_projection=cell.to_dbu(rule.run) + 1,
                                   shielded=False)

    # two wide lines face each other twice, once from each side
    seen, found = set(), []
    for pair in pairs.each():
        key = tuple(sorted(undirected(edge) for edge in (pair.first, pair.second)))
        if key in seen:
            continue
        seen.add(key)
        center = pair.bbox().center()
        found.append(Violation(rule.name, rule.layer, cell.to_um(center.x), cell.to_um(center.y),
                               cell.to_um(pair.distance()), rule.space, cell.to_um(run_length(pair))))
    return found


def check(path):
    """Every violation in the GDS at path, in a fixed order, or KitRuleError."""
    cell = Cell(path)
    found = latchup_ties(cell)
    for rule in WIDE_RULES:
        found += wide_spacing(cell, rule)
    order = {name: i for i, name in enumerate(["LU.b"] + [rule.name for rule in WIDE_RULES])}
    return sorted(found, key=lambda v: (order[v.rule], v.y, v.x))


def summary(files, violations, unreadable):
    if not violations and not unreadable:
        return f"kit rules: no violations in {files} file{'s' if files != 1 else ''}"
    worst = {}
    count = {}
    for v in violations:
        count[v.rule] = count.get(v.rule, 0) + 1
        if v.rule not in worst or worse(v, worst[v.rule]):
            worst[v.rule] = v
    parts = []
    for rule, v in worst.items():
        value = "no tie" if v.value is None else f"{v.value:.3f} um"
        parts.append(f"{rule} {count[rule]}, worst {value}")
    line = f"kit rules: {len(violations)} violation{'s' if len(violations) != 1 else ''} in {files} file{'s' if files != 1 else ''}"
    if parts:
        line += f" ({'; '.join(parts)})"
    if unreadable:
        line += f", {unreadable} file{'s' if unreadable != 1 else ''} not checked"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m euclay.kit_rules",
                                     description="Measure LU.b and the wide-line spacing rules of SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)

    violations, unreadable = [], 0
    for path in args.gds:
        try:
            found = check(path)
        except KitRuleError as error:
            print(f"{path}: not checked: {error}")
            unreadable += 1
            continue
        for v in found:
            print(f"{path}: {v.describe()}")
        violations += found

    print(summary(len(args.gds), violations, unreadable))
    if unreadable:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
