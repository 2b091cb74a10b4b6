# =============================================================================
# noise_check.py    seeded threshold noise in the loop transient
# =============================================================================
"""Seeded-noise check of the jitter estimate.

The relaxation loop runs alone with a filesource at its threshold input
that carries a seeded waveform of the .noise density at VTHC.  sigma(T_S)
from the transient's periods is compared with the period-weight integral
on that density, and mean T_S with the silent loop.  The estimate uses the
comparator pole of the block run (edern.comparator_pole), and a run with
flat noise fits its own pole to compare with it.
"""

import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

from edern.comparator_pole import comparator_pole
from edern.jitter import density_on_grid, sigma_ts
from edern.jitter_bench import noise_density
from edern.loop import period_and_slope
from edern.spice import SimulationError, run_deck, signoff_paths
from edern.waves import crossings, read_table

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

TARGET_S        = 2.0e-6
PERIODS         = 300
SILENT_PERIODS  = 60
SKIP_EDGES      = 2
SAMPLE_S        = 1e-9
BAND_HZ         = (10e3, 250e6)
MAX_STEP_S      = 1e-9
OPTIONS         = "reltol=1e-4"
MODES           = ("run", "cal")
SEEDS           = {"run": "edern-noise-check-run-1", "cal": "edern-noise-check-cal-1",
                   "white": "edern-noise-check-white-1"}
WHITE_V_RTHZ    = 30e-9
WHITE_BAND_HZ   = (3e6, 250e6)
INCLUDES        = ("spice/relax_loop.spice",)
WORKERS         = 2
DECK_MINUTES    = 90

# -----------------------------------------------------------------------------
# Seeded noise waveform
# -----------------------------------------------------------------------------


def seed_value(name):
    """Integer seed of a readable seed name."""
    if not isinstance(name, str) or not name.strip():
        raise ValueError("a seed needs a name")
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def noise_waveform(freq_hz, density_v_rthz, seed_name, duration_s, step_s=SAMPLE_S, band_hz=BAND_HZ):
    """Samples every step_s of a Gaussian noise with the one-sided density
    given in V/rtHz, held to band_hz.

    White noise of the named seed is shaped in frequency.  The record is
    periodic over its own length.  Linear interpolation between samples, as
    the filesource does, takes sinc^2 off the amplitude, so the shaping
    gives that back.
    """
    freq, density = density_on_grid(freq_hz, density_v_rthz)
    if freq[0] <= 0:
        raise ValueError("frequency grid must be positive")
    low, high = band_hz
    if not 0 < low < high or high * step_s > 0.25 + 1e-9:
        raise ValueError(f"band {low:g} to {high:g} Hz does not fit a {step_s:g} s step")
    if low < freq[0] or high > freq[-1]:
        raise ValueError("band reaches past the density's frequency grid")
    if not duration_s > 100 * step_s:
        raise ValueError("record is too short for its step")

    count = int(np.ceil(duration_s / step_s)) + 1
    count += count % 2
    rng = np.random.default_rng(seed_value(seed_name))
    spectrum = np.fft.rfft(rng.standard_normal(count))
    bins = np.fft.rfftfreq(count, step_s)
    inside = (bins >= low) & (bins <= high)

    psd = np.zeros_like(bins)
    psd[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    gain = np.sqrt(psd / (2.0 * step_s)) / np.sinc(bins * step_s) ** 2
    values = np.fft.irfft(spectrum * gain, n=count)
    return np.arange(count) * step_s, values


def write_waveform(path, time, values):
    """Two columns for the filesource: time and volts."""
    np.savetxt(path, np.column_stack((time, values)), fmt="%.10e")


def band_share(freq_hz, density_v_rthz, ts_s, pole_hz, band_hz=BAND_HZ):
    """Share of the estimate's variance that lies inside band_hz."""
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density_v_rthz, dtype=float)
    low, high = band_hz
    keep = (freq >= low) & (freq <= high)
    inside = sigma_ts(freq[keep], density[keep], 1.0, ts_s, pole_hz) ** 2
    return inside / sigma_ts(freq, density, 1.0, ts_s, pole_hz) ** 2

# -----------------------------------------------------------------------------
# Period statistics
# -----------------------------------------------------------------------------


def period_stats(edges, skip=SKIP_EDGES):
    """Count, mean and standard deviation of the periods between rising
    edges, after the first `skip` edges.

    The standard error of sigma uses the lag-one correlation of the
    periods, since neighbouring periods share a threshold crossing.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a finite 1-D list")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise strictly")
    periods = np.diff(edges[skip:])
    if periods.size < 3:
        raise ValueError(f"{periods.size} periods, too few for a deviation")
    mean = float(np.mean(periods))
    sigma = float(np.std(periods, ddof=1))
    deviation = periods - mean
    lag = float(np.sum(deviation[1:] * deviation[:-1]) / np.sum(deviation ** 2)) if sigma > 0 else 0.0
    error = sigma / np.sqrt(2.0 * periods.size) * np.sqrt(1.0 + 2.0 * lag ** 2)
    return {"count": int(periods.size), "mean": mean, "sigma": sigma, "lag": lag, "sigma_error": float(error)}


def compare(noisy, silent, estimate_s, periods=PERIODS):
    """Figures of one noisy run against the silent loop and the estimate."""
    if noisy["count"] < periods:
        raise ValueError(f"{noisy['count']} periods, under {periods}")
    if not estimate_s > 0 or not silent["mean"] > 0:
        raise ValueError("estimate and silent period must be positive")
    shift = (noisy["mean"] / silent["mean"] - 1) * 100
    return {
        "periods": noisy["count"],
        "ts_us": noisy["mean"] * 1e6,
        "sigma_ts_ns": noisy["sigma"] * 1e9,
        "sigma_stat_ns": noisy["sigma_error"] * 1e9,
        "estimate_ns": estimate_s * 1e9,
        "sigma_error_pct": (noisy["sigma"] / estimate_s - 1) * 100,
        "shift_pct": shift,
        "shift_abs_pct": abs(shift),
    }


def fit_pole(sigma_s, density_v_rthz, slope_v_per_s, ts_s, band_hz=WHITE_BAND_HZ):
    """Comparator pole that gives sigma_s for white noise held to band_hz."""
    freq = np.linspace(*band_hz, 4001)
    density = np.full_like(freq, density_v_rthz)

    def excess(pole_hz):
        return sigma_ts(freq, density, slope_v_per_s, ts_s, pole_hz=pole_hz) - sigma_s

    low, high = 1e3, 1e11
    if not excess(low) < 0 < excess(high):
        raise ValueError(f"sigma {sigma_s:g} s lies outside what a one-pole comparator can give")
    return brentq(excess, low, high, rtol=1e-6)

# -----------------------------------------------------------------------------
# Loop deck
# -----------------------------------------------------------------------------

LOOP = """
VDD     VDD    0      {vdd}
VREFS   VREFS  0      {vref}
RREF    VREFS  VREF   36k
CREF    VREF   0      10p

* Threshold noise through the threshold network's source resistance. With
* no capacitor here VTH follows the waveform to about 100 MHz.
ANOISE  %vd([NTH VREFS]) noise_source
.model noise_source filesource (file="{wave}" amploffset=[0] amplscale=[{scale}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
RTH     NTH    VTH    36k

* 1 uA units of the bias block's nfet mirror
IREF    VDD    NR     1u
XMR     NR     NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5    IB_CMP NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1    IB_OTA NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2    IB_OTA NR 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the DAC's copy is longer, as in the bias block, and gives about 1.3 uA
XMD1    IB_DAC NR 0 0 sky130_fd_pr__nfet_01v8 L=7.5 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

{code_sources}
VPRE    PRES   0      PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
RPRE    PRES   PRE    1k

XLOOP   VDD 0 IB_CMP IB_OTA IB_DAC VREF VTH PRE 0 CODE0 CODE1 CODE2 CODE3 CODE4 SLOW VTRI relax_loop
CLOAD   SLOW   0      10f

.options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(slow) v(vtri) v(vth)
tran 1n {stop} 0 {max_step}
wrdata {name}.txt v(slow) v(vtri) v(vth)
.endc
"""


def code_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"VC{bit}     C{bit}S    0      {level}")
        lines.append(f"RC{bit}     C{bit}S    CODE{bit}  1k")
    return "\n".join(lines)


def loop_run(paths, vdd, name, code, stop_s, wave, scale):
    """Loop transient at one code with the waveform file `wave` at VTH,
    times `scale`.  Returns the table of SLOW, VTRI and VTH."""
    header, netlist, folder = paths
    body = LOOP.format(vdd=vdd, vref=0.28 * vdd, wave=wave, scale=scale, code_sources=code_sources(code, vdd),
                       stop=f"{stop_s:.6e}", max_step=f"{MAX_STEP_S:.3e}", name=name,
                       options=OPTIONS)
    run_deck(folder, name, body, header, netlist, INCLUDES, minutes=DECK_MINUTES)
    return read_table(folder / f"{name}.txt")


def search_code(paths, vdd, wave):
    """Successive approximation towards 2.0 us on the silent loop, then the
    nearer of the last two codes tried."""
    results = {}
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        table = loop_run(paths, vdd, f"search_{trial}", trial, 12e-6, wave, 0)
        results[trial] = period_and_slope(table["time"], table["v(slow)"], table["v(vtri)"], vdd / 2)[0]
        if results[trial] >= TARGET_S:
            code = trial
    if code not in results:
        table = loop_run(paths, vdd, f"search_{code}", code, 12e-6, wave, 0)
        results[code] = period_and_slope(table["time"], table["v(slow)"], table["v(vtri)"], vdd / 2)[0]
    return min(results, key=lambda key: abs(results[key] - TARGET_S)), results

# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------


def worker_count(environ=os.environ):
    """Simulations run at once, from NOISE_CHECK_WORKERS (1 to 4)."""
    text = environ.get("NOISE_CHECK_WORKERS", str(WORKERS))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"NOISE_CHECK_WORKERS is {text!r}, not a count") from None
    if not 1 <= count <= 4:
        raise ValueError(f"NOISE_CHECK_WORKERS is {count}, outside 1 to 4")
    return count


def quiet_rms(table, node, level, start_s, guard_s=100e-9):
    """Rms of a node about its mean after start_s on an even grid, leaving
    out guard_s either side of every SLOW edge, where the comparator kicks
    its inputs."""
    grid = np.arange(start_s, table["time"][-1], SAMPLE_S)
    value = np.interp(grid, table["time"], table[node])
    edges = crossings(table["time"], table["v(slow)"], level, "both")
    if edges.size == 0:
        raise ValueError("SLOW never switches")
    position = np.searchsorted(edges, grid)
    before = edges[np.clip(position - 1, 0, None)]
    after = edges[np.clip(position, None, edges.size - 1)]
    quiet = (np.abs(grid - before) > guard_s) & (np.abs(after - grid) > guard_s)
    if np.count_nonzero(quiet) < 100:
        raise ValueError("no quiet stretch between SLOW edges")
    return float(np.std(value[quiet]))


def main():
    paths = signoff_paths()
    folder = paths[2]
    vdd = float(os.environ["SIGNOFF_VDD"])

    densities = {mode: noise_density(paths, vdd, mode) for mode in MODES}

    # code nearest 2.0 us on the silent loop
    time = np.arange(0, 20e-6, SAMPLE_S)
    write_waveform(folder / "zero.txt", time, np.zeros_like(time))
    code, trials = search_code(paths, vdd, "zero.txt")
    for trial, period in sorted(trials.items()):
        print(f"search: code {trial} gives T_S {period * 1e6:.4f} us")
    stop = 0.5e-6 + (PERIODS + SKIP_EDGES + 3) * trials[code] * 1.1
    silent_stop = 0.5e-6 + (SILENT_PERIODS + SKIP_EDGES + 1) * trials[code] * 1.1

    # Flat noise over 3 to 250 MHz, far above what the comparator follows,
    # measures its pole.
    white = np.array([1e3, 1e9]), np.full(2, WHITE_V_RTHZ)
    for mode, (freq, density), band in ((MODES[0], densities[MODES[0]], BAND_HZ),
                                        (MODES[1], densities[MODES[1]], BAND_HZ),
                                        ("white", white, WHITE_BAND_HZ)):
        time, values = noise_waveform(freq, density, SEEDS[mode], stop + 1e-6, band_hz=band)
        write_waveform(folder / f"wave_{mode}.txt", time, values)
        print(f"{mode} seed: {SEEDS[mode]} ({seed_value(SEEDS[mode])})")

    # long transients
    with ThreadPoolExecutor(max_workers=worker_count()) as pool:
        jobs = {"silent": pool.submit(loop_run, paths, vdd, "silent", code, silent_stop, "wave_run.txt", 0)}
        for mode in MODES + ("white",):
            jobs[mode] = pool.submit(loop_run, paths, vdd, f"noisy_{mode}", code, stop, f"wave_{mode}.txt", 1)
        tables = {name: job.result() for name, job in jobs.items()}

    silent = tables["silent"]
    silent_stats = period_stats(crossings(silent["time"], silent["v(slow)"], vdd / 2, "rise"))
    _, rise, fall = period_and_slope(silent["time"], silent["v(slow)"], silent["v(vtri)"], vdd / 2, skip=SKIP_EDGES)
    slope = (rise + fall) / 2
    ts = silent_stats["mean"]
    block_pole = comparator_pole(paths, vdd, slope)["pole_hz"]
    figures = {
        "code": code,
        "silent_ts_us": ts * 1e6,
        "silent_sigma_ns": silent_stats["sigma"] * 1e9,
        "slope_v_per_us": slope * 1e-6,
        "slope_asymmetry_pct": (rise - fall) / slope * 100,
    }

    for mode in MODES:
        freq, density = densities[mode]
        table = tables[mode]
        stats = period_stats(crossings(table["time"], table["v(slow)"], vdd / 2, "rise"))
        estimate = sigma_ts(freq, density, slope, ts, block_pole)
        for name, value in compare(stats, silent_stats, estimate).items():
            figures[f"{mode}_{name}"] = value
        low, high = BAND_HZ
        band = (freq >= low) & (freq <= high)
        figures.update({
            f"{mode}_estimate_unfiltered_ns": sigma_ts(freq, density, slope, ts, pole_hz=None) * 1e9,
            f"{mode}_band_share_pct": band_share(freq, density, ts, block_pole) * 100,
            f"{mode}_vth_rms_mv": quiet_rms(table, "v(vth)", vdd / 2, 1e-6) * 1e3,
            f"{mode}_wave_rms_mv": float(np.sqrt(np.trapezoid(density[band] ** 2, freq[band]))) * 1e3,
        })

    table = tables["white"]
    stats = period_stats(crossings(table["time"], table["v(slow)"], vdd / 2, "rise"))
    if stats["count"] < PERIODS:
        raise ValueError(f"white: {stats['count']} periods, under {PERIODS}")
    pole = fit_pole(stats["sigma"], WHITE_V_RTHZ, slope, ts)
    figures.update({
        "white_periods": stats["count"],
        "white_sigma_ts_ns": stats["sigma"] * 1e9,
        "white_sigma_stat_ns": stats["sigma_error"] * 1e9,
        "white_unfiltered_ns": sigma_ts(np.linspace(*WHITE_BAND_HZ, 4001), np.full(4001, WHITE_V_RTHZ), slope, ts,
                                        pole_hz=None) * 1e9,
        "comparator_pole_mhz": block_pole * 1e-6,
        "white_pole_mhz": pole * 1e-6,
        "pole_error_pct": (block_pole / pole - 1) * 100,
    })

    print("sigma(T_S) here is measured on the loop alone with a seeded threshold noise")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        sys.exit(1)
