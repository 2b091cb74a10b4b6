# =============================================================================
# test_model.py    model equations against known answers
# =============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from edern import model
from edern import model_bench as bench
from edern.spice import SimulationError
from edern.bit_tests import as_bits

TREF = model.CLK_REF_PERIOD_S


# -----------------------------------------------------------------------------
# DAC
# -----------------------------------------------------------------------------

def test_code_weights():
    assert [model.code_weight(code) for code in (0, 1, 15, 16, 17, 31)] == [0, 1, 15, 16, 17.5, 38.5]
    with pytest.raises(ValueError):
        model.code_weight(32)
    with pytest.raises(ValueError):
        model.code_weight(-1)


def test_dac_law_ratios():
    i0 = 0.25e-6
    lsb = i0 / 30
    assert model.dac_current(16, i0, lsb) == pytest.approx(46 / 30 * i0)
    assert model.dac_current(31, i0, lsb) == pytest.approx(68.5 / 30 * i0)


def test_fit_dac_recovers_law():
    codes = (0, 1, 15, 16, 31)
    currents = [model.dac_current(code, 0.24e-6, 9.6e-9) for code in codes]
    i0, lsb, misfit = model.fit_dac(codes, currents)
    assert i0 == pytest.approx(0.24e-6, rel=1e-9)
    assert lsb == pytest.approx(9.6e-9, rel=1e-9)
    assert misfit < 1e-9


@pytest.mark.parametrize("codes, currents", [((0,), [1e-7]), ((0, 1), [1e-7]), ((0, 1), [1e-7, -1e-7]),
                                             ((5, 5), [1e-7, 1e-7]), ((0, 1), [1e-7, float("nan")])])
def test_fit_dac_rejects_bad_input(codes, currents):
    with pytest.raises(ValueError):
        model.fit_dac(codes, currents)


# -----------------------------------------------------------------------------
# Comparator window and slow period
# -----------------------------------------------------------------------------

def sqrt_law_levels(slopes):
    """Levels of a comparator with a 40 mV half window, 20 ns and 30 ns
    fixed delays and 8 and 5 uV/sqrt(V/s) of ramp overdrive."""
    slopes = np.asarray(slopes, dtype=float)
    upper = 0.041 + slopes * 20e-9 + 8e-6 * np.sqrt(slopes)
    lower = -0.039 - slopes * 30e-9 - 5e-6 * np.sqrt(slopes)
    return upper, lower


@pytest.mark.parametrize("slopes", [[5e4, 8.5e4, 1.3e5], [1.3e5, 5e4, 8.5e4, 3.5e4]])
def test_comparator_fit_recovers_square_root_law(slopes):
    upper, lower = sqrt_law_levels(slopes)
    fit = model.comparator_fit(slopes, upper, lower)
    assert fit.vh == pytest.approx(0.08, rel=1e-6)
    assert fit.v_high == pytest.approx(0.041, rel=1e-6)
    # at 80 mV/us the overdrive adds 8e-6/sqrt(8e4) = 28.3 ns and 17.7 ns
    assert fit.delay_up(8e4) == pytest.approx(20e-9 + 8e-6 / np.sqrt(8e4), rel=1e-6)
    assert fit.delay_down(8e4) == pytest.approx(30e-9 + 5e-6 / np.sqrt(8e4), rel=1e-6)
    assert fit.delay_up(2e5) < fit.delay_up(5e4)


def test_comparator_fit_with_fixed_delays():
    slopes = np.array([5e4, 8e4, 1.3e5])
    fit = model.comparator_fit(slopes, 0.04 + slopes * 20e-9, -0.04 - slopes * 30e-9)
    assert fit.delay_up(1e5) == pytest.approx(20e-9, rel=1e-6)
    assert fit.delay_down(1e5) == pytest.approx(30e-9, rel=1e-6)


@pytest.mark.parametrize("slopes, upper, lower", [
    ([5e4, 1e5], [0.04, 0.05], [-0.04, -0.05]),
    ([5e4, 5e4, 1e5], [0.04, 0.04, 0.05], [-0.04, -0.04, -0.05]),
    ([5e4, 8e4, 1e5], [-0.04, -0.045, -0.05], [0.04, 0.045, 0.05]),
    ([5e4, 8e4, 1e5], [0.04, float("nan"), 0.05], [-0.04, -0.045, -0.05]),
    ([5e4, 8e4, -1e5], [0.04, 0.045, 0.05], [-0.04, -0.045, -0.05]),
    ([5e4, 8e4, 1e5], [0.04, 0.045], [-0.04, -0.045, -0.05]),
])
def test_comparator_fit_rejects_bad_input(slopes, upper, lower):
    with pytest.raises(ValueError):
        model.comparator_fit(slopes, upper, lower)


def test_edge_charge_fit_both_orders():
    currents = [0.25e-6, 0.6e-6]
    top = [8e-15 + current * 2e-9 for current in currents]
    bottom = [2.5e-15 - current * 1e-9 for current in currents]
    for order in (slice(None), slice(None, None, -1)):
        edges = model.fit_edge_charge(currents[order], top[order], bottom[order])
        q_top, q_bottom = edges.at(0.4e-6)
        assert q_top == pytest.approx(8.8e-15, rel=1e-9)
        assert q_bottom == pytest.approx(2.1e-15, rel=1e-9)


@pytest.mark.parametrize("currents, top, bottom", [
    ([0.3e-6], [8e-15], [2e-15]),
    ([0.3e-6, 0.3e-6], [8e-15, 8e-15], [2e-15, 2e-15]),
    ([0.3e-6, 0.6e-6], [8e-15], [2e-15, 2e-15]),
    ([0.3e-6, 0.6e-6], [8e-15, float("nan")], [2e-15, 2e-15]),
    ([0.0, 0.6e-6], [8e-15, 8e-15], [2e-15, 2e-15]),
])
def test_edge_charge_fit_rejects_bad_input(currents, top, bottom):
    with pytest.raises(ValueError):
        model.fit_edge_charge(currents, top, bottom)


def test_symmetric_period():
    # s = 0.4 uA / 5 pF = 80 mV/us, so 2 (80 mV / s + 2 x 20 ns) = 2.08 us.
    assert model.slow_period(0.4e-6, 0.4e-6, 5e-12, 0.08, 20e-9, 20e-9) == pytest.approx(2.08e-6, rel=1e-12)
    assert model.slow_period(0.4e-6, 0.4e-6, 5e-12, 0.08, 0, 0) == pytest.approx(2.0e-6, rel=1e-12)


def test_unequal_ramps_and_delays():
    # 1.0 us up at 80 mV/us and 0.5 us down at 160 mV/us; a 10 ns delay at
    # the upper turn adds 10 ns and the 5 mV overshoot taken down.
    assert model.slow_period(0.4e-6, 0.8e-6, 5e-12, 0.08, 0, 0) == pytest.approx(1.5e-6, rel=1e-12)
    assert model.slow_period(0.4e-6, 0.8e-6, 5e-12, 0.08, 10e-9, 0) == pytest.approx(1.515e-6, rel=1e-12)
    assert model.slow_period(0.4e-6, 0.8e-6, 5e-12, 0.08, 0, 10e-9) == pytest.approx(1.53e-6, rel=1e-12)
    assert model.slow_period(0.8e-6, 0.4e-6, 5e-12, 0.08, 10e-9, 0) == pytest.approx(1.53e-6, rel=1e-12)


def test_edge_charge_lengthens_the_following_ramp():
    # 8 fC over the 0.8 uA down current is 10 ns, 8 fC over the 0.4 uA up
    # current 20 ns.
    bare = model.slow_period(0.4e-6, 0.8e-6, 5e-12, 0.08, 0, 0)
    assert model.slow_period(0.4e-6, 0.8e-6, 5e-12, 0.08, 0, 0, q_top=8e-15) == pytest.approx(bare + 10e-9, rel=1e-12)
    assert model.slow_period(0.4e-6, 0.8e-6, 5e-12, 0.08, 0, 0, q_bottom=8e-15) == pytest.approx(bare + 20e-9, rel=1e-12)


def test_period_rejects_bad_input():
    with pytest.raises(ValueError):
        model.slow_period(0, 0.4e-6, 5e-12, 0.08, 0, 0)
    with pytest.raises(ValueError):
        model.slow_period(0.4e-6, 0.4e-6, 5e-12, 0.08, -1e-9, 0)


def fixed_delay_comparator(vh=0.08, delay=20e-9):
    slopes = np.array([4e4, 8e4, 1.6e5])
    return model.comparator_fit(slopes, vh / 2 + slopes * delay, -vh / 2 - slopes * delay)


def test_code_periods_fall_with_code():
    periods = model.code_periods(0.25e-6, 0.01e-6, 0.25e-6, 0.01e-6, 5e-12, fixed_delay_comparator())
    assert periods.shape == (32,)
    assert np.all(np.diff(periods[:16]) < 0) and periods[16] < periods[15]
    assert periods[0] == pytest.approx(2 * (0.08 / 5e4 + 40e-9), rel=1e-9)


def test_code_periods_with_slope_law_and_edge_charge():
    # Code 0 ramps at 50 mV/us: 2 x 80 mV / s = 3.2 us, delays 2 x (55.8 +
    # 52.4) ns, charges 5 fC / 0.25 uA + 2.5 fC / 0.25 uA = 30 ns.
    slopes = [4e4, 8e4, 1.6e5]
    upper, lower = sqrt_law_levels(slopes)
    comparator = model.comparator_fit(slopes, upper, lower)
    edges = model.EdgeCharge(5e-15, 0.0, 2.5e-15, 0.0)
    periods = model.code_periods(0.25e-6, 0.01e-6, 0.25e-6, 0.01e-6, 5e-12, comparator, edges)
    t_up = 20e-9 + 8e-6 / np.sqrt(5e4)
    t_down = 30e-9 + 5e-6 / np.sqrt(5e4)
    assert periods[0] == pytest.approx(3.2e-6 + 2 * (t_up + t_down) + 30e-9, rel=1e-6)
    bare = model.code_periods(0.25e-6, 0.01e-6, 0.25e-6, 0.01e-6, 5e-12, comparator)
    assert periods[31] - bare[31] == pytest.approx(7.5e-15 / model.dac_current(31, 0.25e-6, 0.01e-6), rel=1e-9)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def counts_table(first):
    """Periods counting exactly first - code cycles at phase 0.5."""
    return np.array([(first - code) * TREF for code in range(32)])


def test_search_lands_on_sixteen():
    # Counts 80 - code: 16 keeps (64), 24, 20, 18 and 17 (63) do not.
    result = model.sar_search(counts_table(80))
    assert result.code == 16
    assert result.counts == [64, 56, 60, 62, 63]
    assert result.residual == pytest.approx(0.0, abs=1e-12)
    assert not result.cal_fail


def test_search_lands_on_twenty_three():
    # Counts 87 - code: 16 (71), 24 (63) fails, 20, 22, 23 (64) keep.
    result = model.sar_search(counts_table(87))
    assert result.code == 23
    assert result.counts == [71, 63, 67, 65, 64]


def test_search_ends_and_fails_at_the_ends():
    high = model.sar_search(counts_table(100))
    assert high.code == 31 and high.check_count == 69 and high.cal_fail
    ok_high = model.sar_search(counts_table(97))
    assert ok_high.code == 31 and ok_high.check_count == 66 and not ok_high.cal_fail
    low = model.sar_search(counts_table(61))
    assert low.code == 0 and low.check_count == 61 and low.cal_fail
    ok_low = model.sar_search(counts_table(62))
    assert ok_low.code == 0 and not ok_low.cal_fail


def test_count_depends_on_phase():
    period = 63.7 * TREF
    assert model.count_cycles(period, 0.2) == 63
    assert model.count_cycles(period, 0.5) == 64
    assert model.count_cycles(200 * TREF, 0.5) == 127
    assert model.keep_probability(period) == pytest.approx(0.7)
    assert model.keep_probability(64.2 * TREF) == 1.0
    assert model.keep_probability(62.9 * TREF) == 0.0
    with pytest.raises(ValueError):
        model.count_cycles(period, 1.0)


def test_search_outcomes():
    assert model.search_outcomes(counts_table(80)) == {16: pytest.approx(1.0)}
    # Code 16 counts 63.7 on average, so it is kept 70 % of the time, and
    # otherwise the search ends at 15.
    split = model.search_outcomes(counts_table(80) - 0.3 * TREF)
    assert split == {16: pytest.approx(0.7), 15: pytest.approx(0.3)}
    with pytest.raises(ValueError):
        model.search_outcomes(np.ones(31))
    with pytest.raises(ValueError):
        model.sar_search(np.ones(31))


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_noise_moments_of_flat_band():
    freq = np.linspace(1.0, 4e6, 4001)
    sigma, f_rms = model.noise_moments(freq, np.full_like(freq, 2e-6), pole_hz=None)
    assert sigma == pytest.approx(2e-6 * np.sqrt(4e6), rel=1e-3)
    assert f_rms == pytest.approx(4e6 / np.sqrt(3), rel=1e-3)


def test_noise_shift_known_value():
    # u = 1: phi(1) - Q(1) = 0.24197 - 0.15866 extra crossings per turn.
    f_rms = 2e6
    slope = 83e3
    sigma = slope / (2 * np.pi * f_rms)
    assert model.noise_shift(sigma, f_rms, slope) == pytest.approx(-0.083315 / f_rms, rel=1e-4)
    assert model.noise_shift(0.0, f_rms, slope) == 0.0
    assert model.noise_shift(sigma / 10, f_rms, slope) == pytest.approx(0.0, abs=1e-15)
    assert model.noise_shift(2 * sigma, f_rms, slope) < model.noise_shift(sigma, f_rms, slope)
    with pytest.raises(ValueError):
        model.noise_shift(sigma, 0.0, slope)


def test_period_jitter_of_white_noise():
    # Far above 1/T_S the period weight averages 6.
    freq = np.logspace(3, np.log10(1e6), 300)
    density = 5e-6
    expected = np.sqrt(6 * density ** 2 * 1e6) / 83e3
    assert model.period_jitter(freq, np.full_like(freq, density), 83e3, 2e-6, 100e6) == pytest.approx(expected, rel=0.03)
    narrowed = np.sqrt(6 * density ** 2 * 0.5e6 * np.arctan(2.0)) / 83e3
    assert model.period_jitter(freq, np.full_like(freq, density), 83e3, 2e-6, 0.5e6) == pytest.approx(narrowed, rel=0.05)


# -----------------------------------------------------------------------------
# Raw bits
# -----------------------------------------------------------------------------

def test_half_duty_with_large_jitter():
    bits = model.raw_bits(2.0e-6, 150e-9, 20e-9, 0.5, 200_000)
    assert model.bit_bias(bits) < 0.004
    as_bits(bits, 200_000)


def test_duty_without_jitter_and_incommensurate_step():
    # A step of (golden ratio) tff periods visits every phase evenly.
    step = 2 * 20e-9 * (50 + (np.sqrt(5) - 1) / 2)
    high = model.raw_bits(step, 0.0, 20e-9, 0.7, 100_000)
    low = model.raw_bits(step, 0.0, 20e-9, 0.3, 100_000)
    assert high.mean() == pytest.approx(0.7, abs=0.002)
    assert low.mean() == pytest.approx(0.3, abs=0.002)


def test_commensurate_step_without_jitter_sticks():
    # A whole number of tff periods samples one phase every time.
    bits = model.raw_bits(50 * 40e-9, 0.0, 20e-9, 0.5, 1000, start_phase=0.25)
    assert bits.min() == bits.max() == 1


def test_bits_repeat_with_their_seed():
    first = model.raw_bits(2.0e-6, 150e-9, 20e-9, 0.5, 1000)
    again = model.raw_bits(2.0e-6, 150e-9, 20e-9, 0.5, 1000)
    other = model.raw_bits(2.0e-6, 150e-9, 20e-9, 0.5, 1000, seed_name="edern-model-bits-2")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("args", [(0, 1e-9, 20e-9, 0.5, 10), (2e-6, -1e-9, 20e-9, 0.5, 10),
                                  (2e-6, 1e-9, 20e-9, 1.5, 10), (2e-6, 1e-9, 20e-9, 0.5, 0),
                                  (2e-6, 1e-9, 20e-9, 0.5, 2.5)])
def test_raw_bits_rejects_bad_input(args):
    with pytest.raises(ValueError):
        model.raw_bits(*args)


def test_seed_needs_name():
    with pytest.raises(ValueError):
        model.seed_value("")
    assert model.seed_value("a") != model.seed_value("b")


# -----------------------------------------------------------------------------
# Bench measurements
# -----------------------------------------------------------------------------

def pump_record(top_charge=5e-15, tail_charge=1e-15, bottom_charge=3e-15):
    """Pump output current with a step at 0.5 us and 1.5 us, a 2 ns pulse
    of extra charge at each edge and a 100 ns settling tail on the down
    current."""
    time = np.arange(0, 2.5e-6 + 1e-13, 0.1e-9)
    i_up, i_down = 0.35e-6, 0.33e-6
    current = np.where((time >= 0.5e-6) & (time < 1.5e-6), -i_down, i_up)
    after_top = (time >= 0.5e-6) & (time < 1.5e-6)
    current[after_top] += tail_charge / 100e-9 * np.exp(-(time[after_top] - 0.5e-6) / 100e-9)
    current[(time >= 0.5e-6) & (time < 0.502e-6)] += top_charge / 2e-9
    current[(time >= 1.5e-6) & (time < 1.502e-6)] -= bottom_charge / 2e-9
    return time, current


def test_edge_charge_of_known_record():
    time, current = pump_record()
    q_top, q_bottom, mean = bench.edge_charge(time, current, 0.5e-6, 1.5e-6, time[-1])
    assert q_top == pytest.approx(6e-15, rel=2e-3)
    assert q_bottom == pytest.approx(3e-15, rel=2e-3)
    assert mean == pytest.approx(0.34e-6, rel=1e-6)
    time, current = pump_record(top_charge=1e-15, tail_charge=0.0, bottom_charge=7e-15)
    q_top, q_bottom, _ = bench.edge_charge(time, current, 0.5e-6, 1.5e-6, time[-1])
    assert (q_top, q_bottom) == (pytest.approx(1e-15, rel=2e-3), pytest.approx(7e-15, rel=2e-3))


def test_edge_charge_rejects_bad_record():
    time, current = pump_record()
    with pytest.raises(ValueError):
        bench.edge_charge(time, current, 1.5e-6, 0.5e-6, time[-1])
    with pytest.raises(ValueError):
        bench.edge_charge(time, current, 0.5e-6, 1.5e-6, 3e-6)
    with pytest.raises(SimulationError):
        bench.edge_charge(time, -current, 0.5e-6, 1.5e-6, time[-1])


def test_probe_offsets():
    assert bench.probe_offsets((-1.0, 1.0), 5, True) == pytest.approx([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert bench.probe_offsets((0.0, 6.0), 5, False) == pytest.approx([1.0, 2.0, 3.0, 4.0, 5.0])


def test_narrow_after_rise_and_after_fall():
    offsets = np.array([-20e-12, -10e-12, 0.0, 10e-12, 20e-12])
    rising = np.array([False, False, True, True, True])
    assert bench.narrow((-30e-12, 30e-12), offsets, rising, True, False) == (-10e-12, 0.0)
    assert bench.narrow((-30e-12, 30e-12), offsets, ~rising, False, False) == (-10e-12, 0.0)
    # unequal offsets in the other order
    order = offsets[::-1]
    assert bench.narrow((-30e-12, 30e-12), order, rising[::-1], True, False) == (-10e-12, 0.0)
    # a checked bracket may be narrowed from one side alone
    assert bench.narrow((-30e-12, 30e-12), offsets, np.ones(5, bool), True, True) == (-30e-12, -20e-12)


def test_narrow_rejects_unconfirmed_or_broken_thresholds():
    offsets = np.array([-20e-12, -10e-12, 0.0, 10e-12])
    with pytest.raises(SimulationError):
        bench.narrow((-30e-12, 30e-12), offsets, np.ones(4, bool), True, False)
    with pytest.raises(SimulationError):
        bench.narrow((-30e-12, 30e-12), offsets, np.array([False, True, False, True]), True, True)
    with pytest.raises(ValueError):
        bench.narrow((-30e-12, 30e-12), offsets, np.array([False, True]), True, True)
    with pytest.raises(ValueError):
        bench.narrow((-30e-12, 30e-12), np.array([np.nan, 0.0]), np.array([False, True]), True, True)


def test_duty_from_thresholds():
    # 20 ns high in 40 ns, sampled 1 from 105 ps before the Q rise to 75 ps
    # before the Q fall.
    duty, resolution = bench.duty_from_thresholds(20e-9, 40e-9, (-110e-12, -100e-12), (-80e-12, -70e-12))
    assert duty == pytest.approx(0.50075, rel=1e-9)
    assert resolution == pytest.approx(0.00025, rel=1e-9)
    swapped, _ = bench.duty_from_thresholds(20e-9, 40e-9, (-80e-12, -70e-12), (-110e-12, -100e-12))
    assert swapped == pytest.approx(0.49925, rel=1e-9)
    with pytest.raises(ValueError):
        bench.duty_from_thresholds(41e-9, 40e-9, (-110e-12, -100e-12), (-80e-12, -70e-12))
    with pytest.raises(ValueError):
        bench.duty_from_thresholds(20e-9, 40e-9, (-100e-12, -110e-12), (-80e-12, -70e-12))


def test_extended_edges():
    assert bench.extended([1.0, 3.0], 2.0, 4) == pytest.approx([1.0, 3.0, 5.0, 7.0])
    assert bench.extended([1.0, 3.0, 5.0], 2.0, 2) == pytest.approx([1.0, 3.0, 5.0])


# -----------------------------------------------------------------------------
# Health tests
# -----------------------------------------------------------------------------

def test_health_cutoffs_at_the_claimed_entropy():
    assert model.repetition_cutoff(0.8) == 39
    assert model.proportion_cutoff(0.8) == 683
    assert model.repetition_cutoff(0.4) == 76
    assert model.proportion_cutoff(1.0) < 620
    assert (model.RCT_CUTOFF, model.APT_CUTOFF) == (model.repetition_cutoff(), model.proportion_cutoff())


def test_health_cutoffs_reject_bad_entropy():
    with pytest.raises(ValueError):
        model.repetition_cutoff(0.0)
    with pytest.raises(ValueError):
        model.proportion_cutoff(1.5)


def test_jitter_floor_at_twice_the_ring_period():
    floor, chance = model.jitter_floor()
    assert floor == model.JITTER_FLOOR == 3
    assert chance < 2.0 ** -30
    below = np.cumsum(model.jitter_hits(model.JITTER_SIGMA_S, 64.5 * model.CLK_REF_PERIOD_S))
    assert below[floor - 1] < 2.0 ** -30 < below[floor + 4]
    assert model.jitter_floor(sigma_s=80e-9, levels=30)[0] > 2 * floor


def test_jitter_hits_of_a_silent_loop_are_none():
    hits = model.jitter_hits(1.3e-9, 64.3 * model.CLK_REF_PERIOD_S, levels=4)
    assert hits[0] == pytest.approx(1.0, abs=1e-9)


def test_jitter_hits_mean_matches_a_seeded_draw():
    sigma, mean = 40e-9, 64.25 * model.CLK_REF_PERIOD_S
    hits = model.jitter_hits(sigma, mean)
    expected = np.sum(np.arange(hits.size) * hits)
    generator = np.random.default_rng(model.seed_value("edern-test-jitter-pairs"))
    periods = mean + sigma * generator.standard_normal(200_000)
    counts = model.period_counts(periods, phase=0.37)
    share = np.mean(np.abs(np.diff(counts)) >= 2)
    assert expected == pytest.approx(64 * share, rel=0.02)


def test_period_counts_follow_the_reference_phase():
    period = 64.5 * model.CLK_REF_PERIOD_S
    assert list(model.period_counts([period] * 4)) == [64, 65, 64, 65]
    assert list(model.period_counts([period] * 4, phase=0.75)) == [65, 64, 65, 64]
    assert list(model.period_counts([200 * model.CLK_REF_PERIOD_S] * 2)) == [127, 127]
    with pytest.raises(ValueError):
        model.period_counts([period])
    with pytest.raises(ValueError):
        model.period_counts([period, -period])


@pytest.mark.parametrize("value", [0, 1])
def test_repetition_alarms_at_the_cutoff(value):
    other = 1 - value
    passing = [other] + [value] * 38 + [other]
    failing = [other] + [value] * 39 + [other]
    assert model.repetition_alarms(passing) == 0
    assert model.repetition_alarms(failing) == 1
    assert model.repetition_alarms(failing + passing + failing) == 2


@pytest.mark.parametrize("value", [0, 1])
def test_proportion_alarms_at_the_cutoff(value):
    def window(same):
        return [value] * same + [1 - value] * (1024 - same)
    assert model.proportion_alarms(window(682)) == 0
    assert model.proportion_alarms(window(683)) == 1
    assert model.proportion_alarms(window(683) + window(682) + window(700)[:1000]) == 1


def test_jitter_alarms_count_short_blocks():
    still = [64] * 129
    assert model.jitter_alarms(still) == 2
    lively = [64, 66] * 65
    assert model.jitter_alarms(lively[:129]) == 0
    two_hits = [64] * 60 + [66, 64] + [64] * 3
    assert model.jitter_alarms(two_hits) == 1
    three_hits = [64] * 60 + [66, 64, 66] + [66] * 2
    assert model.jitter_alarms(three_hits) == 0


def test_min_entropy_of_known_chains():
    generator = np.random.default_rng(model.seed_value("edern-test-entropy"))
    fair = (generator.random(400_000) < 0.5).astype(np.uint8)
    biased = (generator.random(400_000) < 0.75).astype(np.uint8)
    assert model.min_entropy(fair) == pytest.approx(1.0, abs=0.01)
    assert model.min_entropy(biased) == pytest.approx(-np.log2(0.75), abs=0.01)
    assert model.min_entropy(1 - biased) == pytest.approx(-np.log2(0.75), abs=0.01)
    sticky = np.repeat(fair[:100_000], 4)
    assert model.min_entropy(sticky) == pytest.approx(-np.log2(0.875), abs=0.01)


def test_min_entropy_rejects_garbled_bits():
    with pytest.raises(ValueError):
        model.min_entropy([0, 1, 2, 1])
    with pytest.raises(ValueError):
        model.min_entropy([1, 1, 1, 1])
    with pytest.raises(ValueError):
        model.repetition_alarms([])


def test_rtl_health_parameters_match_the_model():
    text = (Path(__file__).resolve().parents[1] / "rtl/edern_health.sv").read_text()
    expected = {"RCT_CUTOFF": model.RCT_CUTOFF, "APT_WINDOW": model.APT_WINDOW,
                "APT_CUTOFF": model.APT_CUTOFF, "JITTER_BLOCK": model.JITTER_BLOCK,
                "JITTER_STEP": model.JITTER_STEP, "JITTER_FLOOR": model.JITTER_FLOOR}
    for name, value in expected.items():
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        assert found == [str(value)], name


def test_sampled_bits_of_the_seeded_periods_are_the_raw_bits():
    periods = model.slow_periods(2.0e-6, 130e-9, 5000)
    assert np.array_equal(model.sampled_bits(periods, 20e-9, 0.5), model.raw_bits(2.0e-6, 130e-9, 20e-9, 0.5, 5000))
    with pytest.raises(ValueError):
        model.sampled_bits([], 20e-9, 0.5)
    with pytest.raises(ValueError):
        model.sampled_bits(periods, 20e-9, 1.5)
