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
from scipy.stats import binom, norm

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

# Health tests at the claimed entropy and a false alarm of 2^-30 a test.
# The jitter floor is set for a source at sigma(T_S) = 2 T_F, with T_F the
# fastest ring of the three corners (19.22 ns at ff_hot in the jitter
# bench of the CI run of commit 225526e).
CLAIMED_ENTROPY    = 0.8
ALARM_LOG2         = 30
RCT_CUTOFF         = 39
APT_WINDOW         = 1024
APT_CUTOFF         = 683
JITTER_BLOCK       = 64
JITTER_STEP        = 2
JITTER_FLOOR       = 3
JITTER_SIGMA_S     = 2 * 19.22e-9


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

def slow_periods(ts, sigma, count, seed_name=BIT_SEED_NAME):
    """count slow periods T_S + sigma(T_S) n (s), n seeded standard normal."""
    if not (ts > 0 and sigma >= 0):
        raise ValueError("period and jitter are out of range")
    if int(count) != count or count < 1:
        raise ValueError("period count must be a positive whole number")
    generator = np.random.default_rng(seed_value(seed_name))
    return ts + sigma * generator.standard_normal(int(count))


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
    return sampled_bits(slow_periods(ts, sigma, count, seed_name), tf, duty, start_phase)


def sampled_bits(periods_s, tf, duty, start_phase=0.0):
    """Raw bits of the slow periods periods_s (s), sampling a tff wave of
    period 2 T_F whose phase fraction below duty reads 1."""
    periods = np.asarray(periods_s, dtype=float)
    if periods.ndim != 1 or periods.size == 0 or not (tf > 0 and 0 <= duty <= 1):
        raise ValueError("periods, ring period and duty are out of range")
    steps = periods / (2 * tf)
    phase = np.mod(start_phase + np.cumsum(np.mod(steps, 1.0)), 1.0)
    return (phase < duty).astype(np.uint8)


def bit_bias(bits):
    """|p(1) - 0.5| of a bit array."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    return float(abs(bits.mean() - 0.5))


# -----------------------------------------------------------------------------
# Health tests
# -----------------------------------------------------------------------------

def repetition_cutoff(entropy=CLAIMED_ENTROPY, alpha_log2=ALARM_LOG2):
    """Repetition-count cutoff C = 1 + ceil(-log2(alpha) / H), NIST SP
    800-90B section 4.4.1: a run of C equal raw bits fails."""
    if not (0 < entropy <= 1 and alpha_log2 > 0):
        raise ValueError("entropy must lie in (0, 1] and alpha below 1")
    return 1 + int(np.ceil(alpha_log2 / entropy))


def proportion_cutoff(entropy=CLAIMED_ENTROPY, window=APT_WINDOW, alpha_log2=ALARM_LOG2):
    """Adaptive-proportion cutoff C = 1 + CRITBINOM(W, 2^-H, 1 - alpha),
    section 4.4.2: the window's first value seen C times or more fails.
    CRITBINOM is the smallest k with P(X > k) <= alpha."""
    if not (0 < entropy <= 1 and alpha_log2 > 0 and window >= 2):
        raise ValueError("entropy must lie in (0, 1], alpha below 1 and the window hold two bits")
    alpha = 2.0 ** -alpha_log2
    tails = binom.sf(np.arange(window + 1), window, 2.0 ** -entropy)
    return 1 + int(np.argmax(tails <= alpha))


def jitter_hits(sigma_s, mean_s, comparisons=JITTER_BLOCK, step=JITTER_STEP, bins=60, levels=None):
    """Probability of each number of hits in one jitter-test block.

    Each slow period lasts mean_s + sigma_s n (n Gaussian and white) and
    counts floor(phi + T/T_ref) reference cycles, phi the reference's phase
    at its start, which the period then advances. A comparison hits when a
    count differs from the one before it by step or more. The chain of
    (phase, previous count) is followed over the block on a grid of bins
    phases, from a uniform phase and one seeding count. The last entry of
    the result holds every number of hits from levels - 1 up.
    """
    if not (sigma_s > 0 and mean_s > 0 and comparisons >= 1 and step >= 1 and bins >= 2):
        raise ValueError("jitter, period, block and grid must be positive")
    levels = comparisons + 1 if levels is None else levels
    scale = sigma_s / CLK_REF_PERIOD_S
    mean = mean_s / CLK_REF_PERIOD_S
    counts = np.arange(int(np.floor(mean - 9 * scale)) - 1, int(np.ceil(mean + 9 * scale)) + 2)
    edges = np.arange(bins + 1) / bins
    phases = (edges[:-1] + edges[1:]) / 2

    # phase -> (count, next phase)
    levels_cdf = norm.cdf((counts[None, :, None] + edges[None, None, :] - phases[:, None, None] - mean) / scale)
    transition = np.diff(levels_cdf, axis=2).reshape(bins, -1)
    hit = np.abs(counts[:, None] - counts[None, :]) >= step

    state = np.zeros((levels, counts.size, bins))
    state[0] = (np.full(bins, 1 / bins) @ transition).reshape(counts.size, bins)
    for _ in range(comparisons):
        moved = (state.reshape(-1, bins) @ transition).reshape(levels, counts.size, counts.size, bins)
        struck = (moved * hit[None, :, :, None]).sum(axis=1)
        state = moved.sum(axis=1) - struck
        state[1:] += struck[:-1]
        state[-1] += struck[-1]
    return state.sum(axis=(1, 2))


def jitter_floor(sigma_s=JITTER_SIGMA_S, alpha_log2=ALARM_LOG2, fractions=8, levels=12):
    """Largest floor F for which a block of a source at sigma_s has fewer
    than F hits with probability under alpha, at the worst mean period
    between 64 and 65 reference cycles."""
    alpha = 2.0 ** -alpha_log2
    worst = np.zeros(levels)
    for fraction in np.arange(fractions) / fractions:
        below = np.cumsum(jitter_hits(sigma_s, (TARGET_COUNT + fraction) * CLK_REF_PERIOD_S, levels=levels))
        worst = np.maximum(worst, below)
    under = np.flatnonzero(worst >= alpha)
    if under.size == 0 or under[0] == 0:
        raise ValueError("no floor of at least 1 keeps the block's alarm probability under alpha")
    if under[0] == levels - 1:
        raise ValueError(f"the floor is {levels - 1} or more, beyond the {levels} levels followed")
    return int(under[0]), float(worst[under[0] - 1])


def period_counts(periods_s, phase=0.0):
    """Reference cycles counted over each slow period, from reference
    phase phase (in cycles) at the first edge."""
    periods = np.asarray(periods_s, dtype=float)
    if periods.ndim != 1 or periods.size < 2 or not np.all(periods > 0):
        raise ValueError("period counts need two positive periods or more")
    if not 0 <= phase < 1:
        raise ValueError("reference phase must lie in [0, 1)")
    edges = phase + np.concatenate([[0.0], np.cumsum(periods)]) / CLK_REF_PERIOD_S
    return np.minimum(np.diff(np.floor(edges)), COUNT_LIMIT).astype(int)


def repetition_alarms(bits, cutoff=RCT_CUTOFF):
    """Runs of cutoff or more equal bits."""
    bits = _bit_array(bits)
    starts = np.flatnonzero(np.diff(bits) != 0) + 1
    lengths = np.diff(np.concatenate([[0], starts, [bits.size]]))
    return int(np.sum(lengths >= cutoff))


def proportion_alarms(bits, window=APT_WINDOW, cutoff=APT_CUTOFF):
    """Whole windows in which the first bit's value is seen cutoff times
    or more, the first bit included."""
    bits = _bit_array(bits)
    windows = bits[:bits.size // window * window].reshape(-1, window)
    same = np.sum(windows == windows[:, :1], axis=1)
    return int(np.sum(same >= cutoff))


def jitter_alarms(counts, block=JITTER_BLOCK, step=JITTER_STEP, floor=JITTER_FLOOR):
    """Whole blocks of block comparisons with fewer than floor counts that
    differ from the one before them by step or more. The first count only
    seeds the comparison."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < 2:
        raise ValueError("the jitter test needs two counts or more")
    hits = np.abs(np.diff(counts)) >= step
    blocks = hits[:hits.size // block * block].reshape(-1, block)
    return int(np.sum(blocks.sum(axis=1) < floor))


def min_entropy(bits):
    """Min-entropy per raw bit (bit) of a first-order Markov chain with
    the bits' p(1) and lag-one correlation rho.

        P11 = p + rho (1 - p)        P00 = 1 - p + rho p
        H   = -log2 max(P00, P11, sqrt(P01 P10))

    Over a long sequence the likeliest path repeats the likeliest step
    or alternates, so its probability per bit is the largest of the three.
    """
    bits = _bit_array(bits).astype(float)
    p = bits.mean()
    if bits.size < 3 or p in (0.0, 1.0):
        raise ValueError("min-entropy needs three bits or more of both values")
    rho = np.corrcoef(bits[:-1], bits[1:])[0, 1]
    p11 = p + rho * (1 - p)
    p00 = 1 - p + rho * p
    return float(-np.log2(max(p00, p11, np.sqrt((1 - p00) * (1 - p11)))))


def _bit_array(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)
