"""The Primitive record that every generator returns, and the instances a block places."""

import dataclasses
import re

from .tech import RuleError  # noqa: F401  (generators raise it; re-exported here)

IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class PortError(RuleError):
    """A port looked up by a name the cell does not have."""


class OverlapError(RuleError):
    """Two instances whose drawn shapes overlap."""


def check_name(name, what="cell name"):
    """name, if it is a plain identifier (letters, digits, underscore; not starting with a digit):
    Magic, GDS and SPICE all take it as one word. Anything else raises RuleError."""
    if not isinstance(name, str) or not IDENT.match(name):
        raise RuleError(f"{what} {name!r} is not a plain identifier (letters, digits and _, not starting with a digit)")
    return name


def shift(b, dx, dy, mirror=False):
    """Box b moved by (dx, dy); with mirror, first mirrored about x = 0 (x -> -x)."""
    x0, y0, x1, y1 = b
    if mirror:
        return (dx - x1, y0 + dy, dx - x0, y1 + dy)
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def overlaps(a, b):
    """True if boxes a and b share area (touching edges do not count)."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


@dataclasses.dataclass
class Instance:
    """cell placed in a parent under the use name `name`, its origin moved by (dx, dy) nm, mirrored
    about its own x = 0 first where mirror is true; nets maps each of the cell's ports to the
    parent's net (every port must be mapped)."""
    name: str
    cell: "Primitive"
    dx: int
    dy: int
    nets: dict
    mirror: bool = False

    def __post_init__(self):
        check_name(self.name, "instance name")
        for v, what in ((self.dx, "dx"), (self.dy, "dy")):
            if isinstance(v, bool) or not isinstance(v, int):
                raise RuleError(f"instance {self.name}: {what} = {v!r} is not a whole number of nm")
        from .tech import GRID
        if self.dx % GRID or self.dy % GRID:
            raise RuleError(f"instance {self.name}: offset ({self.dx}, {self.dy}) nm is off the {GRID} nm grid")
        unknown = [p for p in self.nets if p not in self.cell.ports]
        if unknown:
            raise PortError(f"instance {self.name} of {self.cell.name}: no port {', '.join(unknown)} "
                            f"(ports: {' '.join(self.cell.ports)})")
        missing = [p for p in self.cell.ports if p not in self.nets]
        if missing:
            raise PortError(f"instance {self.name} of {self.cell.name}: port {', '.join(missing)} is not connected")
        for p, net in self.nets.items():
            check_name(net, f"instance {self.name}: net of port {p}")

    def port(self, name, layer=None):
        """(layer, box) of the cell's port `name` in the parent's coordinates: the port's label shape
        (on `layer` where the port has labels on several layers). An unknown name raises PortError."""
        if name not in self.cell.ports:
            raise PortError(f"instance {self.name} of {self.cell.name}: no port {name!r} "
                            f"(ports: {' '.join(self.cell.ports)})")
        found = [(lay, b) for text, lay, b in self.cell.all_labels() if text == name and (layer is None or lay == layer)]
        if not found:
            raise PortError(f"instance {self.name} of {self.cell.name}: port {name!r} has no label"
                            + (f" on {layer}" if layer else ""))
        lay, b = found[0]
        return lay, shift(b, self.dx, self.dy, self.mirror)

    def flat_shapes(self):
        return [(layer, shift(b, self.dx, self.dy, self.mirror)) for layer, b in self.cell.flat_shapes()]

    @property
    def bbox(self):
        return shift(self.cell.bbox, self.dx, self.dy, self.mirror)


@dataclasses.dataclass
class Primitive:
    name: str
    kind: str
    params: dict
    shapes: list      # (layer, (x0, y0, x1, y1)) in nm, drawn in this cell
    labels: list      # (text, layer, (x0, y0, x1, y1)), each a port, in port order, on shapes of this cell
    spice: str        # the matching subcircuit (with the subcircuits of its instances before it)
    ports: list
    manifest: dict    # geometry facts: guard ring, dummies per row, rows
    instances: list = dataclasses.field(default_factory=list)   # Instance, each a subcell use

    def __post_init__(self):
        check_name(self.name)
        for p in self.ports:
            check_name(p, f"cell {self.name}: port")

    def all_labels(self):
        return list(self.labels)

    def own_spice(self):
        """This cell's own subcircuit out of self.spice (which holds its instances' subcircuits
        before it), with the comment lines just above it."""
        lines, block, keep = self.spice.splitlines(), [], []
        for line in lines:
            block.append(line)
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".ends":
                if any(w.split()[:2] == [".subckt", self.name] for w in block):
                    keep = block
                block = []
        if not keep:
            raise RuleError(f"cell {self.name}: its SPICE has no .subckt {self.name} ... .ends {self.name}")
        return "\n".join(keep) + "\n"

    def flat_shapes(self):
        """Every shape of the cell and of its instances, in this cell's coordinates."""
        out = list(self.shapes)
        for inst in self.instances:
            out += inst.flat_shapes()
        return out

    @property
    def bbox(self):
        boxes = [b for _, b in self.shapes] + [inst.bbox for inst in self.instances]
        if not boxes:
            raise RuleError(f"cell {self.name} draws nothing")
        xs0, ys0, xs1, ys1 = zip(*boxes)
        return (min(xs0), min(ys0), max(xs1), max(ys1))

    def cells(self):
        """This cell and every cell below it, each once, children before parents (the order Magic
        must draw them in). Two different cells with one name raise RuleError."""
        seen, order = {}, []

        def visit(cell):
            for inst in cell.instances:
                visit(inst.cell)
            if cell.name in seen:
                if seen[cell.name] is not cell:
                    raise RuleError(f"two different cells are named {cell.name}")
                return
            seen[cell.name] = cell
            order.append(cell)
        visit(self)
        return order

    @property
    def tcl(self):
        from .magic import cell_tcl
        return "".join(cell_tcl(c.name, c.shapes, c.labels, c.instances) for c in self.cells())


class Builder:
    """A block under construction: place() instances (named ports, no overlaps), paint() its own
    shapes, pin() a port on an instance's port shape, then primitive()."""

    def __init__(self, name):
        self.name = check_name(name)
        self.shapes, self.labels, self.instances = [], [], []

    def place(self, cell, name, dx, dy, nets, mirror=False):
        """Place cell as instance `name`, origin moved by (dx, dy) (mirrored about its x = 0 first
        where mirror is true); nets maps each of its ports to a net of this block. Refuses a
        duplicate name, and any drawn shape overlapping another instance's (touching is allowed)."""
        inst = Instance(name, cell, dx, dy, dict(nets), mirror)
        if any(i.name == name for i in self.instances):
            raise RuleError(f"{self.name}: two instances are named {name}")
        mine = inst.flat_shapes()
        for other in self.instances:
            if not overlaps(inst.bbox, other.bbox):
                continue
            theirs = [b for _, b in other.flat_shapes() if overlaps(b, inst.bbox)]
            for layer, a in mine:
                hit = next((b for b in theirs if overlaps(a, b)), None)
                if hit:
                    raise OverlapError(f"{self.name}: instance {name} ({cell.name}) overlaps instance {other.name} "
                                       f"({other.cell.name}): {layer} {a} against {hit} nm")
        self.instances.append(inst)
        return inst

    def paint(self, layer, b):
        x0, y0, x1, y1 = b
        if x1 <= x0 or y1 <= y0:
            raise RuleError(f"{self.name}: empty box {b} on {layer}")
        self.shapes.append((layer, tuple(b)))

    def pin(self, net, inst, port, layer=None):
        """Make `net` a port of this block on the shape of inst's port `port` (found by name): the
        shape is painted again in this cell, where signoff wants every port's label."""
        if inst.nets[port] != net:
            raise PortError(f"{self.name}: port {port} of {inst.name} is on net {inst.nets[port]}, not {net}")
        lay, b = inst.port(port, layer)
        self.paint(lay, b)
        self.labels.append((net, lay, b))

    def label(self, net, layer, b):
        """A port label on a shape this block draws itself."""
        self.paint(layer, b)
        self.labels.append((net, layer, tuple(b)))

    def spice(self, ports, lines=(), comment=""):
        """The block's subcircuit: the subcircuits of its instances' cells (each once), then its own,
        an X line for each instance in the cell's port order."""
        from .spice import subckt
        xs = [f"X{i.name} {' '.join(i.nets[p] for p in i.cell.ports)} {i.cell.name}" for i in self.instances]
        children, seen = [], set()
        for inst in self.instances:
            for c in inst.cell.cells():
                if c.name not in seen:
                    seen.add(c.name)
                    children.append(c.own_spice())
        return "".join(children) + subckt(self.name, ports, list(lines) + xs, comment)

    def primitive(self, kind, params, ports, manifest, spice):
        order = {p: i for i, p in enumerate(ports)}
        unknown = [t for t, _, _ in self.labels if t not in order]
        if unknown:
            raise PortError(f"{self.name}: label {', '.join(unknown)} is not a port")
        unlabelled = [p for p in ports if p not in {t for t, _, _ in self.labels}]
        if unlabelled:
            raise PortError(f"{self.name}: port {', '.join(unlabelled)} has no label")
        labels = sorted(self.labels, key=lambda lab: order[lab[0]])
        return Primitive(self.name, kind, params, self.shapes, labels, spice, list(ports), manifest, self.instances)
