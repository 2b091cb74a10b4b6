# =============================================================================
# loop.py    slow period and ramp slope from a loop transient
# =============================================================================
import numpy as np

from edern.waves import crossings


def period_and_slope(time, slow, vtri, level, skip=1):
    """Mean T_S and ramp slopes from SLOW and the capacitor voltage.

    The first `skip` rising SLOW edges are dropped (the ramp from PRE). The
    slope is taken between the quarter points of the swing, on rising and
    on falling ramps, and returned as magnitudes in V/s.
    """
    rises = crossings(time, slow, level, "rise")[skip:]
    if rises.size < 2:
        raise ValueError(f"{rises.size + skip} rising SLOW edges, too few for one period")
    period = (rises[-1] - rises[0]) / (rises.size - 1)

    span = (time >= rises[0]) & (time <= rises[-1])
    top, bottom = np.max(vtri[span]), np.min(vtri[span])
    if not top > bottom:
        raise ValueError("capacitor voltage does not move")
    low = bottom + 0.25 * (top - bottom)
    high = bottom + 0.75 * (top - bottom)
    t = time[span]
    v = vtri[span]
    slopes = {}
    for edge in ("rise", "fall"):
        t_low = crossings(t, v, low, edge)
        t_high = crossings(t, v, high, edge)
        spans = []
        for start in (t_low if edge == "rise" else t_high):
            stop = (t_high if edge == "rise" else t_low)
            later = stop[stop > start]
            if later.size:
                spans.append(later[0] - start)
        if not spans:
            raise ValueError(f"no {edge} ramp between the quarter points")
        slopes[edge] = (high - low) / float(np.median(spans))
    return period, slopes["rise"], slopes["fall"]
