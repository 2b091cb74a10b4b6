# =============================================================================
# model_bench.py    model parameters from block runs, against the loop
# =============================================================================
"""Model bench.  Short transistor runs at the corner give the pump current,
the timing capacitance, the comparator's window and delay, the ring period,
the sampled duty and the threshold noise.  The model built on them picks a
code, and one loop transient at that code checks its period.  The bits,
bias and test figures are the model's.
"""

import os
import sys

import numpy as np

from edern import model
from edern.bit_tests import misses, run_tests
from edern.jitter_bench import INCLUDES, loop_period, noise_density
from edern.spice import SimulationError, run_deck, signoff_paths
from edern.waves import crossings, read_table

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

PUMP_CODES        = (0, 1, 15, 16, 31)
AC_FREQUENCY_HZ   = 1e6
TRIANGLE_SPAN_V   = 0.1
TRIANGLE_HOLD_S   = 1e-6
RING_START_S      = 50e-9
RING_RUN_S        = 600e-9
EDGE_PHASES       = 12
EDGE_SPAN         = 0.06
SAMPLE_WIDTH_S    = 8e-9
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

def pump_currents(paths, vdd):
    """Up and down pump currents at PUMP_CODES with the pump output held at
    VREFQ by a source, and the capacitance of the capacitor node."""
    header, netlist, folder = paths
    lines = [bias_header(vdd, ("dac",))]
    for bit in range(5):
        lines.append(f"VC{bit}  c{bit}_s  0  0\nRC{bit}  c{bit}_s  c{bit}  1k")
    lines.append(f"""
VSLOW   slow_s  0        0
RSLOW   slow_s  slow     1k
VPRE    pre_s   0        0
RPRE    pre_s   pre      1k
XDAC    vdd 0 ib_dac c0 c1 c2 c3 c4 ipump  idac
XPUMP   vdd 0 ipump slow pre vref out      charge_pump
XCAP    out 0                              timing_cap
CW_VTRI out 0  5f
VHOLD   out 0  dc {0.28 * vdd:.4f} ac 1
CW_IPUMP ipump 0 3f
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
CW_SLOW slow    0        13f
IPIN    ipin    0        0.4u
VOUT    out     0        {0.28 * vdd:.4f}
XPUMP   vdd 0 ipin slow 0 vref out             charge_pump
XBSLOW  slow 0 0 vdd vdd slow_buf              sky130_fd_sc_hd__buf_2
CBUF    slow_buf 0       5f
XSAMP   vdd 0 0 vdd slow sample                sampler
CSAMP   sample  0        5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(vrefq) v(slow)
tran 2n {stop:.6e} 0 2n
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
    """T_F from the ring's rising edges, the Q rises of the tff and the
    share of its period that Q is high."""
    table = ring_run(paths, vdd, "ring", "0", RING_RUN_S)
    rises = crossings(table["time"], table["v(fast)"], vdd / 2, "rise")
    if rises.size < 13:
        raise SimulationError(f"ring gave {rises.size} rising edges in {RING_RUN_S * 1e9:.0f} ns")
    q_rises = crossings(table["time"], table["v(q)"], vdd / 2, "rise")
    q_falls = crossings(table["time"], table["v(q)"], vdd / 2, "fall")
    if q_rises.size < 6:
        raise SimulationError(f"tff gave {q_rises.size} rising edges")
    highs = [q_falls[q_falls > rise][0] - rise for rise in q_rises[2:-1]]
    periods = np.diff(q_rises[2:])
    return (rises[12] - rises[2]) / 10, q_rises, float(np.sum(highs) / np.sum(periods))


def sampled_phases(paths, vdd, name, phases, first_rise, period):
    """Sample the tff at the given phases, in their order, one per tff
    period from two periods after first_rise; returns measured phases and
    sampled levels."""
    edges = []
    for slot, phase in enumerate(phases):
        edges.append(first_rise + (2 + slot) * period + phase * period)
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - 0.5e-9:.6e} 0 {edge + 0.5e-9:.6e} {vdd}")
        points.append(f"{edge + SAMPLE_WIDTH_S - 0.5e-9:.6e} {vdd} {edge + SAMPLE_WIDTH_S + 0.5e-9:.6e} 0")
    stop = edges[-1] + period
    table = ring_run(paths, vdd, name, "pwl(" + " ".join(points) + ")", stop, step="50p")
    time = table["time"]
    slow_rises = crossings(time, table["v(slow_int)"], vdd / 2, "rise")
    q_rises = crossings(time, table["v(q)"], vdd / 2, "rise")
    if slow_rises.size != len(edges):
        raise SimulationError(f"{name}: {slow_rises.size} SLOW edges where {len(edges)} were driven")
    measured, levels = [], []
    for edge in slow_rises:
        earlier = q_rises[(q_rises > edge - 0.75 * period) & (q_rises <= edge + 0.25 * period)]
        if earlier.size != 1:
            raise SimulationError(f"{name}: no single tff rise near the SLOW edge at {edge * 1e9:.2f} ns")
        measured.append((edge - earlier[0]) / period)
        level = np.interp(edge + 0.5 * period, time, table["v(sample)"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise SimulationError(f"{name}: sampler output {level:.3f} V is not a logic level")
        levels.append(level > vdd / 2)
    return np.array(measured), np.array(levels)


def transitions(phases, levels):
    """Brackets (low, high) of the phase at which the sampled level turns
    to 1 and to 0, from samples over one tff period."""
    order = np.argsort(phases)
    phases, levels = phases[order], levels[order]
    turns = np.nonzero(levels != np.roll(levels, 1))[0]
    if turns.size != 2:
        raise SimulationError(f"sampled tff has {turns.size} transitions per period, not 2")
    brackets = {}
    for index in turns:
        before = phases[index - 1] - (1.0 if index == 0 else 0.0)
        brackets["rise" if levels[index] else "fall"] = (before, phases[index])
    return brackets["rise"], brackets["fall"]


def sampled_duty(paths, vdd, first_rise, period, q_duty):
    """Share of the tff period that samples as 1, from SLOW edges stepped
    across the Q rise and the Q fall.

    Only the neighbourhood of each Q edge is swept, because a sweep over
    the whole tff period takes minutes of transient. The two sweeps are
    interleaved, so that a slow drift of the tff against the predicted
    edges moves both alike.
    """
    offsets = np.linspace(-EDGE_SPAN, EDGE_SPAN, EDGE_PHASES)
    phases = np.column_stack([offsets, q_duty + offsets]).ravel()
    measured, levels = sampled_phases(paths, vdd, "duty", phases, first_rise, period)
    rise, fall = transitions(measured, levels)
    duty = np.mod(0.5 * (fall[0] + fall[1]) - 0.5 * (rise[0] + rise[1]), 1.0)
    resolution = 0.5 * ((rise[1] - rise[0]) + (fall[1] - fall[0]))
    return float(duty), float(resolution)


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

    # comparator at the slopes of codes 0 and 31
    slopes = [(model.dac_current(code, i0_up, lsb_up) + model.dac_current(code, i0_down, lsb_down))
              / 2 / capacitance for code in (0, 31)]
    upper, lower = comparator_window(paths, vdd, slopes)
    vh, t_up, t_down = model.window_and_delay(slopes, upper, lower)

    # period table and search
    periods = model.code_periods(i0_up, lsb_up, i0_down, lsb_down, capacitance, vh, t_up, t_down)
    search = model.sar_search(periods)
    outcomes = model.search_outcomes(periods)
    code = search.code
    ts_model = periods[code]

    # transistor loop at that code
    ts_loop, rise, fall = loop_period(paths, vdd, code)

    # ring and sampled duty
    tf, q_rises, q_duty = ring_period(paths, vdd)
    q_period = (q_rises[-1] - q_rises[2]) / (q_rises.size - 3)
    duty, resolution = sampled_duty(paths, vdd, q_rises[2], q_period, q_duty)

    # noise, jitter and shift in run mode
    freq, density = noise_density(paths, vdd, "run")
    i_code = (model.dac_current(code, i0_up, lsb_up) + model.dac_current(code, i0_down, lsb_down)) / 2
    slope = i_code / capacitance
    sigma_n, f_rms = model.noise_moments(freq, density)
    shift = model.noise_shift(sigma_n, f_rms, slope)
    ts_run = ts_model + shift
    sigma = model.period_jitter(freq, density, slope, ts_run)

    # bits and tests
    bits = model.raw_bits(ts_run, sigma, tf, duty, BITS)
    p_values = run_tests(bits.reshape(SEQUENCES, SEQUENCE_BITS))
    failed = misses(p_values)
    for name, values in p_values.items():
        for index, value in enumerate(values, 1):
            print(f"P-value {name} sequence {index:2d}: {value:.6f}")
    if failed:
        print("tests failing the proportion rule: " + ", ".join(failed))
    print("figures below are from the model; ts_loop_us is the schematic relaxation loop")

    figures.update({
        "ts_error_pct": abs(ts_model - ts_loop) / ts_loop * 100,
        "p1_bias": model.bit_bias(bits),
        "test_misses": len(failed),
        "i0_ua": (i0_up + i0_down) / 2 * 1e6,
        "i0_up_ua": i0_up * 1e6,
        "i0_down_ua": i0_down * 1e6,
        "ilsb_na": (lsb_up + lsb_down) / 2 * 1e9,
        "dac_misfit_pct": max(misfit_up, misfit_down) * 100,
        "cap_pf": capacitance * 1e12,
        "vrefq_v": vrefq,
        "vh_mv": vh * 1e3,
        "td_ns": (t_up + t_down) / 2 * 1e9,
        "td_up_ns": t_up * 1e9,
        "td_down_ns": t_down * 1e9,
        "tf_ns": tf * 1e9,
        "duty": duty,
        "duty_resolution": resolution,
        "tff_duty": q_duty,
        "ts_model_us": ts_model * 1e6,
        "ts_loop_us": ts_loop * 1e6,
        "loop_slope_v_per_us": (rise + fall) / 2 * 1e-6,
        "model_slope_v_per_us": slope * 1e-6,
        "code": code,
        "code_probability": outcomes.get(code, 0.0),
        "residual_pct": search.residual * 100,
        "cal_fail": int(search.cal_fail),
        "ts_code0_model_us": periods[0] * 1e6,
        "ts_code31_model_us": periods[31] * 1e6,
        "noise_rms_mv": sigma_n * 1e3,
        "noise_frms_mhz": f_rms * 1e-6,
        "noise_shift_pct": shift / ts_model * 100,
        "sigma_ts_ns": sigma * 1e9,
        "sigma_ratio": sigma / tf,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
