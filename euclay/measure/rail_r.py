"""Resistance of a supply rail from its pin to each cell's feed, from the drawn metal and the kit's sheet and via resistances."""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from .. import tables


class RailError(ValueError):
    """An input that is missing or garbled, or a rail that is not connected as drawn."""


# the kit's KLayout layer table, bottom up, with the plane or contact that names each in Magic's extraction rules
STACK = [
    ("Metal1", 8, "metal1"),
    ("Via1", 19, "via1"),
    ("Metal2", 10, "metal2"),
    ("Via2", 29, "via2"),
    ("Metal3", 30, "metal3"),
    ("Via3", 49, "via3"),
    ("Metal4", 50, "metal4"),
    ("Via4", 66, "via4"),
    ("Metal5", 67, "metal5"),
    ("TopVia1", 125, "via5"),
    ("TopMetal1", 126, "metal6"),
    ("TopVia2", 133, "via6"),
    ("TopMetal2", 134, "metal7"),
]
DRAWING, LABEL, PIN, TEXT = 0, 1, 2, 25
METALS = [name for name, _, magic in STACK if magic.startswith("metal")]
TOP_METALS = ("TopMetal1", "TopMetal2")
GDS_LAYER = {name: number for name, number, _ in STACK}
MAGIC_NAME = {name: magic for name, _, magic in STACK}

STEP_UM = 0.25
TOP_STEP_UM = 0.5
EXTRACT = ("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")


# kit resistances

def extract_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RailError("PDK_ROOT is not set: the kit's Magic extraction rules cannot be found")
    return pathlib.Path(root).joinpath(*EXTRACT)


def kit_resistances(path=None):
    """{layer: ohm per square for a metal, ohm per cut for a via} for every layer of STACK, from
    the resist and contact rules of the typical variant (the unnamed one) of the first extraction
    style. Magic gives both in milliohms."""
    path = pathlib.Path(path) if path else extract_path()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RailError(f"extraction rules {path}: cannot read ({getattr(error, 'strerror', None) or error})") from None

    wanted = {magic: name for name, _, magic in STACK}
    found, inside, styles, typical = {}, False, 0, True
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]
        if not inside:
            inside = keyword == "extract" and len(words) == 1
            continue
        if keyword == "end":
            break
        if keyword == "style":
            styles += 1
            typical = True
            if styles > 1:
                break
        elif keyword == "variants":
            names = "".join(words[1:]).split(",")
            typical = "()" in names or "*" in names
        elif keyword in ("resist", "contact") and typical and len(words) >= 2:
            magic = words[1].rsplit("/", 1)[-1] if keyword == "resist" else words[1]
            if magic not in wanted or magic.startswith("via") != (keyword == "contact"):
                continue
            if len(words) < 3 or not re.fullmatch(r"\d+(?:\.\d+)?", words[2]):
                raise RailError(f"extraction rules {path} line {number}: cannot read the value of {raw.strip()!r}")
            value = float(words[2]) / 1000.0
            if magic in found and found[magic] != value:
                raise RailError(f"extraction rules {path} line {number}: {magic} is given twice in the typical variant")
            found[magic] = value

    if not inside:
        raise RailError(f"extraction rules {path}: no extract section")
    missing = [f"{magic} ({name})" for magic, name in wanted.items() if magic not in found]
    if missing:
        raise RailError(f"extraction rules {path}: no typical resist or contact rule for {', '.join(missing)}")
    zero = [wanted[magic] for magic, value in found.items() if value <= 0]
    if zero:
        raise RailError(f"extraction rules {path}: zero resistance for {', '.join(zero)}")
    return {wanted[magic]: value for magic, value in found.items()}


# sinks

class Sink:
    def __init__(self, name, layer, box_um, current_ma):
        self.name, self.layer, self.box_um, self.current_ma = name, layer, box_um, current_ma


def read_box(value, where):
    if not isinstance(value, list) or len(value) != 4:
        raise RailError(f"{where} = {value!r} is not [x1, y1, x2, y2] in um")
    x1, y1, x2, y2 = (tables.finite(v, where, RailError) for v in value)
    if not (x1 < x2 and y1 < y2):
        raise RailError(f"{where} = {value!r} is not a box with x1 < x2 and y1 < y2")
    return (x1, y1, x2, y2)


def read_sinks(path):
    """[Sink] from a TOML file of [[sink]] tables (name, layer, box_um, and current_ma unless the
    file gives one current_ma for every sink)."""
    document = tables.read(path, "sinks", RailError)
    tables.keys(document, ["sink"], str(path), RailError, optional=["current_ma"])
    default = document.get("current_ma")
    if default is not None:
        default = tables.finite(default, f"{path}: current_ma", RailError)
    entries = document["sink"]
    if not isinstance(entries, list) or not entries:
        raise RailError(f"{path}: no [[sink]] table")

    sinks = []
    for index, entry in enumerate(entries):
        where = f"{path}: sink {index + 1}"
        tables.keys(entry, ["name", "layer", "box_um"], where, RailError, optional=["current_ma"])
        name, layer = entry["name"], entry["layer"]
        if not isinstance(name, str) or not name:
            raise RailError(f"{where}: name {name!r} is not a name")
        where = f"{path}: sink {name}"
        if layer not in METALS:
            raise RailError(f"{where}: layer {layer!r} is not one of {', '.join(METALS)}")
        current = entry.get("current_ma", default)
        if current is None:
            raise RailError(f"{where}: no current_ma, and the file gives none for every sink")
        current = tables.finite(current, f"{where}: current_ma", RailError)
        sinks.append(Sink(name, layer, read_box(entry["box_um"], f"{where}: box_um"), current))

    names = [sink.name for sink in sinks]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RailError(f"{path}: sink {', '.join(twice)} is given more than once")
    return sinks


# layout and net

def read_layout(path, cell):
    import klayout.db as kdb
    path = pathlib.Path(path)
    if not path.is_file():
        raise RailError(f"GDS {path} is missing")
    if path.stat().st_size == 0:
        raise RailError(f"GDS {path} is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailError(f"GDS {path} is garbled ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        cells = sorted(c.name for c in layout.top_cells())
        raise RailError(f"GDS {path} has no cell {cell} (top cells: {', '.join(cells) or 'none'})")
    return layout, layout.cell(cell)


class Net:
    """The shapes of the metal and via layers of one layout, flattened, and the part of them
    connected to a seed through metal overlap and via cuts."""

    def __init__(self, layout, top, metals):
        import klayout.db as kdb
        self.kdb, self.layout, self.top = kdb, layout, top
        self.dbu = layout.dbu
        self.metals = [name for name in METALS if name in metals]
        order = [name for name, _, _ in STACK]
        self.vias = []
        for lower, upper in zip(self.metals, self.metals[1:]):
            between = order[order.index(lower) + 1:order.index(upper)]
            if len(between) == 1:
                self.vias.append((between[0], lower, upper))
        self.drawn = {name: self.region(name, DRAWING).merged() for name in self.metals}
        self.drawn.update({via: self.region(via, DRAWING).merged() for via, _, _ in self.vias})
        if all(region.is_empty() for region in self.drawn.values()):
            raise RailError(f"cell {top.name} has no shapes on {', '.join(self.metals)} or the vias between them")

    def region(self, name, purpose):
        index = self.layout.find_layer(self.kdb.LayerInfo(GDS_LAYER[name], purpose))
        return self.kdb.Region() if index is None else self.kdb.Region(self.top.begin_shapes_rec(index))

    def box(self, box_um):
        x1, y1, x2, y2 = (round(v / self.dbu) for v in box_um)
        return self.kdb.Box(x1, y1, x2, y2)

    def labels(self, text):
        """[(layer, x, y, pin boxes)] for every label reading text on a metal's text, label or pin
        purpose; the pin boxes are the pin-purpose shapes under the label."""
        out = []
        for name in self.metals:
            pins = self.region(name, PIN)
            for purpose in (TEXT, LABEL, PIN):
                index = self.layout.find_layer(self.kdb.LayerInfo(GDS_LAYER[name], purpose))
                if index is None:
                    continue
                for label in self.kdb.Texts(self.top.begin_shapes_rec(index)).each():
                    if label.string != text:
                        continue
                    x, y = label.position().x, label.position().y
                    spot = self.kdb.Region(self.kdb.Box(x - 1, y - 1, x + 1, y + 1))
                    if self.drawn[name].interacting(spot).is_empty():
                        raise RailError(f"label {text} on {name} at ({x * self.dbu:g}, {y * self.dbu:g}) um is not on {name} metal")
                    under = [p.bbox() for p in pins.interacting(spot).each()]
                    out.append((name, x, y, under))
        return out

    def grow(self, seeds):
        """The net's shapes from seeds ({metal: region}): every metal polygon touching a seed, and
        everything joined to those through via cuts, repeated until nothing is added."""
        net = {name: self.kdb.Region() for name in self.drawn}
        for name, seed in seeds.items():
            net[name] = self.drawn[name].interacting(seed)
        count = -1
        while count != sum(region.count() for region in net.values()):
            count = sum(region.count() for region in net.values())
            for via, lower, upper in self.vias:
                net[via] = self.drawn[via].interacting(net[lower]) + self.drawn[via].interacting(net[upper])
                net[via].merge()
            for via, lower, upper in self.vias:
                for metal in (lower, upper):
                    net[metal] = (net[metal] + self.drawn[metal].interacting(net[via])).merged()
        return net


# grid

class Grid:
    """One metal layer of the net on a square grid. Each cell holds the fraction of its area that
    is metal. Two neighbouring cells are joined by two half cells in series, each of conductance
    2 f / Rs, so a strap that covers part of a row or column is taken at its drawn width. A source
    or sink box ties the cells it overlaps at their centres, which adds about half a step of strap
    at each box (0.5 % on a 50 um strap at 0.25 um), so the figure errs on the high side."""

    def __init__(self, name, region, step, offset):
        self.name, self.step = name, step
        box = region.bbox()
        self.x0 = box.left // step * step
        self.y0 = box.bottom // step * step
        nx = -(-(box.right - self.x0) // step)
        ny = -(-(box.top - self.y0) // step)
        self.cover = np.zeros((nx, ny))
        for piece in region.decompose_trapezoids_to_region().each():
            self.add(piece)
        np.clip(self.cover, 0.0, 1.0, out=self.cover)
        self.cover[self.cover < 1e-9] = 0.0
        filled = self.cover > 0
        self.node = np.full((nx, ny), -1, dtype=np.int64)
        self.node[filled] = offset + np.arange(int(filled.sum()))
        self.count = int(filled.sum())

    def spans(self, low, high, origin, size):
        """(first index, fractions of a step) of the cells [low, high] covers along one axis."""
        first = max(int((low - origin) // self.step), 0)
        last = min(math.ceil((high - origin) / self.step), size)
        edges = origin + self.step * np.arange(first, last + 1, dtype=float)
        overlap = np.minimum(edges[1:], high) - np.maximum(edges[:-1], low)
        return first, np.clip(overlap, 0.0, None) / self.step

    def add(self, piece):
        nx, ny = self.cover.shape
        box = piece.bbox()
        if piece.is_box():
            i, fx = self.spans(box.left, box.right, self.x0, nx)
            j, fy = self.spans(box.bottom, box.top, self.y0, ny)
            self.cover[i:i + len(fx), j:j + len(fy)] += np.outer(fx, fy)
            return

        # a trapezoid: each row takes the piece's width at the row's middle
        points = [(p.x, p.y) for p in piece.each_point_hull()]
        bottom = sorted(x for x, y in points if y == box.bottom)
        top = sorted(x for x, y in points if y == box.top)
        height = box.top - box.bottom
        j, fy = self.spans(box.bottom, box.top, self.y0, ny)
        for row, fraction in enumerate(fy):
            if fraction <= 0:
                continue
            low = max(box.bottom, self.y0 + (j + row) * self.step)
            high = min(box.top, low + fraction * self.step)
            t = ((low + high) / 2 - box.bottom) / height
            left = bottom[0] + t * (top[0] - bottom[0])
            right = bottom[-1] + t * (top[-1] - bottom[-1])
            i, fx = self.spans(left, right, self.x0, nx)
            self.cover[i:i + len(fx), j + row] += fx * fraction

    def edges(self, sheet):
        """(a, b, conductance) of every pair of neighbouring metal cells."""
        out = []
        for axis in (0, 1):
            a = self.cover[:-1, :] if axis == 0 else self.cover[:, :-1]
            b = self.cover[1:, :] if axis == 0 else self.cover[:, 1:]
            na = self.node[:-1, :] if axis == 0 else self.node[:, :-1]
            nb = self.node[1:, :] if axis == 0 else self.node[:, 1:]
            both = (a > 0) & (b > 0)
            g = 2.0 / sheet * a[both] * b[both] / (a[both] + b[both])
            out.append((na[both], nb[both], g))
        return out

    def cells(self, box):
        """Node numbers of the metal cells whose area overlaps box (in dbu)."""
        nx, ny = self.cover.shape
        i1 = max(int((box.left - self.x0) // self.step), 0)
        i2 = min(math.ceil((box.right - self.x0) / self.step), nx)
        j1 = max(int((box.bottom - self.y0) // self.step), 0)
        j2 = min(math.ceil((box.top - self.y0) / self.step), ny)
        if i1 >= i2 or j1 >= j2:
            return np.zeros(0, dtype=np.int64)
        nodes = self.node[i1:i2, j1:j2].ravel()
        return nodes[nodes >= 0]

    def under(self, box):
        """The node of the metal cell holding the middle of box (a via cut), or else of the cell
        under box with the most metal, or None where box has no metal under it."""
        nx, ny = self.cover.shape
        i = int((box.center().x - self.x0) // self.step)
        j = int((box.center().y - self.y0) // self.step)
        if 0 <= i < nx and 0 <= j < ny and self.node[i, j] >= 0:
            return int(self.node[i, j])
        i1 = max(int((box.left - self.x0) // self.step), 0)
        i2 = min(math.ceil((box.right - self.x0) / self.step), nx)
        j1 = max(int((box.bottom - self.y0) // self.step), 0)
        j2 = min(math.ceil((box.top - self.y0) / self.step), ny)
        if i1 >= i2 or j1 >= j2:
            return None
        patch = self.cover[i1:i2, j1:j2]
        if patch.max() <= 0:
            return None
        i, j = np.unravel_index(np.argmax(patch), patch.shape)
        return int(self.node[i1 + i, j1 + j])


# measurement

class Result:
    def __init__(self, sinks, resistance, drop, nodes, steps):
        self.sinks, self.resistance, self.drop, self.nodes, self.steps = sinks, resistance, drop, nodes, steps

    def worst(self, values):
        order = sorted(range(len(self.sinks)), key=lambda k: self.sinks[k].name)
        k = max(order, key=lambda k: values[k])
        return self.sinks[k].name, values[k]

    def table(self):
        lines = ["| sink | layer | resistance (ohm) | current (mA) | drop (mV) |",
                 "| --- | --- | ---: | ---: | ---: |"]
        for sink, ohm, volt in zip(self.sinks, self.resistance, self.drop):
            lines.append(f"| {sink.name} | {sink.layer} | {ohm:.5f} | {sink.current_ma:g} | {volt * 1e3:.3f} |")
        name_r, ohm = self.worst(self.resistance)
        name_v, volt = self.worst(self.drop)
        lines.append(f"| worst | | {ohm:.5f} ({name_r}) | | {volt * 1e3:.3f} ({name_v}) |")
        return "\n".join(lines)

    def record(self):
        name_r, ohm = self.worst(self.resistance)
        name_v, volt = self.worst(self.drop)
        return {
            "sinks": [{"name": s.name, "layer": s.layer, "box_um": list(s.box_um), "resistance_ohm": r,
                       "current_ma": s.current_ma, "drop_mv": v * 1e3}
                      for s, r, v in zip(self.sinks, self.resistance, self.drop)],
            "worst_resistance": {"sink": name_r, "ohm": ohm},
            "worst_drop": {"sink": name_v, "mv": volt * 1e3},
            "nodes": self.nodes,
            "step_um": self.steps,
        }


def measure(gds, cell, sinks, net=None, source=None, metals=None, step_um=STEP_UM, top_step_um=TOP_STEP_UM,
            extract=None):
    """Result of the rail of gds's cell fed at the label net, or at source (layer, box in um), to
    each of sinks. Each resistance is taken with the other sinks open, each drop with every sink
    drawing its current together."""
    if net is None and source is None:
        raise RailError("no source: give the rail's pin label (--net) or a source box (--source)")
    if net is not None and source is not None:
        raise RailError("give the rail's pin label (--net) or a source box (--source), not both")
    resist = kit_resistances(extract)
    metals = list(metals or METALS)
    unknown = [name for name in metals if name not in METALS]
    if unknown:
        raise RailError(f"layer {', '.join(unknown)} is not one of {', '.join(METALS)}")
    if not sinks:
        raise RailError("no sinks")
    layout, top = read_layout(gds, cell)
    shapes = Net(layout, top, metals)
    dbu = layout.dbu

    steps = {}
    for name in shapes.metals:
        value = top_step_um if name in TOP_METALS else step_um
        value = tables.finite(value, f"grid step of {name}", RailError)
        steps[name] = round(value / dbu)
        if steps[name] < 1 or abs(steps[name] * dbu - value) > 1e-9:
            raise RailError(f"grid step {value:g} um of {name} is not a whole number of database units ({dbu:g} um)")

    # the source: the pin boxes under the labels, else the point of each label
    if net is not None:
        found = shapes.labels(net)
        if not found:
            raise RailError(f"no label {net} on {', '.join(shapes.metals)} of cell {cell}")
        feeds = []
        for name, x, y, pins in found:
            boxes = pins or [shapes.kdb.Box(x - 1, y - 1, x + 1, y + 1)]
            feeds += [(name, box) for box in boxes]
        where = f"label {net}"
    else:
        name, box_um = source
        if name not in shapes.metals:
            raise RailError(f"source layer {name} is not among the layers {', '.join(shapes.metals)}")
        feeds = [(name, shapes.box(read_box(list(box_um), "source box")))]
        where = f"source box on {name}"
        if shapes.drawn[name].interacting(shapes.kdb.Region(feeds[0][1])).is_empty():
            raise RailError(f"the {where} touches no {name} metal")

    seeds = {}
    for name, box in feeds:
        seeds.setdefault(name, shapes.kdb.Region()).insert(box)
    net_shapes = shapes.grow(seeds)

    # every sink must sit on the net's metal
    for sink in sinks:
        if sink.layer not in shapes.metals:
            raise RailError(f"sink {sink.name} is on {sink.layer}, not among the layers {', '.join(shapes.metals)}")
        spot = shapes.kdb.Region(shapes.box(sink.box_um))
        if net_shapes[sink.layer].interacting(spot).is_empty():
            if shapes.drawn[sink.layer].interacting(spot).is_empty():
                raise RailError(f"sink {sink.name} does not touch the net: no {sink.layer} metal in its box")
            raise RailError(f"sink {sink.name} is not connected to the {where}: its {sink.layer} metal is another net")

    # grids
    grids, offset = {}, 0
    for name in shapes.metals:
        if net_shapes[name].is_empty():
            continue
        grids[name] = Grid(name, net_shapes[name], steps[name], offset)
        offset += grids[name].count
    total = offset

    rows, cols, conductance = [], [], []
    for name, grid in grids.items():
        for a, b, g in grid.edges(resist[name]):
            rows.append(a), cols.append(b), conductance.append(g)

    for via, lower, upper in shapes.vias:
        if lower not in grids or upper not in grids:
            continue
        pairs = []
        for cut in net_shapes[via].each():
            a, b = grids[lower].under(cut.bbox()), grids[upper].under(cut.bbox())
            if a is not None and b is not None:
                pairs.append((a, b))
        if pairs:
            pairs = np.array(pairs, dtype=np.int64)
            rows.append(pairs[:, 0]), cols.append(pairs[:, 1])
            conductance.append(np.full(len(pairs), 1.0 / resist[via]))

    # source cells to ground, each sink's cells to one node
    merged = np.arange(total, dtype=np.int64)
    ground = total
    source_cells = np.concatenate([grids[name].cells(box) for name, box in feeds if name in grids] + [np.zeros(0, dtype=np.int64)])
    if not len(source_cells):
        raise RailError(f"the {where} covers no metal cell of the grid")
    merged[source_cells] = ground
    sink_node = []
    owner = {}
    for k, sink in enumerate(sinks):
        cells = grids[sink.layer].cells(shapes.box(sink.box_um))
        if not len(cells):
            raise RailError(f"sink {sink.name} covers no metal cell of the {sink.layer} grid")
        if np.any(merged[cells] == ground):
            raise RailError(f"sink {sink.name} overlaps the {where}")
        for cell_number in cells:
            if int(cell_number) in owner:
                raise RailError(f"sinks {owner[int(cell_number)]} and {sink.name} share a grid cell")
            owner[int(cell_number)] = sink.name
        merged[cells] = cells[0]
        sink_node.append(int(cells[0]))

    a = merged[np.concatenate(rows)] if rows else np.zeros(0, dtype=np.int64)
    b = merged[np.concatenate(cols)] if cols else np.zeros(0, dtype=np.int64)
    g = np.concatenate(conductance) if conductance else np.zeros(0)
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]

    # only the part joined to the source can carry current
    graph = scipy.sparse.coo_matrix((np.ones(len(a)), (a, b)), shape=(total + 1, total + 1))
    _, component = scipy.sparse.csgraph.connected_components(graph, directed=False)
    live = component == component[ground]
    for sink, node in zip(sinks, sink_node):
        if not live[node]:
            raise RailError(f"sink {sink.name} is not connected to the {where} on the grid "
                            f"(a joint finer than the {steps[sink.layer] * dbu:g} um step?)")
    live[ground] = False
    number = np.full(total + 1, -1, dtype=np.int64)
    number[live] = np.arange(int(live.sum()))
    size = int(live.sum())

    a, b = number[a], number[b]
    inner = (a >= 0) & (b >= 0)
    diagonal = np.zeros(size)
    np.add.at(diagonal, a[a >= 0], g[a >= 0])
    np.add.at(diagonal, b[b >= 0], g[b >= 0])
    matrix = scipy.sparse.coo_matrix(
        (np.concatenate([diagonal, -g[inner], -g[inner]]),
         (np.concatenate([np.arange(size), a[inner], b[inner]]),
          np.concatenate([np.arange(size), b[inner], a[inner]]))), shape=(size, size)).tocsc()

    # one factorization for a unit current into each sink and for the sinks' currents together
    targets = number[sink_node]
    drive = np.zeros((size, len(sinks) + 1))
    drive[targets, np.arange(len(sinks))] = 1.0
    drive[targets, len(sinks)] = [sink.current_ma * 1e-3 for sink in sinks]
    solution = scipy.sparse.linalg.splu(matrix, permc_spec="MMD_AT_PLUS_A").solve(drive)
    resistance = [float(solution[targets[k], k]) for k in range(len(sinks))]
    drop = [float(solution[targets[k], len(sinks)]) for k in range(len(sinks))]
    if not all(math.isfinite(v) for v in resistance + drop):
        raise RailError("the conductance network did not solve to finite voltages")
    return Result(sinks, resistance, drop, size, {name: steps[name] * dbu for name in grids})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--net", help="the label of the rail's pin on a metal layer")
    parser.add_argument("--source", nargs=5, metavar=("LAYER", "X1", "Y1", "X2", "Y2"),
                        help="a source box in um on a metal layer, in place of --net")
    parser.add_argument("--sinks", required=True, help="TOML file of [[sink]] tables")
    parser.add_argument("--layers", help=f"comma-separated metals to take (default {','.join(METALS)})")
    parser.add_argument("--step", type=float, default=STEP_UM, help="grid step in um, Metal1 to Metal5")
    parser.add_argument("--top-step", type=float, default=TOP_STEP_UM, help="grid step in um, TopMetal1 and TopMetal2")
    parser.add_argument("--extract", help="Magic extraction rules (default: the kit's under $PDK_ROOT)")
    parser.add_argument("--json", help="also write the result as JSON to this file")
    parser.add_argument("--max-ohm", type=float, help="fail when a sink's resistance is above this")
    args = parser.parse_args(argv)

    label = args.net or (f"source on {args.source[0]}" if args.source else "rail")
    try:
        source = None
        if args.source:
            try:
                source = (args.source[0], [float(v) for v in args.source[1:]])
            except ValueError:
                raise RailError(f"source box {' '.join(args.source[1:])} is not four numbers in um") from None
        metals = [name.strip() for name in args.layers.split(",")] if args.layers else None
        sinks = read_sinks(args.sinks)
        result = measure(args.gds, args.cell, sinks, net=args.net, source=source, metals=metals,
                         step_um=args.step, top_step_um=args.top_step, extract=args.extract)
    except RailError as error:
        print(f"rail_r {args.cell} {label}: FAIL {error}")
        return 1

    print(result.table())
    steps = ", ".join(f"{name} {step:g} um" for name, step in result.steps.items())
    print(f"\ngrid: {steps}; {result.nodes} nodes")
    if args.json:
        record = {"gds": str(args.gds), "cell": args.cell, "net": args.net,
                  "source": None if source is None else {"layer": source[0], "box_um": source[1]}}
        record.update(result.record())
        pathlib.Path(args.json).write_text(json.dumps(record, indent=2) + "\n")
    if args.max_ohm is not None:
        name, ohm = result.worst(result.resistance)
        if not ohm <= args.max_ohm:
            print(f"rail_r {args.cell} {label}: FAIL sink {name} at {ohm:.5f} ohm, above {args.max_ohm:g} ohm")
            return 1
    print(f"rail_r {args.cell} {label}: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
