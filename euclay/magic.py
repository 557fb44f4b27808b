"""A small Magic Tcl writer: a cell of painted boxes, subcell uses and port labels, then GDS."""


def um(nm):
    return f"{nm / 1000:.3f}um"


def box(b):
    x0, y0, x1, y1 = b
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {b}")
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def use_tcl(inst):
    """A subcell use: the cell inst.cell (drawn and saved before) with its origin at (dx, dy), named
    inst.name; 'h' mirrors it about its own x = 0 first (x -> -x)."""
    orient = " h" if inst.mirror else ""
    return [f"getcell {inst.cell.name}{orient} child 0um 0um parent {um(inst.dx)} {um(inst.dy)}", f"identify {inst.name}"]


def cell_tcl(name, shapes, labels, instances=()):
    """Tcl that draws the cell NAME from (layer, box) shapes, subcell uses (euclay.primitive.Instance,
    their cells drawn before) and (text, layer, box) port labels."""
    lines = [f"# cell {name}: written by euclay.magic", f"cellname create {name}", f"load {name}", "snap internal"]
    for inst in instances:
        lines += ["box 0 0 0 0"] + use_tcl(inst)
    by_layer = {}
    for layer, b in shapes:
        by_layer.setdefault(layer, []).append(b)
    for layer, boxes in by_layer.items():
        for b in boxes:
            lines += [box(b), f"paint {layer}"]
    for index, (text, layer, b) in enumerate(labels, start=1):
        lines += [box(b), f"label {text} c {layer}", "select area label", f"port make {index}", "select clear"]
    lines += ["box 0 0 0 0", f"save {name}"]
    return "\n".join(line for line in lines if line) + "\n"


def gds_tcl(name, gds_path):
    return f"load {name}\ngds write {gds_path}\n"
