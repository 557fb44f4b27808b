"""Readers of the figures that signoff and ngspice print, which refuse anything missing, cut short or garbled."""

import argparse
import csv
import io
import math
import re
import sys


class FigureError(ValueError):
    """A figure that is missing, unparsed or not a finite number."""


# digits on both sides of a point (a number cut after its point, '0.', is refused), an exponent whole
NUMBER = r"[-+]?(?:\d+(?:\.\d+)?|\.\d+)(?:[eE][-+]?\d+)?"
# a figure as a program printed it (ngspice's print and wrdata, signoff's values.csv, Python): as NUMBER,
# and an exponent, if any, with its sign and at least two digits, as printf writes it
PRINTED = r"[-+]?(?:\d+(?:\.\d+)?|\.\d+)(?:[eE][-+]\d{2,})?"
COLUMNS = ["row", "where", "value", "unit", "netlist"]   # signoff's values.csv, in its order
NETLISTS = ("layout", "schematic")                     # the netlists signoff judges a row on


def number(text, what):
    text = text.strip()
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{what}: {text!r} is not finite")
    return value


def printed(text, what):
    """A figure that a program printed: number(), and an exponent cut short ('1.26e+0') is refused."""
    value = number(text, what)
    if not re.fullmatch(PRINTED, text.strip()):
        raise FigureError(f"{what}: {text.strip()!r} is not a number as printed (its exponent is cut short)")
    return value


def complete(text, what, error=FigureError):
    """text, or error when its last line has no end of line (the file or output was cut mid-line)."""
    if text and not text.endswith("\n"):
        last = text.rsplit("\n", 1)[-1]
        raise error(f"{what}: its last line {last[-60:]!r} has no end of line: cut short")
    return text


def read_text(path):
    """The text of a file of figures, or FigureError naming it (a missing or unreadable file, or one
    whose last line was cut)."""
    import pathlib
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise FigureError(f"{path}: cannot read ({getattr(err, 'strerror', None) or err})") from None
    return complete(text, str(path))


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
    and only the named rows (others, such as rows of mismatch samples, are passed over, though their
    lines must be whole). Refused: a cut last line, a header other than signoff's, a blank line, a line
    of another number of fields, an unknown netlist, a value that is not a whole number, a figure twice,
    one row whose points name different parameters, no figure, a named row with no figure."""
    complete(text, "values.csv")
    reader = csv.reader(io.StringIO(text))
    head = next(reader, None)
    if head != COLUMNS:
        raise FigureError(f"values.csv: header {head!r} is not {','.join(COLUMNS)}")
    found = {}
    names = {}
    for n, line in enumerate(reader, start=2):
        if not line or not any(cell.strip() for cell in line):
            raise FigureError(f"values.csv line {n}: blank (signoff writes none)")
        if len(line) != len(head):
            raise FigureError(f"values.csv line {n}: {len(line)} fields, the header has {len(head)}")
        record = dict(zip(head, line))
        if record["netlist"] not in NETLISTS:
            raise FigureError(f"values.csv line {n}: netlist {record['netlist']!r} is not one of {', '.join(NETLISTS)}")
        if netlist and record["netlist"] != netlist or rows is not None and record["row"] not in rows:
            continue
        corner, params = parse_where(record["where"])
        key = (record["row"], corner, tuple(sorted(params.items())))
        if key in found:
            raise FigureError(f"values.csv line {n}: {record['row']} at {record['where']} appears twice")
        if names.setdefault(record["row"], sorted(params)) != sorted(params):
            raise FigureError(f"values.csv line {n}: {record['row']} at {record['where']} names {sorted(params)}, "
                              f"its other points {names[record['row']]}")
        found[key] = printed(record["value"], f"values.csv line {n} ({record['row']})")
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


FIGURE_LINE = r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$"   # 'name = value', as ngspice's print writes it
# what ngspice's meas writes after the value: 'ipd_k = 8.786804e-07 from= 2.000000e-06 to= 2.100000e-06'
MEASURE_TAIL = r"(?:\s+(?:from|to|at|targ|trig)=\s*(\S+))*"


def figure(text, what):
    """The value of a figure line's right-hand side: one printed number, with the interval or instants
    that ngspice's meas writes after it, each a printed number too; anything else fails."""
    match = re.fullmatch(r"(\S+)(" + MEASURE_TAIL + ")", text.strip())
    if not match:
        raise FigureError(f"{what}: {text.strip()!r} is not a number")
    for word in re.findall(r"=\s*(\S+)", match[2]):
        printed(word, f"{what} ({text.strip()!r})")
    return printed(match[1], what)


def bench_figures(text, names):
    """{name: value} of 'name = value' lines for each wanted name; a missing, repeated or garbled one
    (a number cut short too), or a text whose last line was cut, fails. Other lines are passed over."""
    complete(text, "bench output")
    found = {}
    for line in text.splitlines():
        match = re.match(FIGURE_LINE, line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FigureError(f"{match[1]} is printed twice")
        found[match[1]] = figure(match[2], match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return found


class Figures(dict):
    """{name: value} of a run's output; repeated: the names printed more than once (a deck's loop of
    meas), kept out of the dict, since no one of their values is the figure."""
    repeated = frozenset()


def printed_figures(text, what):
    """Figures of every 'name = value' line of ngspice's output; FigureError naming what when one is
    garbled (a number cut short too) or the last line was cut. A name printed more than once is in
    .repeated, not in the dict: asking for it fails (euclay.ngspice.need)."""
    complete(text, what)
    found, repeated = Figures(), set()
    for line in text.splitlines():
        match = re.match(FIGURE_LINE, line)
        if not match:
            continue
        value = figure(match[2], f"{what}: {match[1]}")
        if match[1] in found or match[1] in repeated:
            repeated.add(match[1])
            found.pop(match[1], None)
        else:
            found[match[1]] = value
    found.repeated = frozenset(repeated)
    return found


def report(compute):
    """A measurement CLI's ending: the figures compute() returns, one 'name = value' line each, and
    0; or 'Error: ...' for the FigureError it raises, and 1."""
    try:
        found = compute()
    except FigureError as err:
        print(f"Error: {err}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


class ErrorParser(argparse.ArgumentParser):
    """A command line's parser whose errors print 'Error: ...' on stdout and exit 2, as the benches'
    post scripts report every other failure (a run log keeps stdout)."""

    def error(self, message):
        print(f"Error: {message}")
        sys.exit(2)
