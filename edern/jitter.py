# =============================================================================
# jitter.py    slow-period jitter from threshold noise density
# =============================================================================
"""Period jitter of the relaxation oscillator from the noise density at its
threshold input.

Each threshold crossing moves by v_N / s, and the next ramp starts from the
moved level, so one period carries 2 v_N(t1) - v_N(t0) - v_N(t2).  The
comparator sees the threshold through its own input response, taken as one
pole at f_C, which each bench fits at its own corner from a block run of the
comparator (edern.comparator_pole).  For a one-sided density S_N(f) in V^2/Hz
this gives

    sigma(T_S)^2 = (1 / s^2) * integral S_N(f) 16 sin^4(pi f T_S / 2) / (1 + (f / f_C)^2) df
"""

import numpy as np

def period_weight(freq_hz, ts_s):
    """Weight of the noise at freq_hz in the variance of one period."""
    return 16.0 * np.sin(np.pi * np.asarray(freq_hz, dtype=float) * ts_s / 2.0) ** 4


def comparator_response(freq_hz, pole_hz):
    """Power gain from the threshold to the comparator's decision.

    The comparator decides on its input averaged over its own settling, so
    fast threshold noise hardly moves a crossing.  Without the pole the kT/C
    noise of the threshold node, flat to beyond 1 GHz, more than doubles the
    count jitter in calibration.  None leaves the threshold unfiltered.
    """
    freq = np.asarray(freq_hz, dtype=float)
    if pole_hz is None:
        return np.ones_like(freq)
    if not pole_hz > 0:
        raise ValueError("comparator pole must be positive")
    return 1.0 / (1.0 + (freq / pole_hz) ** 2)


def density_on_grid(freq_hz, density_v_rthz):
    """Frequency grid and noise density as float arrays, checked."""
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density_v_rthz, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise ValueError("frequency or density holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency grid must rise strictly")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    return freq, density


def sigma_ts(freq_hz, density_v_rthz, slope_v_per_s, ts_s, pole_hz):
    """Standard deviation of one slow period, in seconds.

    density_v_rthz is the noise density in V/rtHz on the grid freq_hz, which
    must rise strictly, and pole_hz is the comparator pole (None for
    none).  The weight oscillates with a period of 2/T_S in
    frequency, so the density is carried onto an evenly spaced grid fine
    enough to follow it, by log-log interpolation, before the trapezoid
    integral.
    """
    freq, density = density_on_grid(freq_hz, density_v_rthz)
    if not slope_v_per_s > 0 or not ts_s > 0:
        raise ValueError("slope and period must be positive")

    step = min(1.0 / (ts_s * 64.0), (freq[-1] - freq[0]) / 16.0)
    grid = np.arange(freq[0], freq[-1] + step / 2, step)

    # Log-log interpolation keeps a power-law density exact between points
    # of a coarse decade grid.
    psd = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    weight = period_weight(grid, ts_s) * comparator_response(grid, pole_hz)
    variance = np.trapezoid(psd * weight, grid) / slope_v_per_s ** 2
    return float(np.sqrt(variance))


def read_noise_table(path):
    """Read a two-column ngspice wrdata table: frequency, density in V/rtHz.

    ngspice's wrdata writes the abscissa before every vector, so a row may
    hold two columns or more; the first and the last are taken.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
            if len(values) < 2:
                raise ValueError(f"{path}:{number}: one column where two are needed")
            rows.append((values[0], values[-1]))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two noise points")
    table = np.array(rows)
    return table[:, 0], table[:, 1]
