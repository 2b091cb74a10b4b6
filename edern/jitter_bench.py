# =============================================================================
# jitter_bench.py    sigma(T_S)/T_F estimate on edern_core
# =============================================================================
"""Jitter bench.  ngspice devices are silent in transient, so sigma(T_S) is
an estimate: the noise density at VTHC from .noise on edern_core with the
run-mode control levels, integrated with the period weight and the
comparator pole, over the ramp slope that a loop transient gives at the code
nearest 2.0 us.  The pole comes from a block run of the comparator at that
slope.
"""

import os
import sys

import numpy as np

from edern.comparator_pole import comparator_pole
from edern.jitter import read_noise_table, sigma_ts
from edern.loop import period_and_slope
from edern.spice import SimulationError, run_deck, signoff_paths
from edern.waves import crossings, read_table

TARGET_S = 2.0e-6
INCLUDES = ("spice/relax_loop.spice", "spice/edern_core.spice")

CORE = """
VDD     vdd     0        {vdd}
IBIAS   vdd     ibias    10u
VBEN    ben_s   0        {ben}
RBEN    ben_s   ben      1k
VCAL    cal_s   0        {cal}
RCAL    cal_s   cal      1k
VRING   ring_s  0        {ring}
RRING   ring_s  ring     1k
VPRE    pre_s   0        {pre}
RPRE    pre_s   pre      1k
{code_sources}
XCORE   vdd 0 ibias ben pre cal ring c4 c3 c2 c1 c0 slow sample  edern_core
CSLOW   slow    0        10f
CSAMP   sample  0        10f
"""


# Loop transient: PRE lets go here, and the run stops here.
LOOP_RELEASE_S = 0.302e-6
LOOP_STOP_S = 12e-6


def code_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"VC{bit}     c{bit}_s    0        {level}")
        lines.append(f"RC{bit}     c{bit}_s    c{bit}       1k")
    return "\n".join(lines)


def core(vdd, code, ben, cal, ring, pre):
    def level(value):
        return value if isinstance(value, str) else (vdd if value else 0)
    return CORE.format(vdd="{vdd}", ben=level(ben), cal=level(cal), ring=level(ring), pre=level(pre),
                       code_sources=code_sources(code, vdd))


def noise_density(paths, vdd, mode):
    """Noise at VTHC in run or calibration mode, as frequency and V/rtHz."""
    header, netlist, folder = paths
    run = mode == "run"
    body = core(vdd, 16, ben=True, cal=not run, ring=run, pre=True) + f"""
VNIN    nin     0        dc 0 ac 1
RNIN    nin     0        1k
.control
set num_threads=1
noise v(xcore.vthc) VNIN dec 40 10k 1g
setplot noise1
wrdata noise_{mode}.txt onoise_spectrum
.endc
"""
    run_deck(folder, f"noise_{mode}", body, header, netlist, INCLUDES)
    return read_noise_table(folder / f"noise_{mode}.txt")


def loop_period(paths, vdd, code):
    """T_S and ramp slope of the loop in calibration mode at one code."""
    header, netlist, folder = paths
    pre = f"pwl(0 {vdd} 0.3u {vdd} {LOOP_RELEASE_S * 1e6:g}u 0)"
    body = core(vdd, code, ben=True, cal=True, ring=False, pre=pre) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.slow_int) v(xcore.vtri)
tran 1n {LOOP_STOP_S * 1e6:g}u 0 1n
wrdata loop_{code}.txt v(xcore.slow_int) v(xcore.vtri)
.endc
"""
    run_deck(folder, f"loop_{code}", body, header, netlist, INCLUDES)
    table = read_table(folder / f"loop_{code}.txt")
    return period_and_slope(table["time"], table["v(xcore.slow_int)"], table["v(xcore.vtri)"], vdd / 2)


def search_code(paths, vdd):
    """Successive approximation towards 2.0 us, as the calibrator does, then
    the nearer of the last two codes tried."""
    results = {}
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        results[trial] = loop_period(paths, vdd, trial)
        if results[trial][0] >= TARGET_S:
            code = trial
    if code not in results:
        results[code] = loop_period(paths, vdd, code)
    best = min(results, key=lambda key: abs(results[key][0] - TARGET_S))
    return best, results[best]


def ring_period(paths, vdd):
    """T_F of the ring started by RING_EN, from its output edges."""
    header, netlist, folder = paths
    ring = f"pwl(0 0 50n 0 51n {vdd})"
    body = core(vdd, 16, ben=True, cal=False, ring=ring, pre=True) + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.fast)
tran 20p 600n 0 20p
wrdata ring.txt v(xcore.fast)
.endc
"""
    run_deck(folder, "ring", body, header, netlist, INCLUDES)
    table = read_table(folder / "ring.txt")
    rises = crossings(table["time"], table["v(xcore.fast)"], vdd / 2, "rise")
    if rises.size < 13:
        raise SimulationError(f"ring gave {rises.size} rising edges in 550 ns")
    return (rises[12] - rises[2]) / 10


def main():
    paths = signoff_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])

    freq, density = noise_density(paths, vdd, "run")
    cal_freq, cal_density = noise_density(paths, vdd, "cal")
    code, (ts, rise, fall) = search_code(paths, vdd)
    slope = (rise + fall) / 2
    tf = ring_period(paths, vdd)
    comparator = comparator_pole(paths, vdd, slope)
    pole = comparator["pole_hz"]

    sigma = sigma_ts(freq, density, slope, ts, pole)
    count_sigma = sigma_ts(cal_freq, cal_density, slope, ts, pole)
    print("sigma(T_S) is an estimate from .noise: ngspice devices are silent in transient")
    figures = {
        "sigma_ratio": sigma / tf,
        "sigma_ts_ns": sigma * 1e9,
        "count_jitter_ns": count_sigma * 1e9,
        "slope_v_per_us": slope * 1e-6,
        "slope_asymmetry_pct": (rise - fall) / slope * 100,
        "tf_ns": tf * 1e9,
        "ts_us": ts * 1e6,
        "code": code,
        "vthc_noise_1mhz_uv": float(np.interp(1e6, freq, density)) * 1e6,
        "comparator_pole_mhz": pole * 1e-6,
        "comparator_pole_rise_mhz": comparator["rise_pole_hz"] * 1e-6,
        "comparator_pole_fall_mhz": comparator["fall_pole_hz"] * 1e-6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
