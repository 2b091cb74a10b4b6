# =============================================================================
# test_noise_check.py    seeded noise waveform and period statistics
# =============================================================================
import numpy as np
import pytest
from scipy.signal import welch

from edern.jitter import sigma_ts
from edern.noise_check import (compare, fit_pole, noise_waveform, period_stats, quiet_rms, seed_value,
                                worker_count)
from edern.waves import crossings

STEP = 5e-9
BAND = (10e3, 25e6)
TS = 2.0e-6
SLOPE = 78e3


def two_pole_density(freq):
    """5 uV/rtHz with poles at 1 and 4 MHz, like the run-mode threshold."""
    freq = np.asarray(freq, dtype=float)
    return 5e-6 / np.sqrt((1 + (freq / 1e6) ** 2) * (1 + (freq / 4e6) ** 2))


FREQ = np.logspace(3, 9, 241)
DENSITY = two_pole_density(FREQ)

# -----------------------------------------------------------------------------
# Waveform
# -----------------------------------------------------------------------------


def test_psd_follows_density():
    _, values = noise_waveform(FREQ, DENSITY, "psd", 4e-3, STEP, BAND)
    freq, psd = welch(values, fs=1 / STEP, nperseg=8192)
    for centre in (1e5, 3e5, 1e6, 3e6, 1e7):
        near = (freq > centre / 1.2) & (freq < centre * 1.2)
        assert np.sqrt(np.mean(psd[near])) == pytest.approx(two_pole_density(centre), rel=0.08)
    outside = freq > 2 * BAND[1]
    assert np.sqrt(np.max(psd[outside])) < 0.01 * two_pole_density(BAND[1])


def test_rms_is_band_integral():
    _, values = noise_waveform(FREQ, DENSITY, "rms", 4e-3, STEP, BAND)
    grid = np.linspace(*BAND, 200001)
    expected = np.sqrt(np.trapezoid(two_pole_density(grid) ** 2, grid))
    assert np.std(values) == pytest.approx(expected, rel=0.03)


def test_period_errors_follow_weight():
    # A rigid triangle turning every T_S/2 moves each period by
    # (2 v1 - v0 - v2) / s; over many periods that is the weighted integral.
    _, values = noise_waveform(FREQ, DENSITY, "weight", 8e-3, STEP, BAND)
    half = int(round(TS / 2 / STEP))
    turns = values[::half]
    errors = (2 * turns[1:-1:2] - turns[:-2:2] - turns[2::2]) / SLOPE
    expected = sigma_ts(FREQ, DENSITY, SLOPE, TS, pole_hz=None)
    assert np.std(errors) == pytest.approx(expected, rel=0.08)


def test_seed_names():
    first = noise_waveform(FREQ, DENSITY, "one", 1e-5, STEP, BAND)[1]
    again = noise_waveform(FREQ, DENSITY, "one", 1e-5, STEP, BAND)[1]
    other = noise_waveform(FREQ, DENSITY, "two", 1e-5, STEP, BAND)[1]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert seed_value("one") != seed_value("two")


@pytest.mark.parametrize("name", ["", "   ", None, 7])
def test_unnamed_seed_fails(name):
    with pytest.raises(ValueError):
        seed_value(name)


@pytest.mark.parametrize("freq, density", [
    (FREQ[:-1], DENSITY),
    (FREQ[::-1], DENSITY),
    (FREQ, np.where(FREQ > 1e6, np.nan, DENSITY)),
    (FREQ, -DENSITY),
    (FREQ[:1], DENSITY[:1]),
])
def test_garbled_density_fails(freq, density):
    with pytest.raises(ValueError):
        noise_waveform(freq, density, "bad", 1e-5, STEP, BAND)


@pytest.mark.parametrize("band, step", [
    ((10e3, 60e6), STEP),
    ((1e2, 25e6), STEP),
    ((25e6, 10e3), STEP),
    ((10e3, 2e9), 1e-10),
])
def test_band_outside_step_or_grid_fails(band, step):
    with pytest.raises(ValueError):
        noise_waveform(FREQ, DENSITY, "band", 1e-5, step, band)

# -----------------------------------------------------------------------------
# Period statistics
# -----------------------------------------------------------------------------


def test_known_periods():
    # Two start-up periods of 3 us are dropped, then 1.9 and 2.1 us alternate.
    periods = [3e-6, 3e-6] + [1.9e-6, 2.1e-6] * 50
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    stats = period_stats(edges, skip=2)
    assert stats["count"] == 100
    assert stats["mean"] == pytest.approx(2.0e-6, rel=1e-9)
    assert stats["sigma"] == pytest.approx(0.1e-6 * np.sqrt(100 / 99), rel=1e-9)
    assert stats["lag"] == pytest.approx(-1.0, abs=0.02)


def test_start_up_periods_are_dropped():
    periods = [3e-6, 3e-6] + [2.0e-6] * 10
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert period_stats(edges, skip=2)["mean"] == pytest.approx(2.0e-6, rel=1e-9)
    assert period_stats(edges, skip=0)["mean"] > 2.1e-6


@pytest.mark.parametrize("edges", [
    [0.0, 2e-6, 4e-6, 6e-6],
    [0.0, 2e-6, 1e-6, 6e-6, 8e-6, 10e-6, 12e-6],
    [0.0, 2e-6, float("nan"), 6e-6, 8e-6, 10e-6, 12e-6],
    [],
])
def test_bad_edges_fail(edges):
    with pytest.raises(ValueError):
        period_stats(np.array(edges), skip=2)


@pytest.mark.parametrize("mean, shift", [(1.96e-6, -2.0), (2.06e-6, 3.0)])
def test_shift_in_both_directions(mean, shift):
    noisy = {"count": 300, "mean": mean, "sigma": 110e-9, "lag": 0.1, "sigma_error": 4e-9}
    silent = {"count": 300, "mean": 2.0e-6, "sigma": 1e-11, "lag": 0.0, "sigma_error": 1e-12}
    figures = compare(noisy, silent, 100e-9)
    assert figures["shift_pct"] == pytest.approx(shift)
    assert figures["shift_abs_pct"] == pytest.approx(abs(shift))
    assert figures["sigma_error_pct"] == pytest.approx(10.0)


def test_too_few_periods_fail():
    noisy = {"count": 120, "mean": 2e-6, "sigma": 100e-9, "lag": 0.1, "sigma_error": 4e-9}
    silent = {"count": 300, "mean": 2e-6, "sigma": 1e-11, "lag": 0.0, "sigma_error": 1e-12}
    with pytest.raises(ValueError):
        compare(noisy, silent, 100e-9)


# -----------------------------------------------------------------------------
# Comparator pole
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("pole", [2e6, 4.4e6, 20e6])
def test_pole_fit_returns_known_pole(pole):
    freq = np.linspace(3e6, 250e6, 4001)
    sigma = sigma_ts(freq, np.full_like(freq, 30e-9), SLOPE, TS, pole_hz=pole)
    assert fit_pole(sigma, 30e-9, SLOPE, TS) == pytest.approx(pole, rel=1e-3)


@pytest.mark.parametrize("sigma", [20e-9, 0.0, -1e-9])
def test_pole_fit_outside_reach_fails(sigma):
    # 30 nV/rtHz over 3 to 250 MHz gives at most 14.7 ns unfiltered.
    with pytest.raises(ValueError):
        fit_pole(sigma, 30e-9, SLOPE, TS)


# -----------------------------------------------------------------------------
# Threshold rms between turns
# -----------------------------------------------------------------------------


def test_quiet_rms_leaves_out_kicks():
    # 1 mV sine at VTH with 50 mV kicks at every SLOW edge.
    time = np.arange(0, 20e-6, 1e-9)
    slow = np.where((time % 2e-6) < 1e-6, 0.0, 1.8)
    vth = 0.5 + 1e-3 * np.sin(2 * np.pi * 1.37e6 * time)
    edges = crossings(time, slow, 0.9, "both")
    for edge in edges:
        vth[(time > edge) & (time < edge + 20e-9)] += 0.05
    table = {"time": time, "v(slow)": slow, "v(vth)": vth}
    assert quiet_rms(table, "v(vth)", 0.9, 1e-6) == pytest.approx(1e-3 / np.sqrt(2), rel=0.03)
    assert np.std(vth[time > 1e-6]) > 2e-3


def test_quiet_rms_without_edges_fails():
    time = np.arange(0, 5e-6, 1e-9)
    table = {"time": time, "v(slow)": np.zeros_like(time), "v(vth)": np.zeros_like(time)}
    with pytest.raises(ValueError):
        quiet_rms(table, "v(vth)", 0.9, 1e-6)


def test_worker_count_defaults_to_two():
    assert worker_count({}) == 2
    assert worker_count({"NOISE_CHECK_WORKERS": "1"}) == 1


@pytest.mark.parametrize("text", ["0", "5", "two", ""])
def test_bad_worker_count_fails(text):
    with pytest.raises(ValueError):
        worker_count({"NOISE_CHECK_WORKERS": text})
