# =============================================================================
# model_bench.py    model parameters from block runs, against the loop
# =============================================================================
"""Model bench.  Short transistor runs at the corner give the pump current,
the timing capacitance, the comparator's window and delay, the pump's charge
at the SLOW edges, the ring period, the sampled duty and the threshold
noise with the comparator's pole.  The model built on them picks a
code, and one loop transient at that code checks its period.  The bits,
bias and test figures are the model's.
"""

import os
import sys

import numpy as np

from edern import model
from edern.bit_tests import misses, run_tests
from edern.comparator_pole import COMPARATOR_LOAD, comparator_pole
from edern.jitter_bench import LOOP_RELEASE_S, LOOP_STOP_S, loop_period, noise_density
from edern.spice import SimulationError, run_deck, signoff_paths
from edern.waves import crossings, mean_between, read_table

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

PUMP_CODES        = (0, 1, 15, 16, 31)
AC_FREQUENCY_HZ   = 1e6
TRIANGLE_CODES    = (0, 16, 31)
TRIANGLE_SPAN_V   = 0.1
TRIANGLE_HOLD_S   = 1e-6
TRIANGLE_STEP     = "0.5n"
EDGE_CODES        = (0, 31)
EDGE_TIMES_S      = (0.5e-6, 1.5e-6, 2.5e-6)
EDGE_GUARD_S      = 20e-9
EDGE_SETTLE_S     = 200e-9
EDGE_STEP         = "0.2n"
RING_START_S      = 50e-9
RING_RUN_S        = 400e-9
DUTY_SPAN         = 0.04
SAMPLE_WIDTH_S    = 8e-9
DUTY_PROBES       = 6
DUTY_ROUNDS       = 6
DUTY_STEP_S       = 20e-12
PROBE_STEP        = "20p"
BITS              = 200_000
SEQUENCES         = 20
SEQUENCE_BITS     = 10_000

BIAS_HEADER = """
VDD     vdd     0        {vdd}
IBIAS   vdd     ibias    10u
VBEN    ben_s   0        {vdd}
RBEN    ben_s   ben      1k
XBIAS   vdd 0 ibias ben vref vrefq vcm {amp} {cmp} {ota} {dac} {ring}  bias
CW_VREF   vref   0  20f
CW_VREFQ  vrefq  0  10f
"""


def bias_header(vdd, used):
    """Bias block with the currents named in used brought out; the others
    are sunk from VDD."""
    pins = {name: (f"ib_{name}" if name in used else "vdd") for name in ("amp", "cmp", "ota", "dac", "ring")}
    return BIAS_HEADER.format(vdd=vdd, **pins)


def echoed(log, tag):
    """Values of the lines 'tag value...' that a deck echoes."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise SimulationError(f"unreadable line {line.strip()!r}") from None
    return rows


# -----------------------------------------------------------------------------
# Pump current and timing capacitance
# -----------------------------------------------------------------------------

def held_pump(vdd, ac=False):
    """Code sources, DAC, pump and timing capacitor with the pump's output
    held by VHOLD (set to VREFQ after the first operating point)."""
    lines = [f"VC{bit}  c{bit}_s  0  0\nRC{bit}  c{bit}_s  c{bit}  1k" for bit in range(5)]
    lines.append(f"""VPRE    pre_s   0        0
RPRE    pre_s   pre      1k
XDAC    vdd 0 ib_dac c0 c1 c2 c3 c4 ipump  idac
XPUMP   vdd 0 ipump slow pre vref out      charge_pump
XCAP    out 0                              timing_cap
CW_VTRI out 0  5f
VHOLD   out 0  dc {0.28 * vdd:.4f}{' ac 1' if ac else ''}
CW_IPUMP ipump 0 3f""")
    return "\n".join(lines)


def pump_currents(paths, vdd):
    """Up and down pump currents at PUMP_CODES with the pump output held at
    VREFQ by a source, and the capacitance of the capacitor node."""
    header, netlist, folder = paths
    lines = [bias_header(vdd, ("dac",)), held_pump(vdd, ac=True)]
    lines.append(f"""
VSLOW   slow_s  0        0
RSLOW   slow_s  slow     1k
.control
set num_threads=1
op
let hold = v(vrefq)
echo "vrefq $&hold"
alter vhold dc = $&hold""")
    for code in PUMP_CODES:
        for bit in range(5):
            lines.append(f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}")
        for state, level in (("up", 0), ("down", vdd)):
            lines.append(f"alter vslow dc = {level}\nop\nlet current = vhold#branch\n"
                         f"echo \"pump {code} {1 if state == 'up' else 0} $&current\"")
    lines.append(f"""ac lin 1 {AC_FREQUENCY_HZ} {AC_FREQUENCY_HZ}
let cnode = abs(imag(vhold#branch))/(2*pi*{AC_FREQUENCY_HZ})
echo "cnode $&cnode"
.endc""")
    log = run_deck(folder, "pump", "\n".join(lines), header, netlist)

    rows = echoed(log, "pump")
    if len(rows) != 2 * len(PUMP_CODES):
        raise SimulationError(f"pump run gave {len(rows)} currents, not {2 * len(PUMP_CODES)}")
    up = {int(code): value for code, state, value in rows if state == 1}
    down = {int(code): value for code, state, value in rows if state == 0}

    # The up current flows into the held node, the down current out of it.
    if any(value <= 0 for value in up.values()) or any(value >= 0 for value in down.values()):
        raise SimulationError("pump current has the wrong sign")
    capacitance = echoed(log, "cnode")
    vrefq = echoed(log, "vrefq")
    if len(capacitance) != 1 or len(vrefq) != 1 or not capacitance[0][0] > 0:
        raise SimulationError("pump run gave no node capacitance or VREFQ")
    return ([up[code] for code in PUMP_CODES], [-down[code] for code in PUMP_CODES],
            capacitance[0][0], vrefq[0][0])


# -----------------------------------------------------------------------------
# Pump charge at the SLOW edges
# -----------------------------------------------------------------------------

def edge_charge(time, current, top, bottom, stop):
    """Overshoot charges (C) of the pump at an upper turn (SLOW rising at
    top) and the lower turn that follows (SLOW falling at bottom), from its
    output current into a held node, stop being the end of the record.

    Each is the charge beyond an ideal step between the settled currents,
    q_top counted into the node and q_bottom out of it. The settled up and
    down currents are the averages over EDGE_SETTLE_S ending EDGE_GUARD_S
    before top and before bottom, and each charge is taken from EDGE_GUARD_S
    before its edge to EDGE_GUARD_S before the next, so that the slow
    settling of the pump's mirror is counted.
    """
    guard, settle = EDGE_GUARD_S, EDGE_SETTLE_S
    if not (time[0] <= top - settle and top + settle < bottom and bottom + settle < stop <= time[-1]):
        raise ValueError("edge record too short or edges out of order")
    i_up = mean_between(time, current, top - settle, top - guard)
    i_down = mean_between(time, current, bottom - settle, bottom - guard)
    if not (i_up > 0 and i_down < 0):
        raise SimulationError("pump current has the wrong sign around a SLOW edge")

    def excess(start, edge, end, before, after):
        total = mean_between(time, current, start, end) * (end - start)
        return total - before * (edge - start) - after * (end - edge)

    q_top = excess(top - guard, top, bottom - guard, i_up, i_down)
    q_bottom = -excess(bottom - guard, bottom, stop - guard, i_down, i_up)
    return q_top, q_bottom, (i_up - i_down) / 2


def edge_charges(paths, vdd):
    """Overshoot charges at EDGE_CODES, with SLOW driven through a kit
    buffer and loaded as in the loop, and the pump output held at VREFQ."""
    header, netlist, folder = paths
    top, bottom, stop = EDGE_TIMES_S
    lines = [bias_header(vdd, ("dac",)), held_pump(vdd)]
    lines.append(f"""
VSLOW   slow_s  0        pwl(0 0 {top - 0.5e-9:.6e} 0 {top + 0.5e-9:.6e} {vdd} {bottom - 0.5e-9:.6e} {vdd} {bottom + 0.5e-9:.6e} 0)
XDRV    slow_s 0 0 vdd vdd slow        sky130_fd_sc_hd__buf_2
CW_SLOW slow    0        13f
XBSLOW  slow 0 0 vdd vdd slow_buf      sky130_fd_sc_hd__buf_2
CBUF    slow_buf 0       5f
XSAMP   vdd 0 0 vdd slow sample        sampler
CSAMP   sample  0        5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let hold = v(vrefq)
alter vhold dc = $&hold
save v(slow) vhold#branch""")
    for code in EDGE_CODES:
        for bit in range(5):
            lines.append(f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines.append(f"tran {EDGE_STEP} {stop:.6e} 0 {EDGE_STEP}\nwrdata edge_{code}.txt v(slow) vhold#branch")
    lines.append(".endc")
    run_deck(folder, "edge", "\n".join(lines), header, netlist)

    currents, tops, bottoms = [], [], []
    for code in EDGE_CODES:
        table = read_table(folder / f"edge_{code}.txt")
        rises = crossings(table["time"], table["v(slow)"], vdd / 2, "rise")
        falls = crossings(table["time"], table["v(slow)"], vdd / 2, "fall")
        if rises.size != 1 or falls.size != 1:
            raise SimulationError(f"edge run at code {code}: {rises.size} rising and {falls.size} falling SLOW edges")
        time = table["time"]
        q_top, q_bottom, current = edge_charge(time, table["vhold#branch"], rises[0], falls[0], time[-1])
        currents.append(current)
        tops.append(q_top)
        bottoms.append(q_bottom)
    return currents, tops, bottoms


# -----------------------------------------------------------------------------
# Comparator window and delay
# -----------------------------------------------------------------------------

def triangle(slopes, span, hold):
    """PWL corners of a triangle from -span to +span, one cycle a slope."""
    points = [(0.0, -span), (hold, -span)]
    time = hold
    for slope in slopes:
        ramp = 2 * span / slope
        time += ramp
        points.append((time, span))
        time += ramp
        points.append((time, -span))
    return points, time


def comparator_window(paths, vdd, slopes):
    """Switching levels of the comparator on triangles of the given slopes,
    the threshold at VREFQ and the output loaded as in the loop."""
    header, netlist, folder = paths
    points, stop = triangle(slopes, TRIANGLE_SPAN_V, TRIANGLE_HOLD_S)
    pwl = " ".join(f"{time:.6e} {level:.6e}" for time, level in points)
    body = bias_header(vdd, ("cmp",)) + f"""
ETRI    tri_e   0        vrefq 0 1
VTRI    tri_s   tri_e    pwl({pwl})
RTRI    tri_s   inp      1k
CW_INP  inp     0        3f
XCMP    vdd 0 inp vrefq ib_cmp slow 0          comparator
{COMPARATOR_LOAD.format(vout=0.28 * vdd)}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(vrefq) v(slow)
tran {TRIANGLE_STEP} {stop:.6e} 0 {TRIANGLE_STEP}
let diff = v(inp) - v(vrefq)
wrdata window.txt diff v(slow)
.endc
"""
    run_deck(folder, "window", body, header, netlist)
    table = read_table(folder / "window.txt")
    time, diff, slow = table["time"], table["diff"], table["v(slow)"]

    # Each slope gives one rising and one falling switch of SLOW, the rising
    # one on the rising side of the triangle.
    corners = np.array([time for time, _ in points])
    upper, lower = [], []
    for index in range(len(slopes)):
        start, middle, end = corners[1 + 2 * index], corners[2 + 2 * index], corners[3 + 2 * index]
        rises = crossings(time, slow, vdd / 2, "rise")
        falls = crossings(time, slow, vdd / 2, "fall")
        rise = rises[(rises > start) & (rises < middle)]
        fall = falls[(falls > middle) & (falls < end)]
        if rise.size != 1 or fall.size != 1:
            raise SimulationError(f"comparator switched {rise.size} and {fall.size} times on triangle {index + 1}")
        upper.append(float(np.interp(rise[0], time, diff)))
        lower.append(float(np.interp(fall[0], time, diff)))
    return upper, lower


# -----------------------------------------------------------------------------
# Ring period and sampled duty
# -----------------------------------------------------------------------------

RING_DECK = """
VRING   ring_s  0        pwl(0 0 {start:.4e} 0 {start_edge:.4e} {vdd})
RRING   ring_s  ring     1k
XBRING  ring 0 0 vdd vdd ring_en_buf     sky130_fd_sc_hd__buf_2
XIRST   ring_en_buf 0 0 vdd vdd tff_rst  sky130_fd_sc_hd__inv_1
VSLOW   slow_s  0        {slow}
RSLOW   slow_s  slow     1k
XBSLOW  slow 0 0 vdd vdd slow_int        sky130_fd_sc_hd__buf_2
XRING   vdd 0 ib_ring ring_en_buf fast 0 ring
XTFF    vdd 0 fast tff_rst q qb          tff
XSAMP   vdd 0 q qb slow_int sample       sampler
XBSAMP  sample 0 0 vdd vdd sample_out    sky130_fd_sc_hd__buf_2
CW_FAST   fast       0  5f
CW_Q      q          0  5f
CW_QB     qb         0  5f
CW_SLOW   slow_int   0  10f
CW_SAMPLE sample     0  5f
CW_RING   ring_en_buf 0 5f
CW_RST    tff_rst    0  5f
COUT      sample_out 0  5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fast) v(q) v(slow_int) v(sample)
tran 20p {stop:.6e} 0 {step}
wrdata {name}.txt v(fast) v(q) v(slow_int) v(sample)
.endc
"""


def ring_run(paths, vdd, name, slow, stop, step="20p"):
    header, netlist, folder = paths
    body = bias_header(vdd, ("ring",)) + RING_DECK.format(
        vdd=vdd, start=RING_START_S, start_edge=RING_START_S + 1e-9, slow=slow, stop=stop, name=name, step=step)
    run_deck(folder, name, body, header, netlist)
    return read_table(folder / f"{name}.txt")


def ring_period(paths, vdd):
    """T_F from the ring's rising edges, the Q rises and falls of the tff,
    and the tff's own period and high time."""
    table = ring_run(paths, vdd, "ring", "0", RING_RUN_S)
    rises = crossings(table["time"], table["v(fast)"], vdd / 2, "rise")
    if rises.size < 13:
        raise SimulationError(f"ring gave {rises.size} rising edges in {RING_RUN_S * 1e9:.0f} ns")
    q_rises = crossings(table["time"], table["v(q)"], vdd / 2, "rise")
    q_falls = crossings(table["time"], table["v(q)"], vdd / 2, "fall")
    if q_rises.size < 6:
        raise SimulationError(f"tff gave {q_rises.size} rising edges")
    highs = [q_falls[q_falls > rise][0] - rise for rise in q_rises[2:-1]]
    q_period = (q_rises[-1] - q_rises[2]) / (q_rises.size - 3)
    return (rises[12] - rises[2]) / 10, q_rises, q_falls, q_period, float(np.mean(highs))


def extended(edges, period, count):
    """Edge times continued at the tff period up to count entries."""
    edges = np.asarray(edges, dtype=float)
    extra = edges[-1] + period * np.arange(1, max(count - edges.size, 0) + 1)
    return np.concatenate([edges, extra])


def probe_run(paths, vdd, name, rise_offsets, fall_offsets, q_rises, q_falls, period, lag=0.0):
    """Sample the tff once per period, alternately just after a Q rise and
    just after a Q fall of the free-running ring, at the given offsets (s)
    from those edges, each SLOW source edge placed lag (s) early to make up
    for its buffer. Returns the offsets measured from the run's own Q edges
    and the sampled levels, as (rise offsets, rise levels, fall offsets,
    fall levels), then the run's Q rises and falls and the buffer's lag."""
    if len(rise_offsets) != len(fall_offsets) or not len(rise_offsets):
        raise ValueError("probes come in rise and fall pairs")
    slots = 2 * len(rise_offsets)
    rises = extended(q_rises, period, 2 + slots + 2)
    falls = extended(q_falls[q_falls > q_rises[0]], period, 2 + slots + 2)
    edges, kinds = [], []
    for slot in range(slots):
        cycle = 2 + slot
        if slot % 2 == 0:
            edges.append(rises[cycle] + rise_offsets[slot // 2] - lag)
        else:
            edges.append(falls[cycle] + fall_offsets[slot // 2] - lag)
        kinds.append(slot % 2 == 0)
    if np.any(np.diff(edges) < SAMPLE_WIDTH_S + 4e-9):
        raise ValueError("probe edges too close together")

    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - 0.5e-9:.9e} 0 {edge + 0.5e-9:.9e} {vdd}")
        points.append(f"{edge + SAMPLE_WIDTH_S - 0.5e-9:.9e} {vdd} {edge + SAMPLE_WIDTH_S + 0.5e-9:.9e} 0")
    stop = edges[-1] + period
    table = ring_run(paths, vdd, name, "pwl(" + " ".join(points) + ")", stop, step=PROBE_STEP)
    time = table["time"]
    slow_rises = crossings(time, table["v(slow_int)"], vdd / 2, "rise")
    if slow_rises.size != len(edges):
        raise SimulationError(f"{name}: {slow_rises.size} SLOW edges where {len(edges)} were driven")
    run_rises = crossings(time, table["v(q)"], vdd / 2, "rise")
    run_falls = crossings(time, table["v(q)"], vdd / 2, "fall")

    # Each level is read just before the next SLOW edge, once the sampler's
    # latch has long settled.
    reads = np.append(slow_rises[1:] - 3e-9, time[-1] - 1e-9)
    result = ([], [], [], [])
    for edge, read, after_rise in zip(slow_rises, reads, kinds):
        references = run_rises if after_rise else run_falls
        nearest = references[np.argmin(np.abs(references - edge))] if references.size else np.nan
        if not abs(edge - nearest) < 0.25 * period:
            raise SimulationError(f"{name}: no tff edge near the SLOW edge at {edge * 1e9:.3f} ns")
        level = np.interp(read, time, table["v(sample)"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise SimulationError(f"{name}: sampler output {level:.3f} V is not a logic level")
        column = 0 if after_rise else 2
        result[column].append(edge - nearest)
        result[column + 1].append(level > vdd / 2)
    return (tuple(np.array(values) for values in result), run_rises, run_falls,
            float(np.mean(slow_rises - np.array(edges))))


def probe_offsets(bracket, count, ends):
    """count probe offsets across a bracket, its ends included when ends is
    true and spread inside it otherwise."""
    low, high = bracket
    if ends:
        return np.linspace(low, high, count)
    return low + (high - low) * np.arange(1, count + 1) / (count + 1)


def narrow(bracket, offsets, levels, rising, checked):
    """Bracket (low, high) of a sampling threshold, in s from its tff edge,
    narrowed by probes at offsets that sampled levels.

    After a Q rise a probe past the threshold samples 1, after a Q fall it
    samples 0. A bracket whose ends were not probed yet (checked false)
    must be confirmed by probes on both sides. A late probe earlier than
    an early one means the threshold is not a single edge.
    """
    offsets = np.asarray(offsets, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != levels.shape or not offsets.size:
        raise ValueError("each probe needs one offset and one level")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("probe offsets must be finite")
    late = levels if rising else ~levels
    if not checked and (late.all() or not late.any()):
        raise SimulationError(f"the sampling threshold lies outside {bracket[0] * 1e12:.0f} to "
                              f"{bracket[1] * 1e12:.0f} ps of its tff edge")
    low = max([bracket[0]] + list(offsets[~late]))
    high = min([bracket[1]] + list(offsets[late]))
    if not low < high:
        raise SimulationError("sampled levels do not change once across the threshold")
    return low, high


def duty_from_thresholds(high_time, period, rise, fall):
    """Share of the tff period that samples as 1, and its resolution, from
    the Q high time, the period and the threshold brackets after the Q
    rise and the Q fall."""
    if not (period > 0 and 0 < high_time < period):
        raise ValueError("tff high time must lie inside its period")
    for low, high in (rise, fall):
        if not low < high:
            raise ValueError("a threshold bracket is empty")
    duty = (high_time + 0.5 * (fall[0] + fall[1]) - 0.5 * (rise[0] + rise[1])) / period
    resolution = 0.5 * ((rise[1] - rise[0]) + (fall[1] - fall[0])) / period
    return float(duty), float(resolution)


def sampled_duty(paths, vdd, q_rises, q_falls, period, high_time):
    """Share of the tff period that samples as 1, with the SLOW phase at
    which the sampled bit flips found near each Q edge by a search of
    DUTY_PROBES probes a run.

    Both thresholds are searched in the same runs, and every offset is
    taken from the run's own Q edges. The SLOW buffer delays every probe by
    about 0.2 ns and the probes move the ring slightly, so each run places
    its probes on the Q edges of the run before it, early by the lag
    measured there.
    """
    span = DUTY_SPAN * period
    rise, fall = (-span, span), (-span, span)
    lag = 0.0
    for number in range(DUTY_ROUNDS):
        first = number == 0
        (rise_offsets, rise_levels, fall_offsets, fall_levels), q_rises, q_falls, lag = probe_run(
            paths, vdd, f"duty_{number + 1}", probe_offsets(rise, DUTY_PROBES, first),
            probe_offsets(fall, DUTY_PROBES, first), q_rises, q_falls, period, lag)
        rise = narrow(rise, rise_offsets, rise_levels, True, not first)
        fall = narrow(fall, fall_offsets, fall_levels, False, not first)
        print(f"duty run {number + 1}: threshold after Q rise {rise[0] * 1e12:.1f} to {rise[1] * 1e12:.1f} ps, "
              f"after Q fall {fall[0] * 1e12:.1f} to {fall[1] * 1e12:.1f} ps")
        if max(rise[1] - rise[0], fall[1] - fall[0]) < DUTY_STEP_S:
            break
    else:
        raise SimulationError(f"duty search left brackets of {(rise[1] - rise[0]) * 1e12:.1f} and "
                              f"{(fall[1] - fall[0]) * 1e12:.1f} ps after {DUTY_ROUNDS} runs")
    duty, resolution = duty_from_thresholds(high_time, period, rise, fall)
    return duty, resolution, rise, fall, number + 1


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    paths = signoff_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    # pump, capacitance and DAC law
    up, down, capacitance, vrefq = pump_currents(paths, vdd)
    i0_up, lsb_up, misfit_up = model.fit_dac(PUMP_CODES, up)
    i0_down, lsb_down, misfit_down = model.fit_dac(PUMP_CODES, down)

    # comparator at three slopes across the codes
    slopes = [(model.dac_current(code, i0_up, lsb_up) + model.dac_current(code, i0_down, lsb_down))
              / 2 / capacitance for code in TRIANGLE_CODES]
    upper, lower = comparator_window(paths, vdd, slopes)
    comparator = model.comparator_fit(slopes, upper, lower)

    # pump charge at the SLOW edges
    edge_currents, tops, bottoms = edge_charges(paths, vdd)
    edges = model.fit_edge_charge(edge_currents, tops, bottoms)

    # period table and search
    periods = model.code_periods(i0_up, lsb_up, i0_down, lsb_down, capacitance, comparator, edges)
    bare = model.code_periods(i0_up, lsb_up, i0_down, lsb_down, capacitance, comparator)
    search = model.sar_search(periods)
    outcomes = model.search_outcomes(periods)
    code = search.code
    ts_model = periods[code]
    i_up = model.dac_current(code, i0_up, lsb_up)
    i_down = model.dac_current(code, i0_down, lsb_down)
    q_top, q_bottom = edges.at((i_up + i_down) / 2)

    # transistor loop at that code
    # A loop with fewer than three rising edges after PRE lets go has a
    # period longer than a third of the span, so the error has a lower bound.
    try:
        ts_loop, rise, fall = loop_period(paths, vdd, code)
        bound = False
    except ValueError as error:
        ts_loop = (LOOP_STOP_S - LOOP_RELEASE_S) / 3
        if ts_loop <= ts_model:
            raise SimulationError(f"the transistor loop at code {code} gave no full period ({error})") from None
        print(f"the transistor loop at code {code} gave no full period after PRE release ({error}); "
              f"ts_loop_us and ts_error_pct below are lower bounds")
        bound = True
    t_up = comparator.delay_up(i_up / capacitance)
    t_down = comparator.delay_down(i_down / capacitance)

    # ring and sampled duty
    tf, q_rises, q_falls, q_period, high_time = ring_period(paths, vdd)
    duty, resolution, rise_bracket, fall_bracket, duty_runs = sampled_duty(
        paths, vdd, q_rises, q_falls, q_period, high_time)

    # noise, jitter and shift in run mode
    freq, density = noise_density(paths, vdd, "run")
    slope = (i_up + i_down) / 2 / capacitance
    pole = comparator_pole(paths, vdd, slope)["pole_hz"]
    sigma_n, f_rms = model.noise_moments(freq, density, pole)
    shift = model.noise_shift(sigma_n, f_rms, slope)
    ts_run = ts_model + shift
    sigma = model.period_jitter(freq, density, slope, ts_run, pole)

    # bits and tests
    periods = model.slow_periods(ts_run, sigma, BITS)
    bits = model.sampled_bits(periods, tf, duty)
    counts = model.period_counts(periods)
    alarms = {"repetition": model.repetition_alarms(bits),
              "proportion": model.proportion_alarms(bits),
              "jitter": model.jitter_alarms(counts)}
    print("health-test alarms over the model's bits: "
          + ", ".join(f"{name} {count}" for name, count in alarms.items()))
    p_values = run_tests(bits.reshape(SEQUENCES, SEQUENCE_BITS))
    failed = misses(p_values)
    for name, values in p_values.items():
        for index, value in enumerate(values, 1):
            print(f"P-value {name} sequence {index:2d}: {value:.6f}")
    if failed:
        print("tests failing the proportion rule: " + ", ".join(failed))
    print("figures below are from the model; ts_loop_us is the transistor-level relaxation loop")

    figures.update({
        "ts_error_pct": abs(ts_model - ts_loop) / ts_loop * 100,
        "p1_bias": model.bit_bias(bits),
        "test_misses": len(failed),
        "health_alarms": sum(alarms.values()),
        "min_entropy": model.min_entropy(bits),
        "i0_ua": (i0_up + i0_down) / 2 * 1e6,
        "i0_up_ua": i0_up * 1e6,
        "i0_down_ua": i0_down * 1e6,
        "ilsb_na": (lsb_up + lsb_down) / 2 * 1e9,
        "dac_misfit_pct": max(misfit_up, misfit_down) * 100,
        "cap_pf": capacitance * 1e12,
        "vrefq_v": vrefq,
        "vh_mv": comparator.vh * 1e3,
        "td_ns": (t_up + t_down) / 2 * 1e9,
        "td_up_ns": t_up * 1e9,
        "td_down_ns": t_down * 1e9,
        "q_top_fc": q_top * 1e15,
        "q_bottom_fc": q_bottom * 1e15,
        "edge_charge_ns": (ts_model - bare[code]) * 1e9,
        "tf_ns": tf * 1e9,
        "duty": duty,
        "duty_resolution": resolution,
        "duty_runs": duty_runs,
        "threshold_rise_ps": (rise_bracket[0] + rise_bracket[1]) / 2 * 1e12,
        "threshold_fall_ps": (fall_bracket[0] + fall_bracket[1]) / 2 * 1e12,
        "tff_duty": high_time / q_period,
        "ts_model_us": ts_model * 1e6,
        "ts_loop_us": ts_loop * 1e6,
        "model_slope_v_per_us": slope * 1e-6,
        "code": code,
        "code_probability": outcomes.get(code, 0.0),
        "residual_pct": search.residual * 100,
        "cal_fail": int(search.cal_fail),
        "ts_code0_model_us": periods[0] * 1e6,
        "ts_code31_model_us": periods[31] * 1e6,
        "comparator_pole_mhz": pole * 1e-6,
        "noise_rms_mv": sigma_n * 1e3,
        "noise_frms_mhz": f_rms * 1e-6,
        "noise_shift_pct": shift / ts_model * 100,
        "sigma_ts_ns": sigma * 1e9,
        "sigma_ratio": sigma / tf,
    })
    if not bound:
        figures["loop_slope_v_per_us"] = (rise + fall) / 2 * 1e-6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
