"""The tuning window of architecture §2.1 and Table 5: the bare Gm ratio at the clamps and the fc error it leaves."""

from .values import FigureError, lookup

CAP = {"ss": 1.1, "ff": 0.9, "tt": 1.0}
TEMPS = (-40.0, 27.0, 125.0)
NEEDED = (0.9 / 1.1) * (CAP["ss"] / CAP["ff"])   # = 1.0: fc at +-10 % with the pairing


def window(values, row="gm", temps=TEMPS, low=1.0, high=1.3):
    """(ratio, worst_high, worst_low, where_high, where_low) from {(row, corner, params): Gm}. The
    ratio is the least Gm at ss on the upper clamp over the greatest at ff on the lower, because
    with the MIM pairing of Table 1 fc ~ Gm/C is lowest there and highest there. It must reach
    NEEDED for fc within 10 % at both clamps when centred, and what lies above is Table 5's margin."""
    highs = [(lookup(values, row, "ss", temp=t, vtune=high), t) for t in temps]
    lows = [(lookup(values, row, "ff", temp=t, vtune=low), t) for t in temps]
    for value, t in highs + lows:
        if value <= 0:
            raise FigureError(f"{row} = {value} at {t} C is not a positive transconductance")
    g_high, t_high = min(highs)
    g_low, t_low = max(lows)
    return g_high / g_low, g_high, g_low, t_high, t_low


def centred_fc_error(ratio):
    """fc error at each clamp end when the window of bare ratio r is centred geometrically:
    fc_max/fc_min = (1.1/0.9)/r; each end sits sqrt of that away from the centre."""
    if ratio <= 0:
        raise FigureError(f"window ratio {ratio} is not positive")
    spread = (CAP["ss"] / CAP["ff"]) / ratio
    return max(0.0, spread ** 0.5 - 1)
