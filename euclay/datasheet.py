"""Datasheet tables of a sign-off run's values.csv, one row per point and one column per specification row."""

import argparse
import csv
import io
import itertools
import pathlib
import sys
import time

from . import tables
from .measure.values import FigureError, number, read_values

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}
PARAM_UNITS = {"temp": "C", "vtune": "V", "vdd": "V"}
NOT_A_POINT = "n/a"


def read_config(path, root=ROOT):
    """([[corner]] tables, [[spec]] tables) of a signoff configuration and the files it includes
    (paths relative to the project's root, as signoff reads them); included files add up."""
    doc = tables.read(path, "a signoff configuration", FigureError)
    corners, specs = list(doc.get("corner", [])), list(doc.get("spec", []))
    includes = doc.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        inc_path = pathlib.Path(inc) if pathlib.Path(inc).is_absolute() else root / inc
        more_corners, more_specs = read_config(inc_path, root)
        corners += more_corners
        specs += more_specs
    return corners, specs


def spec_points(path, rows=None, root=ROOT):
    """{row: (unit, stretch, {(corner, params)})} of a signoff configuration: each [[spec]] row (or
    each of rows, which must be rows of it) and the points signoff judges it at, each corner ('corners',
    else every [[corner]]) by each combination of its 'at', params as read_values keys them (sorted
    (name, value) pairs; none for a row without 'at', as signoff writes 'tt'). A row over mismatch
    samples, or one whose 'at' is not numeric ('20f'), has no points to tabulate: taking it fails."""
    corners, specs = read_config(path, root)
    names = []
    for corner in corners:
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise FigureError(f"{path}: a [[corner]] without a name")
        names.append(corner["name"])
    if not names:
        raise FigureError(f"{path}: no [[corner]]")
    table = {}
    for spec in specs:
        name = spec.get("name") if isinstance(spec, dict) else None
        if not isinstance(name, str) or not name:
            raise FigureError(f"{path}: a [[spec]] row without a name")
        if name in table:
            raise FigureError(f"{path}: the row {name} is written twice")
        table[name] = spec
    if not table:
        raise FigureError(f"{path}: no [[spec]] row")
    if rows is not None and (unknown := [row for row in rows if row not in table]):
        raise FigureError(f"{', '.join(unknown)} is not a row of {path}")
    out = {}
    for name in table if rows is None else rows:
        spec = table[name]
        if "samples" in spec:
            raise FigureError(f"{path}: row {name} is over {spec['samples']} mismatch samples, not points: "
                              "leave it out with --rows")
        at = spec.get("at", {})
        if not isinstance(at, dict):
            raise FigureError(f"{path}: row {name}: at = {at!r} is not a table")
        axes = {key: value if isinstance(value, list) else [value] for key, value in at.items()}
        keys = sorted(axes)
        combos = [tuple((key, number(str(value), f"{path}: row {name} at {key}")) for key, value in zip(keys, combo))
                  for combo in itertools.product(*(axes[key] for key in keys))]
        points = set()
        for corner in spec.get("corners", names):
            if corner not in names:
                raise FigureError(f"{path}: row {name}: corner {corner!r} is not a [[corner]]")
            points |= {(corner, params) for params in combos}
        if not points:
            raise FigureError(f"{path}: row {name} has no point")
        out[name] = (spec.get("unit", ""), bool(spec.get("stretch", False)), points)
    return out


def units_of(text):
    """{row: unit} from a values.csv text (an empty unit for a ratio); a row with two units fails."""
    units = {}
    for n, record in enumerate(csv.DictReader(io.StringIO(text)), start=2):
        row, unit = record.get("row"), record.get("unit") or ""
        if units.setdefault(row, unit) != unit:
            raise FigureError(f"values.csv line {n}: {row} in {unit!r}, its other lines in {units[row]!r}")
    return units


def _where(corner, params):
    return " ".join([corner] + [f"{k}={v:g}" for k, v in params])


def check_points(values, points):
    """FigureError unless values holds each row of points at each of its points and nothing else."""
    have = {}
    for row, corner, params in values:
        if row not in points:
            raise FigureError(f"values.csv holds the row {row}, which is not a row of the table")
        have.setdefault(row, set()).add((corner, params))
    for row, want in points.items():
        got = have.get(row, set())
        if missing := sorted(want - got, key=_order):
            raise FigureError(f"{row} lacks a figure at {len(missing)} of its {len(want)} points: "
                              + "; ".join(_where(*p) for p in missing[:3]) + ("; ..." if len(missing) > 3 else ""))
        if extra := sorted(got - want, key=_order):
            raise FigureError(f"{row} has a figure at {_where(*extra[0])}, which is not one of its points")


def _order(point):
    return CORNER_ORDER.get(point[0], 9), point[0], point[1]


def table(values, run, units=None, points=None):
    """The markdown tables. points: {row: set of (corner, params)} that each row must hold (from
    spec_points); without it every row must hold every point that any row has. Any gap fails,
    because a datasheet cell left empty would read as met. Rows whose points name the same
    parameters share a table (most parameters first), and a cell at a point that is not its row's
    reads 'n/a'."""
    units = units or {}
    if points is None:
        every = {(corner, params) for _, corner, params in values}
        points = {row: every for row, _, _ in values}
    if not points:
        raise FigureError("no row to tabulate")
    check_points(values, points)
    groups = {}
    for row in sorted(points):
        kinds = {tuple(k for k, _ in params) for _, params in points[row]}
        if len(kinds) != 1:
            raise FigureError(f"{row}: its points name different parameters ({', '.join(map(str, sorted(kinds)))})")
        groups.setdefault(kinds.pop(), []).append(row)
    lines = [f"Generated by `python3 -m euclay.datasheet` on {time.strftime('%Y-%m-%d')} from {run}; do not edit by hand."]
    for keys, rows in sorted(groups.items(), key=lambda group: (-len(group[0]), group[0])):
        table_points = sorted(set().union(*(points[row] for row in rows)), key=_order)
        head = ["corner"] + [f"{k} ({PARAM_UNITS[k]})" if k in PARAM_UNITS else k for k in keys] + \
            [f"{row} ({units[row]})" if units.get(row) else row for row in rows]
        lines += ["", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for corner, params in table_points:
            cells = [corner] + [f"{v:g}" for _, v in params]
            for row in rows:
                cells.append(f"{values[row, corner, params]:.4g}" if (corner, params) in points[row] else NOT_A_POINT)
            lines.append("| " + " | ".join(cells) + " |")
        if any(points[row] != set(table_points) for row in rows):
            lines += ["", f"{NOT_A_POINT}: not a point of that row in the configuration."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("out")
    parser.add_argument("--config", required=True, help="the signoff configuration of the run (its rows and points)")
    parser.add_argument("--run", default=None, help="how to name the run in the table's header")
    parser.add_argument("--netlist", default="layout", choices=("layout", "schematic"))
    parser.add_argument("--rows", default=None, help="only these rows, with commas between them")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.values)
    if not path.is_file():
        raise SystemExit(f"datasheet: {path} is missing: run the sign-off first")
    try:
        rows = args.rows.split(",") if args.rows is not None else None
        try:
            spec = spec_points(args.config, rows)
        except FigureError as error:
            raise FigureError(f"--rows {args.rows}: {error}" if rows is not None else str(error)) from None
        rows = list(spec)
        raw = path.read_text()
        values = read_values(raw, netlist=args.netlist, rows=rows if args.rows is not None else None)
        units = units_of(raw)
        for row in rows:
            if row in units and units[row] != spec[row][0]:
                raise FigureError(f"{row} is in {units[row]!r}, its row of {args.config} in {spec[row][0]!r}")
        text = table(values, args.run or f"`{path}`", units, {row: spec[row][2] for row in rows})
    except FigureError as error:
        raise SystemExit(f"datasheet: {path}: {error}")
    pathlib.Path(args.out).write_text(text)


if __name__ == "__main__":
    sys.exit(main())
