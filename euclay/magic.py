"""A small Magic Tcl writer: one flat cell of painted boxes and port labels, then GDS."""


def um(nm):
    return f"{nm / 1000:.3f}um"


def box(b):
    x0, y0, x1, y1 = b
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {b}")
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def cell_tcl(name, shapes, labels):
    """Tcl that draws the cell NAME from (layer, box) shapes and (text, layer, box) port labels."""
    lines = [f"# cell {name}: written by euclay.magic", f"cellname create {name}", f"load {name}", "snap internal"]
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
