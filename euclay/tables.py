"""Strict readers of the project's TOML files, and the finite-number and count checks."""

import math
import pathlib
import tomllib

from .measure.values import complete


def read(path, what, error):
    """The TOML document at path, or error for a missing or unreadable file, one whose last line
    has no end of line, or text that is not TOML. The end of line is demanded because a value cut
    mid-number ('l_um = 0.2' for 'l_um = 0.26') may still be valid TOML."""
    path = pathlib.Path(path)
    where = f"{path} ({what})"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{where}: cannot read (no such file)") from None
    except (OSError, UnicodeDecodeError) as err:
        raise error(f"{where}: cannot read ({getattr(err, 'strerror', None) or err})") from None
    try:
        return tomllib.loads(complete(text, where, error))
    except tomllib.TOMLDecodeError as err:
        raise error(f"{where}: not valid TOML ({' '.join(str(err).split())})") from None


def keys(table, known, where, error, optional=(), noun="key"):
    """table (a dict of a TOML document) holding every name of known and none outside known and
    optional; error naming the first fault otherwise."""
    if not isinstance(table, dict):
        raise error(f"{where}: not a table ({type(table).__name__})")
    unknown = [str(name) for name in table if name not in known and name not in optional]
    if unknown:
        raise error(f"{where}: unknown {noun} {', '.join(unknown)}")
    missing = [name for name in known if name not in table]
    if missing:
        raise error(f"{where}: lacks {', '.join(missing)}")
    return table


def finite(value, where, error):
    """value as a float, or error when it is not a finite number (a bool is not a number)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where} = {value!r} is not a finite number")
    return float(value)


def count(value, where, what, error):
    """value when it is an integer of at least 1 (a bool is not a count), error naming what it is not otherwise."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise error(f"{where} = {value!r} is not {what}")
    return value
