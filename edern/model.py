# =============================================================================
# model.py    relaxation loop, search, jitter and raw bit model
# =============================================================================
"""Python model of Edern.

The loop period comes from the pump current, the timing capacitance, the
comparator's window and delay and the pump's switching charge, with the OTA
taken as an ideal unity buffer.
The search, the noise shift of the mean period, the period jitter and the
raw bit follow from it.
"""

import hashlib
from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

from edern.jitter import comparator_response, density_on_grid, sigma_ts

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

CLK_REF_PERIOD_S   = 31.25e-9
TARGET_PERIOD_S    = 2.0e-6
TARGET_COUNT       = 64
COUNT_LIMIT        = 127
CODE0_MIN_COUNT    = 62
CODE31_MAX_COUNT   = 66
CODE_BITS          = 5
BIT_SEED_NAME      = "edern-model-bits-1"


def seed_value(name):
    """Integer seed of a readable seed name, by SHA-256."""
    if not isinstance(name, str) or not name.strip():
        raise ValueError("a seed needs a name")
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


# -----------------------------------------------------------------------------
# DAC and pump current
# -----------------------------------------------------------------------------

def code_weight(code):
    """DAC weight in LSB units: 16 b4 + (1 + 0.5 b4) CODE[3:0]."""
    code = int(code)
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"code {code} is outside 0 to 31")
    high = code >> 4 & 1
    return 16 * high + (1 + 0.5 * high) * (code & 15)


def dac_current(code, i0, i_lsb):
    """Pump current I(code) = I0 + ILSB w(code), in A, with I0 the current
    at code 0 and ILSB the unit."""
    return i0 + i_lsb * code_weight(code)


def fit_dac(codes, currents):
    """I0 and ILSB (A) of the DAC law, least squares over measured codes,
    with the largest misfit as a share of the measured current."""
    codes = list(codes)
    currents = np.asarray(currents, dtype=float)
    if len(codes) < 2 or len(codes) != currents.size:
        raise ValueError("the DAC fit needs two codes or more, each with one current")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("every pump current must be positive")
    weights = np.array([code_weight(code) for code in codes], dtype=float)
    if np.ptp(weights) == 0:
        raise ValueError("the DAC fit needs two different codes")
    design = np.column_stack([np.ones_like(weights), weights])
    (i0, i_lsb), *_ = np.linalg.lstsq(design, currents, rcond=None)
    misfit = float(np.max(np.abs(design @ (i0, i_lsb) - currents) / currents))
    return float(i0), float(i_lsb), misfit


# -----------------------------------------------------------------------------
# Comparator window and delay
# -----------------------------------------------------------------------------

@dataclass
class ComparatorFit:
    """Switching levels of the comparator against the ramp slope s (V/s).

    The first stage integrates the overdrive of a ramp, so the overdrive
    that it needs grows as the square root of the slope on top of a fixed
    delay. Each side follows

        V_up(s)   = v_high + a_up s   + k_up sqrt(s)
        V_down(s) = v_low  - a_down s - k_down sqrt(s)

    and its delay is t(s) = a + k / sqrt(s). VH = v_high - v_low is the
    static window.
    """
    v_high: float
    v_low: float
    a_up: float
    k_up: float
    a_down: float
    k_down: float

    @property
    def vh(self):
        return self.v_high - self.v_low

    def delay_up(self, slope):
        return self.a_up + self.k_up / np.sqrt(slope)

    def delay_down(self, slope):
        return self.a_down + self.k_down / np.sqrt(slope)


def comparator_fit(slopes, upper_levels, lower_levels):
    """ComparatorFit from triangle runs at three slopes or more, least squares.

    A triangle of slope s switches the comparator at V_up(s) on its rising
    side and at V_down(s) on its falling side, both taken against the
    threshold.
    """
    slopes = np.asarray(slopes, dtype=float)
    upper = np.asarray(upper_levels, dtype=float)
    lower = np.asarray(lower_levels, dtype=float)
    if slopes.ndim != 1 or upper.shape != slopes.shape or lower.shape != slopes.shape:
        raise ValueError("window fit needs both switching levels at every slope")
    if not (np.all(np.isfinite(upper)) and np.all(np.isfinite(lower))):
        raise ValueError("switching levels must be finite")
    if np.any(slopes <= 0) or np.unique(slopes).size < 3:
        raise ValueError("window fit needs three different positive slopes")
    design = np.column_stack([np.ones_like(slopes), slopes, np.sqrt(slopes)])
    (v_high, a_up, k_up), *_ = np.linalg.lstsq(design, upper, rcond=None)
    (v_low, a_down, k_down), *_ = np.linalg.lstsq(design, lower, rcond=None)
    fit = ComparatorFit(float(v_high), float(v_low), float(a_up), float(k_up), float(-a_down), float(-k_down))
    if not fit.vh > 0:
        raise ValueError(f"comparator window {fit.vh * 1e3:.3g} mV is not positive")
    if np.any(upper <= lower):
        raise ValueError("upper switching level is not above the lower one")
    return fit


# -----------------------------------------------------------------------------
# Charge pump switching charge
# -----------------------------------------------------------------------------

@dataclass
class EdgeCharge:
    """Charge that the pump puts on the capacitor beyond an ideal current
    step at each SLOW edge, as q(I) = q0 + I t against the pump current I.

    q_top is the overshoot at the upper turn (SLOW rising), counted into the
    capacitor. q_bottom is the overshoot at the lower turn (SLOW falling),
    counted out of it. q0 holds the switches' channel and overlap charge and
    the mirror nodes' recharge, and t the switching delay after SLOW crosses
    half supply.
    """
    q0_top: float
    t_top: float
    q0_bottom: float
    t_bottom: float

    def at(self, current):
        return self.q0_top + current * self.t_top, self.q0_bottom + current * self.t_bottom


NO_EDGE_CHARGE = EdgeCharge(0.0, 0.0, 0.0, 0.0)


def fit_edge_charge(currents, top, bottom):
    """EdgeCharge from the overshoot charges (C) measured at two pump
    currents (A) or more, by a straight line through each side."""
    currents = np.asarray(currents, dtype=float)
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or top.shape != currents.shape or bottom.shape != currents.shape:
        raise ValueError("edge charge fit needs two currents or more, each with both charges")
    if np.any(currents <= 0) or np.ptp(currents) == 0:
        raise ValueError("pump currents must be positive and differ")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))):
        raise ValueError("edge charges must be finite")
    t_top, q0_top = np.polyfit(currents, top, 1)
    t_bottom, q0_bottom = np.polyfit(currents, bottom, 1)
    return EdgeCharge(float(q0_top), float(t_top), float(q0_bottom), float(t_bottom))


# -----------------------------------------------------------------------------
# Slow period
# -----------------------------------------------------------------------------

def slow_period(i_up, i_down, capacitance, vh, t_up, t_down, q_top=0.0, q_bottom=0.0):
    """Mean loop period T_S in s, noise left out.

    i_up, i_down   pump currents of the rising and falling ramps (A)
    capacitance    timing capacitance C (F)
    vh             window VH seen by the capacitor voltage (V)
    t_up, t_down   comparator delays at the upper and lower turns (s)
    q_top          pump overshoot charge at the upper turn, into C (C)
    q_bottom       pump overshoot charge at the lower turn, out of C (C)

    With slopes s_u = i_up/C and s_d = i_down/C the ramp overshoots each
    turn by its slope times the delay and starts the next ramp from there.
    The pump's overshoot charge at a turn lengthens the ramp that follows
    by that charge over its current:

        T_S = VH (1/s_u + 1/s_d) + t_up (1 + s_u/s_d) + t_down (1 + s_d/s_u)
              + q_top/i_down + q_bottom/i_up

    which for s_u = s_d = s and no charge is 2 (VH/s + 2 t_d). The OTA is an
    ideal unity buffer here.
    """
    if not (i_up > 0 and i_down > 0 and capacitance > 0 and vh > 0):
        raise ValueError("currents, capacitance and window must be positive")
    if t_up < 0 or t_down < 0:
        raise ValueError("comparator delays must not be negative")
    s_up = i_up / capacitance
    s_down = i_down / capacitance
    period = vh * (1 / s_up + 1 / s_down) + t_up * (1 + s_up / s_down) + t_down * (1 + s_down / s_up)
    return period + q_top / i_down + q_bottom / i_up


def code_periods(i0_up, lsb_up, i0_down, lsb_down, capacitance, comparator, edges=NO_EDGE_CHARGE):
    """T_S (s) at each of the 32 codes, each turn's delay taken at the slope
    of the ramp that reaches it and the edge charge at the mean current."""
    periods = []
    for code in range(1 << CODE_BITS):
        i_up = dac_current(code, i0_up, lsb_up)
        i_down = dac_current(code, i0_down, lsb_down)
        q_top, q_bottom = edges.at((i_up + i_down) / 2)
        periods.append(slow_period(i_up, i_down, capacitance, comparator.vh,
                                   comparator.delay_up(i_up / capacitance),
                                   comparator.delay_down(i_down / capacitance), q_top, q_bottom))
    return np.array(periods)


# -----------------------------------------------------------------------------
# Calibration search
# -----------------------------------------------------------------------------

def count_cycles(period_s, phase):
    """CLK_REF cycles counted over one period: floor(T/T_ref + phase), with
    phase in [0, 1) the reference's phase at the start, saturated at 127."""
    if not 0 <= phase < 1:
        raise ValueError("reference phase must lie in [0, 1)")
    return min(int(np.floor(period_s / CLK_REF_PERIOD_S + phase)), COUNT_LIMIT)


def keep_probability(period_s, target=TARGET_COUNT):
    """Probability that a period counts at least target cycles, over a
    uniform reference phase."""
    return float(np.clip(period_s / CLK_REF_PERIOD_S - (target - 1), 0.0, 1.0))


@dataclass
class SearchResult:
    code: int
    counts: list
    check_count: int
    cal_fail: bool
    residual: float


def sar_search(periods, phase=0.5):
    """Successive approximation over the 32-entry table periods (s).

    Five trials from bit 4 down each count one period at the trial code and
    keep the bit when the count is at least 64. A search that ends at code 0
    or 31 counts one more period there, and CAL_FAIL rises under 62 or over
    66 counts. phase = 0.5 is the average over the reference phase, since
    the count then rounds T/T_ref. residual is (T(code) - 2.0 us)/2.0 us.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (1 << CODE_BITS,) or not np.all(periods > 0):
        raise ValueError("the search needs 32 positive periods")
    code = 0
    counts = []
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        count = count_cycles(periods[trial], phase)
        counts.append(count)
        if count >= TARGET_COUNT:
            code = trial
    check = count_cycles(periods[code], phase)
    fail = (code == 0 and check < CODE0_MIN_COUNT) or (code == 31 and check > CODE31_MAX_COUNT)
    residual = (periods[code] - TARGET_PERIOD_S) / TARGET_PERIOD_S
    return SearchResult(code, counts, check, bool(fail), float(residual))


def search_outcomes(periods):
    """Probability of each final code over independent uniform reference
    phases in the five trials, as a dict code: probability."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (1 << CODE_BITS,):
        raise ValueError("the search needs 32 periods")
    outcomes = {0: 1.0}
    for bit in reversed(range(CODE_BITS)):
        following = {}
        for code, weight in outcomes.items():
            trial = code | 1 << bit
            keep = keep_probability(periods[trial])
            for result, share in ((trial, keep), (code, 1 - keep)):
                if share > 0:
                    following[result] = following.get(result, 0.0) + weight * share
        outcomes = following
    return outcomes


# -----------------------------------------------------------------------------
# Threshold noise
# -----------------------------------------------------------------------------

def noise_moments(freq_hz, density_v_rthz, pole_hz):
    """rms sigma_N (V) and rms frequency f_rms (Hz) of the threshold noise
    as the comparator sees it through its pole (None for none), with
    f_rms^2 = integral f^2 S / integral S."""
    freq, density = density_on_grid(freq_hz, density_v_rthz)
    psd = density ** 2 * comparator_response(freq, pole_hz)
    power = np.trapezoid(psd, freq)
    if not power > 0:
        raise ValueError("threshold noise has no power")
    return float(np.sqrt(power)), float(np.sqrt(np.trapezoid(freq ** 2 * psd, freq) / power))


def noise_shift(sigma_n, f_rms, slope):
    """First-order change of mean T_S (s) caused by threshold noise.

    sigma_n   rms threshold noise (V)
    f_rms     rms frequency of that noise (Hz)
    slope     ramp slope s (V/s)

    A ramp that crosses the noisy threshold once is on average not moved
    (Kac's counting formula gives the static crossing density). The shift
    comes from extra crossings, when the noise slope beats the ramp. Rice's
    formula gives their expected number per turn, n = phi(u)/u - Q(u), with
    u = s / (2 pi f_rms sigma_n). The comparator takes the first crossing,
    so each extra pair ends the half period early by the time the ramp
    spends back under the threshold, taken as half the mean spacing of the
    noise's zero crossings, 1/(2 f_rms). Both turns of a period add:

        dT = -2 n / (2 f_rms) = -n / f_rms
    """
    if not (sigma_n >= 0 and f_rms > 0 and slope > 0):
        raise ValueError("noise rms must not be negative, frequency and slope must be positive")
    if sigma_n == 0:
        return 0.0
    u = slope / (2 * np.pi * f_rms * sigma_n)
    density = np.exp(-u * u / 2) / np.sqrt(2 * np.pi)
    tail = 0.5 * erfc(u / np.sqrt(2))
    extra = max(density / u - tail, 0.0)
    return float(-extra / f_rms)


def period_jitter(freq_hz, density_v_rthz, slope, ts, pole_hz):
    """sigma(T_S) in s, the period-weight integral of edern.jitter on the
    run-mode noise density at VTHC, through the comparator pole (Hz)."""
    return sigma_ts(freq_hz, density_v_rthz, slope, ts, pole_hz)


# -----------------------------------------------------------------------------
# Raw bits
# -----------------------------------------------------------------------------

def raw_bits(ts, sigma, tf, duty, count, seed_name=BIT_SEED_NAME, start_phase=0.0):
    """Raw bits sampled by rising SLOW edges, as a uint8 array.

    ts      mean slow period (s)
    sigma   Gaussian period jitter sigma(T_S) (s)
    tf      ring period T_F (s); the tff output has period 2 T_F
    duty    share of the tff period that samples as 1
    count   number of bits

    The sampling phase, in tff periods, advances by (T_S + jitter)/(2 T_F)
    each slow period, and a phase whose fraction lies below duty samples 1.
    """
    if not (ts > 0 and tf > 0 and sigma >= 0 and 0 <= duty <= 1):
        raise ValueError("period, ring period, jitter and duty are out of range")
    if int(count) != count or count < 1:
        raise ValueError("bit count must be a positive whole number")
    generator = np.random.default_rng(seed_value(seed_name))
    steps = (ts + sigma * generator.standard_normal(int(count))) / (2 * tf)
    phase = np.mod(start_phase + np.cumsum(np.mod(steps, 1.0)), 1.0)
    return (phase < duty).astype(np.uint8)


def bit_bias(bits):
    """|p(1) - 0.5| of a bit array."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    return float(abs(bits.mean() - 0.5))
