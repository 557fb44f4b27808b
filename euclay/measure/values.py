"""Reading figures that signoff and ngspice print, failing on anything missing or garbled.

- signoff's spec/values.csv: row,where,value,unit,netlist; 'where' is 'CORNER temp=T vtune=V ...'
- a bench's own output: lines 'name = value' (ngspice print), as signoff reads them.
"""

import argparse
import csv
import io
import math
import re
import sys


class FigureError(ValueError):
    """A figure that is missing, unparsed or not a finite number."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, what):
    text = text.strip()
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{what}: {text!r} is not finite")
    return value


def read_text(path):
    """The text of a file of figures, or FigureError naming it (a missing or unreadable file)."""
    import pathlib
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise FigureError(f"{path}: cannot read ({getattr(err, 'strerror', None) or err})") from None


def signoff_folder(signoff_dir):
    """The run folder a bench's post works in ($SIGNOFF_DIR), or FigureError when it is unset or
    not a folder. The one check of every post (butter, settle, fft)."""
    import pathlib
    if not signoff_dir:
        raise FigureError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(signoff_dir)
    if not folder.is_dir():
        raise FigureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def parse_where(where):
    """'ss temp=-40 vtune=1.3' -> ('ss', {'temp': -40.0, 'vtune': 1.3})."""
    words = where.split()
    if not words or "=" in words[0]:
        raise FigureError(f"where {where!r} names no corner")
    params = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep or not key:
            raise FigureError(f"where {where!r}: {word!r} is not KEY=VALUE")
        params[key] = number(value, f"where {where!r} {key}")
    return words[0], params


def read_values(text, netlist=None, rows=None):
    """{(row, corner, (sorted params)): value} from a values.csv text; optionally only one netlist kind
    and only the named rows (others, such as rows of mismatch samples, are passed over unread)."""
    reader = csv.reader(io.StringIO(text))
    head = next(reader, None)
    if head is None or head[:3] != ["row", "where", "value"]:
        raise FigureError(f"values.csv: header {head!r} is not row,where,value,...")
    found = {}
    for n, line in enumerate(reader, start=2):
        if not line or not any(cell.strip() for cell in line):
            continue
        if len(line) != len(head):
            raise FigureError(f"values.csv line {n}: {len(line)} fields, the header has {len(head)}")
        record = dict(zip(head, line))
        if netlist and record.get("netlist") != netlist or rows is not None and record["row"] not in rows:
            continue
        corner, params = parse_where(record["where"])
        key = (record["row"], corner, tuple(sorted(params.items())))
        if key in found:
            raise FigureError(f"values.csv line {n}: {record['row']} at {record['where']} appears twice")
        found[key] = number(record["value"], f"values.csv line {n} ({record['row']})")
    if not found:
        raise FigureError("values.csv holds no figure" + (f" of the {netlist} netlist" if netlist else ""))
    if rows is not None and (absent := [row for row in rows if row not in {key[0] for key in found}]):
        raise FigureError(f"values.csv holds no figure of the rows {', '.join(absent)}")
    return found


def lookup(values, row, corner, **params):
    key = (row, corner, tuple(sorted((k, float(v)) for k, v in params.items())))
    if key not in values:
        raise FigureError(f"no {row} at {corner} {params}")
    return values[key]


def bench_figures(text, names):
    """{name: value} of 'name = value' lines for each wanted name; a missing, repeated or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FigureError(f"{match[1]} is printed twice")
        found[match[1]] = number(match[2], match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return found


class ErrorParser(argparse.ArgumentParser):
    """A command line's parser whose errors print 'Error: ...' on stdout and exit 2, as the benches'
    post scripts report every other failure (a run log keeps stdout)."""

    def error(self, message):
        print(f"Error: {message}")
        sys.exit(2)
