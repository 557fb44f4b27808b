"""The Primitive record that every generator returns."""

import dataclasses


from .tech import RuleError  # noqa: F401  (generators raise it; re-exported here)


@dataclasses.dataclass
class Primitive:
    name: str
    kind: str
    params: dict
    shapes: list      # (layer, (x0, y0, x1, y1)) in nm
    labels: list      # (text, layer, (x0, y0, x1, y1)), each a port, in port order
    spice: str        # the matching subcircuit
    ports: list
    manifest: dict    # geometry facts: guard ring, dummies per row, rows

    @property
    def bbox(self):
        xs0, ys0, xs1, ys1 = zip(*(box for _, box in self.shapes))
        return (min(xs0), min(ys0), max(xs1), max(ys1))

    @property
    def tcl(self):
        from .magic import cell_tcl
        return cell_tcl(self.name, self.shapes, self.labels)
