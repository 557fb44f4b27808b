"""lpf4's runner outside signoff and the tuning loop's settings."""

import dataclasses
import functools
import pathlib
import re

from ... import ngspice
from ...measure.values import FigureError, complete, number

ROOT = pathlib.Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "lpf4.limits.toml"
BENCHES = ROOT / "benches" / "lpf4"
LOOP = BENCHES / "loop.inc"
TUNE = "tune.inc"          # the tuning loop's include in the decks' .control blocks
SET = re.compile(r"\s*set\s+(\w+)\s*=\s*(\S+)\s*")


@functools.cache
def runner():
    return ngspice.Runner(LIMITS, BENCHES)


@dataclasses.dataclass(frozen=True)
class Loop:
    """The receiver's tuning loop: vtune's clamps and the outer search bounds (V), the reference frequency (Hz)."""
    clamp_lo: float
    clamp_hi: float
    search_lo: float
    search_hi: float
    fref: float


# loop.inc's variables, in the order of Loop's fields
LOOP_VARS = ("tn_clamp_lo", "tn_clamp_hi", "tn_search_lo", "tn_search_hi", "tn_fref")


def loop(path=LOOP):
    """The loop's settings from loop.inc, which tune.inc reads too: a `set NAME = NUMBER` line for
    each of LOOP_VARS, comments and blank lines aside. Any other line, a name unknown, missing or
    twice, a number cut short or bounds out of order fail (FigureError)."""
    path = pathlib.Path(path)
    try:
        text = complete(path.read_text(), str(path))
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    found = {}
    for n, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        m = SET.fullmatch(line)
        if not m or m[1] not in LOOP_VARS:
            raise FigureError(f"{path} line {n}: {line.strip()!r} is not 'set NAME = NUMBER' of {', '.join(LOOP_VARS)}")
        if m[1] in found:
            raise FigureError(f"{path} line {n}: {m[1]} is set twice")
        found[m[1]] = number(m[2], f"{path} line {n} ({m[1]})")
    missing = [name for name in LOOP_VARS if name not in found]
    if missing:
        raise FigureError(f"{path}: sets no {', '.join(missing)}")
    settings = Loop(*(found[name] for name in LOOP_VARS))
    if not settings.search_lo < settings.clamp_lo < settings.clamp_hi < settings.search_hi or settings.fref <= 0:
        raise FigureError(f"{path}: {settings}: want search_lo < clamp_lo < clamp_hi < search_hi and fref > 0")
    return settings


def hold_vtune(volts):
    """The deck's lines in place of the tuning loop: vtune held at volts, printed as the loop prints it."""
    return {TUNE: [f"alter vvt dc = {volts}", f"let vtune_v = {volts}", "print vtune_v"]}
