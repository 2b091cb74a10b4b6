# =============================================================================
# comparator_pole.py    comparator pole from threshold-step block runs
# =============================================================================
"""Comparator pole for the period-jitter integral.

The comparator runs alone with its bias from the bias cell's mirror and the
loop's output load.  A triangle of the loop's ramp slope drives its input
about VREF, and its threshold carries a small step that starts a lead time
before each SLOW edge.  A threshold step of dV moves an edge by dV/s once
the comparator has settled, so the edge shift times s/dV is the step
response g of the path from the threshold to the edge time, settling to a
gain A near 1.  Threshold noise of density e_N moves an edge by

    sigma_t^2 = (e_N / s)^2 integral |H(f)|^2 df = (e_N / s)^2 (1/2) integral g'(t)^2 dt

and one pole at f_C passes A^2 pi f_C / 2 of it, so the pole with the same
noise bandwidth is

    f_C = integral g'(t)^2 dt / (pi A^2)

taken for each edge and averaged, since the loop has one of each a period.
This is the pole that edern.jitter applies to the threshold density.
"""

import numpy as np

from edern.spice import SimulationError, run_deck
from edern.waves import crossings, read_table

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

SPAN_V          = 0.07
RAMP_MIN_S      = 2.4e-6
START_S         = 1e-6
STEP_V          = 2e-3
LEADS_S         = tuple(np.arange(0, 201e-9, 10e-9)) + (250e-9, 300e-9, 400e-9, 500e-9, 700e-9, 900e-9, 1100e-9, 1300e-9)
PULSE_AFTER_S   = 300e-9
PULSE_EDGE_S    = 1e-9
SILENT_CYCLES   = 2
REFERENCE_TOL_S = 0.2e-9
MAX_STEP        = "1n"
OPTIONS         = "reltol=1e-4"
POLE_RANGE_HZ   = (1e4, 1e10)
GAIN_RANGE      = (0.5, 1.5)
SETTLED_TOL     = 0.01

# -----------------------------------------------------------------------------
# Triangle and edges
# -----------------------------------------------------------------------------


# A ramp must hold the longest lead before its edge and the pulse after it,
# so at a steep slope the span grows until the ramp lasts RAMP_MIN_S.
def triangle_span(slope_v_per_s):
    """Half the peak-to-peak swing (V) of the triangle at the given slope."""
    if not slope_v_per_s > 0:
        raise ValueError("triangle needs a positive slope")
    return max(SPAN_V, slope_v_per_s * RAMP_MIN_S / 2)


def ramp_starts(slope_v_per_s, cycles, start_s=START_S):
    """Start times of the 2 cycles ramps of a triangle from -span to +span
    about the threshold, rising ramps at even indices."""
    if cycles < 1:
        raise ValueError("triangle needs a cycle or more")
    return start_s + 2 * triangle_span(slope_v_per_s) / slope_v_per_s * np.arange(2 * cycles + 1)


def triangle_pwl(starts, span_v):
    """PWL text of the triangle whose ramps start at starts, the last entry
    being the end of the last ramp."""
    if not span_v > 0:
        raise ValueError("triangle needs a positive span")
    points = [(0.0, -span_v)] + [(time, span_v if index % 2 else -span_v) for index, time in enumerate(starts)]
    return " ".join(f"{time:.9e} {level:.6e}" for time, level in points)


def edge_delays(time, slow, level, starts):
    """Delay of each ramp's SLOW edge from the ramp's start, a rising edge
    on every rising ramp and a falling one on every falling ramp.  Each ramp
    must hold exactly one edge, of its own kind."""
    time = np.asarray(time, dtype=float)
    slow = np.asarray(slow, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.ndim != 1 or time.shape != slow.shape or time.size < 2:
        raise ValueError("SLOW record must be two equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(slow))) or np.any(np.diff(time) <= 0):
        raise ValueError("SLOW record is not finite or its time does not rise")
    if starts.size < 3 or np.any(np.diff(starts) <= 0) or starts[-1] > time[-1]:
        raise ValueError("ramps must rise in time and end inside the SLOW record")

    rises = crossings(time, slow, level, "rise")
    falls = crossings(time, slow, level, "fall")
    delays = []
    for ramp in range(starts.size - 1):
        begin, end = starts[ramp], starts[ramp + 1]
        own, other = (rises, falls) if ramp % 2 == 0 else (falls, rises)
        mine = own[(own > begin) & (own <= end)]
        if mine.size != 1 or np.any((other > begin) & (other <= end)):
            kind = "rising" if ramp % 2 == 0 else "falling"
            raise SimulationError(f"{kind} ramp {ramp + 1} holds {mine.size} SLOW edges of its kind")
        delays.append(mine[0] - begin)
    return np.array(delays)


def step_pwl(starts, rise_delay, fall_delay, leads, step_v=STEP_V, silent=SILENT_CYCLES):
    """PWL text of the threshold step, 0 through the silent cycles and then,
    in each following cycle, step_v from leads[cycle] before each reference
    edge to PULSE_AFTER_S after it."""
    starts = np.asarray(starts, dtype=float)
    if starts.size != 2 * (silent + len(leads)) + 1:
        raise ValueError("one triangle cycle is needed for each lead after the silent ones")
    points = [(0.0, 0.0)]
    for index, lead in enumerate(leads):
        cycle = silent + index
        for ramp, delay in ((2 * cycle, rise_delay), (2 * cycle + 1, fall_delay)):
            edge = starts[ramp] + delay
            begin, end = edge - lead, edge + PULSE_AFTER_S
            if begin - PULSE_EDGE_S <= max(points[-1][0], starts[ramp - 1] + PULSE_AFTER_S) or end >= starts[ramp + 1]:
                raise ValueError(f"a lead of {lead * 1e9:.0f} ns does not fit its ramp")
            points += [(begin - PULSE_EDGE_S, 0.0), (begin, step_v), (end, step_v), (end + PULSE_EDGE_S, 0.0)]
    return " ".join(f"{time:.9e} {level:.6e}" for time, level in points)


def step_responses(delays, reference_rise, reference_fall, slope_v_per_s, step_v=STEP_V, silent=SILENT_CYCLES):
    """Step response of the edge time at each lead, for the rising and the
    falling edges, from the ramp delays of the stepped run.  A higher
    threshold delays a rising edge and advances a falling one."""
    delays = np.asarray(delays, dtype=float)
    rise = delays[2 * silent::2]
    fall = delays[2 * silent + 1::2]
    scale = slope_v_per_s / step_v
    return (rise - reference_rise) * scale, -(fall - reference_fall) * scale

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------


def one_pole_step(lead_s, gain, latency_s, pole_hz):
    """Step response of one pole at pole_hz behind latency_s, to gain."""
    settled = np.maximum(np.asarray(lead_s, dtype=float) - latency_s, 0.0)
    return gain * (1.0 - np.exp(-2 * np.pi * pole_hz * settled))


def noise_pole(leads_s, response):
    """Gain and pole (Hz) of one pole with the noise bandwidth of the step
    response sampled at the given leads.  The last three leads must show
    the response settled near 1."""
    leads = np.asarray(leads_s, dtype=float)
    response = np.asarray(response, dtype=float)
    if leads.ndim != 1 or leads.shape != response.shape or leads.size < 6:
        raise ValueError("the pole fit needs six leads or more, each with one response")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(response))):
        raise ValueError("leads and responses must be finite")
    if leads[0] < 0 or np.any(np.diff(leads) <= 0):
        raise ValueError("leads must rise strictly from zero or more")

    gain = float(np.mean(response[-3:]))
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise ValueError(f"settled step response {gain:.3g} is not near 1")
    if np.ptp(response[-3:]) > SETTLED_TOL * gain:
        raise ValueError("step response has not settled at the longest leads")
    if abs(response[0]) > 0.5 * gain:
        raise ValueError("step response is already high at the shortest lead")

    # The response is taken as linear between leads, so a lead grid much
    # finer than the time constant is needed.
    power = np.sum(np.diff(response) ** 2 / np.diff(leads))
    pole = float(power / (np.pi * gain ** 2))
    if not POLE_RANGE_HZ[0] < pole < POLE_RANGE_HZ[1]:
        raise ValueError(f"fitted pole {pole:.4g} Hz is out of range")
    return gain, pole

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

# SLOW loaded as in the loop: the pump's switches, the logic's buffer and the
# sampler's clock. VOUT holds the pump's output at VREF.
COMPARATOR_LOAD = """CW_SLOW slow    0        13f
IPIN    ipin    0        0.4u
VOUT    out     0        {vout:.4f}
XPUMP   vdd 0 ipin slow 0 vref out             charge_pump
XBSLOW  slow 0 0 vdd vdd slow_buf              sky130_fd_sc_hd__buf_2
CBUF    slow_buf 0       5f
XSAMP   vdd 0 0 vdd slow sample                sampler
CSAMP   sample  0        5f
"""

DECK = """
VDD     vdd     0        {vdd}
IBIAS   vdd     ibias    10u
VBEN    ben_s   0        {vdd}
RBEN    ben_s   ben      1k
XBIAS   vdd 0 ibias ben vref vrefq vcm vdd ib_cmp vdd vdd vdd  bias
CW_VREF   vref   0  20f
CW_VREFQ  vrefq  0  10f

* Both inputs ride on a buffered VREF, so the comparator's kicks stay off
* the reference.
EREF    ref     0        vref 0 1
VSTEP   vthc    ref      pwl({step})
CW_VTHC vthc    0        10f
VTRI    inp_s   ref      pwl({triangle})
RTRI    inp_s   inp      1k
CW_INP  inp     0        3f

XCMP    vdd 0 inp vthc ib_cmp slow 0           comparator
{load}
.options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(slow)
tran {step_size} {stop:.9e} 0 {step_size}
wrdata {name}.txt v(slow)
.endc
"""


def block_run(paths, vdd, name, starts, span_v, step):
    """SLOW edge delays of one comparator run on the triangle whose ramps
    start at starts, with the threshold step given as PWL text."""
    header, netlist, folder = paths
    body = DECK.format(vdd=vdd, load=COMPARATOR_LOAD.format(vout=0.28 * vdd), step=step,
                       triangle=triangle_pwl(starts, span_v), options=OPTIONS,
                       step_size=MAX_STEP, stop=starts[-1] + 10e-9, name=name)
    run_deck(folder, name, body, header, netlist)
    path = folder / f"{name}.txt"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    table = read_table(path)
    if "v(slow)" not in table:
        raise SimulationError(f"{path} holds no v(slow)")
    return edge_delays(table["time"], table["v(slow)"], vdd / 2, starts)


def comparator_pole(paths, vdd, slope_v_per_s, name="comparator"):
    """Pole of the comparator at the corner of the run, from a silent run
    that places the edges and a stepped run.  Returns a dict of the pole
    (Hz), the pole and settled gain of each edge and the edge delays (s)."""
    span = triangle_span(slope_v_per_s)
    silent = block_run(paths, vdd, f"{name}_silent", ramp_starts(slope_v_per_s, SILENT_CYCLES), span, "0 0")
    rise_delay, fall_delay = silent[-2], silent[-1]

    starts = ramp_starts(slope_v_per_s, SILENT_CYCLES + len(LEADS_S))
    delays = block_run(paths, vdd, f"{name}_step", starts, span, step_pwl(starts, rise_delay, fall_delay, LEADS_S))
    drift = np.abs(delays[:2 * SILENT_CYCLES] - silent)
    if np.any(drift > REFERENCE_TOL_S):
        raise SimulationError(f"silent edges of the two runs differ by {np.max(drift) * 1e9:.3f} ns")

    rise, fall = step_responses(delays, rise_delay, fall_delay, slope_v_per_s)
    rise_gain, rise_pole = noise_pole(LEADS_S, rise)
    fall_gain, fall_pole = noise_pole(LEADS_S, fall)
    return {"pole_hz": (rise_pole + fall_pole) / 2, "rise_pole_hz": rise_pole, "fall_pole_hz": fall_pole,
            "rise_gain": rise_gain, "fall_gain": fall_gain,
            "delay_rise_s": float(rise_delay), "delay_fall_s": float(fall_delay)}
