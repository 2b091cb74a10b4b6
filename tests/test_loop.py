# =============================================================================
# test_loop.py    period and slope of a made-up triangle
# =============================================================================
import numpy as np
import pytest

from edern.loop import period_and_slope

VDD = 1.8


def triangle(rise_s, fall_s, cycles=4, step=1e-9):
    """Capacitor ramp from 0.46 to 0.54 V and the SLOW level that turns it."""
    period = rise_s + fall_s
    time = np.arange(0, cycles * period, step)
    phase = time % period
    up = phase < rise_s
    vtri = np.where(up, 0.46 + 0.08 * phase / rise_s, 0.54 - 0.08 * (phase - rise_s) / fall_s)
    slow = np.where(up, 0.0, VDD)
    return time, slow, vtri


def test_symmetric_triangle():
    time, slow, vtri = triangle(1e-6, 1e-6)
    period, rise, fall = period_and_slope(time, slow, vtri, VDD / 2)
    assert period == pytest.approx(2e-6, rel=1e-3)
    assert rise == pytest.approx(0.08 / 1e-6, rel=1e-2)
    assert fall == pytest.approx(0.08 / 1e-6, rel=1e-2)


@pytest.mark.parametrize("rise_s, fall_s", [(0.6e-6, 1.4e-6), (1.4e-6, 0.6e-6)])
def test_unequal_ramps_in_both_orders(rise_s, fall_s):
    time, slow, vtri = triangle(rise_s, fall_s)
    period, rise, fall = period_and_slope(time, slow, vtri, VDD / 2)
    assert period == pytest.approx(2e-6, rel=1e-3)
    assert rise == pytest.approx(0.08 / rise_s, rel=1e-2)
    assert fall == pytest.approx(0.08 / fall_s, rel=1e-2)


def test_one_edge_fails():
    time, slow, vtri = triangle(1e-6, 1e-6, cycles=1)
    with pytest.raises(ValueError):
        period_and_slope(time, slow, vtri, VDD / 2)


def test_flat_capacitor_fails():
    time, slow, vtri = triangle(1e-6, 1e-6)
    with pytest.raises(ValueError):
        period_and_slope(time, slow, np.full_like(vtri, 0.5), VDD / 2)
