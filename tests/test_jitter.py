# =============================================================================
# test_jitter.py    period jitter integral against known answers
# =============================================================================
import numpy as np
import pytest

from edern.jitter import comparator_response, period_weight, read_noise_table, sigma_ts

TS = 2.0e-6
SLOPE = 83e3
POLE = 4.4e6


def test_white_noise_averages_six():
    # Over a band far above 1/T_S the weight averages 16 * 3/8 = 6.
    density = 5e-6
    band = 50e6
    freq = np.logspace(3, np.log10(band), 400)
    expected = np.sqrt(6 * density**2 * band) / SLOPE
    assert sigma_ts(freq, np.full_like(freq, density), SLOPE, TS, pole_hz=None) == pytest.approx(expected, rel=0.02)


def test_comparator_pole_limits_white_noise():
    # Far above 1/T_S the weight averages 6, and the pole leaves a noise
    # bandwidth of f_C atan(f_max / f_C).
    density = 3e-9
    freq = np.logspace(4, 9, 400)
    pole = 8e6
    expected = np.sqrt(6 * density**2 * pole * np.arctan(1e9 / pole)) / SLOPE
    assert sigma_ts(freq, np.full_like(freq, density), SLOPE, TS, pole_hz=pole) == pytest.approx(expected, rel=0.02)
    assert sigma_ts(freq, np.full_like(freq, density), SLOPE, TS, pole / 2) == pytest.approx(
        np.sqrt(6 * density**2 * pole / 2 * np.arctan(2e9 / pole)) / SLOPE, rel=0.02)


def test_comparator_pole_halves_power_at_its_frequency():
    pole = 8e6
    assert comparator_response(pole, pole) == pytest.approx(0.5)
    assert comparator_response(pole / 100, pole) == pytest.approx(1.0, rel=1e-3)
    assert comparator_response(1e9, None) == 1.0
    freq = np.linspace(pole - 5e3, pole + 5e3, 101)
    density = np.full_like(freq, 1e-6)
    assert sigma_ts(freq, density, SLOPE, TS, pole_hz=pole) == pytest.approx(
        sigma_ts(freq, density, SLOPE, TS, pole_hz=None) / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("pole", [0.0, -8e6, float("nan")])
def test_bad_pole_fails(pole):
    with pytest.raises(ValueError):
        sigma_ts([1e4, 1e5], [1e-6, 1e-6], SLOPE, TS, pole_hz=pole)


def test_pole_has_no_default():
    with pytest.raises(TypeError):
        sigma_ts([1e4, 1e5], [1e-6, 1e-6], SLOPE, TS)
    with pytest.raises(TypeError):
        comparator_response([1e4, 1e5])


def test_weight_at_one_over_period_is_sixteen():
    assert period_weight(1 / TS, TS) == pytest.approx(16.0)
    assert period_weight(2 / TS, TS) == pytest.approx(0.0, abs=1e-12)


def test_narrow_band_at_one_over_period():
    # A band of 1 kHz at 1/T_S carries weight 16.
    centre = 1 / TS
    freq = np.linspace(centre - 500, centre + 500, 101)
    density = 1e-6
    expected = np.sqrt(16 * density**2 * 1e3) / SLOPE
    assert sigma_ts(freq, np.full_like(freq, density), SLOPE, TS, POLE) == pytest.approx(expected, rel=0.01)


def test_slow_noise_cancels():
    # Noise far below 1/T_S scarcely moves one period.
    freq = np.linspace(10, 1e3, 200)
    low = sigma_ts(freq, np.full_like(freq, 1e-3), SLOPE, TS, POLE)
    assert low < 1e-3 * np.sqrt(1e3) / SLOPE * 0.01


def test_sigma_scales_inversely_with_slope():
    freq = np.logspace(4, 8, 300)
    density = np.full_like(freq, 3e-6)
    assert sigma_ts(freq, density, 2 * SLOPE, TS, POLE) == pytest.approx(sigma_ts(freq, density, SLOPE, TS, POLE) / 2,
                                                                         rel=1e-9)


@pytest.mark.parametrize("freq, density", [
    ([1e4, 1e5], [1e-6]),
    ([1e5, 1e4], [1e-6, 1e-6]),
    ([1e4, 1e5], [1e-6, float("nan")]),
    ([1e4, 1e5], [1e-6, -1e-6]),
])
def test_bad_input_fails(freq, density):
    with pytest.raises(ValueError):
        sigma_ts(np.array(freq), np.array(density), SLOPE, TS, POLE)


def test_bad_slope_fails():
    with pytest.raises(ValueError):
        sigma_ts([1e4, 1e5], [1e-6, 1e-6], -SLOPE, TS, POLE)


def test_read_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e4  2.0e-6\n 1.0e5  3.0e-6\n")
    freq, density = read_noise_table(path)
    assert list(freq) == [1e4, 1e5]
    assert list(density) == [2e-6, 3e-6]


@pytest.mark.parametrize("text", ["", "1e4 2e-6\n", "1e4 2e-6\n1e5 x\n", "1e4\n1e5\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_noise_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_noise_table(tmp_path / "absent.txt")
