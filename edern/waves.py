# =============================================================================
# waves.py    read ngspice tables and find threshold crossings
# =============================================================================
import numpy as np


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the header's names, time included.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header with time first")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names, or under two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    """Value interpolated at the times when."""
    return np.interp(when, time, value)


def mean_between(time, value, start, stop):
    """Time average of value from start to stop."""
    if not stop > start:
        raise ValueError("averaging window is empty")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
