# =============================================================================
# test_comparator_pole.py    comparator pole from step-response records
# =============================================================================
import numpy as np
import pytest

from edern import comparator_pole as cp
from edern.spice import SimulationError

LEADS = np.array(cp.LEADS_S)
SLOPE = 76e3
LEVEL = 0.9

# -----------------------------------------------------------------------------
# Noise-bandwidth pole
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("pole", [1.2e6, 2.4e6, 4.4e6])
def test_known_pole_is_recovered(pole):
    response = cp.one_pole_step(LEADS, 1.0, 30e-9, pole)
    gain, fitted = cp.noise_pole(LEADS, response)
    assert gain == pytest.approx(1.0, abs=1e-3)
    assert fitted == pytest.approx(pole, rel=0.03)


def test_gain_does_not_move_the_pole():
    response = cp.one_pole_step(LEADS, 0.9, 30e-9, 2.4e6)
    gain, fitted = cp.noise_pole(LEADS, response)
    assert gain == pytest.approx(0.9, rel=1e-3)
    assert fitted == pytest.approx(2.4e6, rel=0.03)


def test_two_poles_give_their_noise_bandwidth():
    # Two equal poles at f_1 pass the noise of one pole at f_1 / 2.
    tau = 1 / (2 * np.pi * 4e6)
    grid = np.arange(0, 901e-9, 2e-9)
    response = 1 - (1 + grid / tau) * np.exp(-grid / tau)
    assert cp.noise_pole(grid, response)[1] == pytest.approx(2e6, rel=0.02)


def test_swapped_axes_fail():
    response = cp.one_pole_step(LEADS, 1.0, 30e-9, 2.4e6)
    with pytest.raises(ValueError):
        cp.noise_pole(response, LEADS)


@pytest.mark.parametrize("change", ["short", "unsettled", "nan", "falling", "negative", "high_start", "zero"])
def test_garbled_response_fails(change):
    leads = LEADS.copy()
    response = cp.one_pole_step(leads, 1.0, 30e-9, 2.4e6)
    if change == "short":
        leads, response = leads[:5], response[:5]
    elif change == "unsettled":
        response = cp.one_pole_step(leads, 1.0, 30e-9, 0.3e6)
    elif change == "nan":
        response[10] = np.nan
    elif change == "falling":
        leads = leads[::-1]
    elif change == "negative":
        response = -response
    elif change == "high_start":
        response[0] = 0.9
    elif change == "zero":
        response = np.zeros_like(response)
    with pytest.raises(ValueError):
        cp.noise_pole(leads, response)

# -----------------------------------------------------------------------------
# Edges on the triangle
# -----------------------------------------------------------------------------


def slow_record(starts, rise_delays, fall_delays, step=1e-9):
    """SLOW as a square wave switching at the given delay after each ramp's
    start, rising on even ramps and falling on odd ones."""
    time = np.arange(0, starts[-1] + 5e-9, step)
    slow = np.zeros_like(time)
    for index in range(len(rise_delays)):
        high = (time >= starts[2 * index] + rise_delays[index]) & (time < starts[2 * index + 1] + fall_delays[index])
        slow[high] = 1.8
    return time, slow


def test_edges_of_known_record():
    starts = cp.ramp_starts(SLOPE, 4)
    rise = np.array([1.40, 1.41, 1.42, 1.43]) * 1e-6
    fall = np.array([1.30, 1.33, 1.36, 1.39]) * 1e-6
    time, slow = slow_record(starts, rise, fall, step=0.1e-9)
    delays = cp.edge_delays(time, slow, LEVEL, starts)
    assert delays[0::2] == pytest.approx(rise, abs=0.2e-9)
    assert delays[1::2] == pytest.approx(fall, abs=0.2e-9)


def test_step_responses_signs():
    # A higher threshold delays the rising edge and advances the falling one.
    shift = cp.STEP_V / SLOPE
    delays = np.array([1.4e-6, 1.3e-6, 1.4e-6, 1.3e-6, 1.4e-6 + shift / 2, 1.3e-6 - shift / 4])
    rise, fall = cp.step_responses(delays, 1.4e-6, 1.3e-6, SLOPE, silent=2)
    assert rise == pytest.approx([0.5])
    assert fall == pytest.approx([0.25])


def test_inverted_record_fails():
    starts = cp.ramp_starts(SLOPE, 4)
    time, slow = slow_record(starts, [1.4e-6] * 4, [1.3e-6] * 4)
    with pytest.raises(SimulationError):
        cp.edge_delays(time, 1.8 - slow, LEVEL, starts)


def test_missing_edge_fails():
    starts = cp.ramp_starts(SLOPE, 4)
    time, slow = slow_record(starts, [1.4e-6] * 4, [1.3e-6] * 4)
    slow[time > starts[5]] = 1.8
    with pytest.raises(SimulationError):
        cp.edge_delays(time, slow, LEVEL, starts)


def test_record_shorter_than_triangle_fails():
    starts = cp.ramp_starts(SLOPE, 4)
    time, slow = slow_record(starts, [1.4e-6] * 4, [1.3e-6] * 4)
    keep = time < starts[-2]
    with pytest.raises(ValueError):
        cp.edge_delays(time[keep], slow[keep], LEVEL, starts)


def test_step_pulses_fit_their_ramps():
    starts = cp.ramp_starts(SLOPE, cp.SILENT_CYCLES + len(cp.LEADS_S))
    text = cp.step_pwl(starts, 1.42e-6, 1.41e-6, cp.LEADS_S)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert np.count_nonzero(values[:, 1] == cp.STEP_V) == 4 * len(cp.LEADS_S)
    with pytest.raises(ValueError):
        cp.step_pwl(starts, 1.42e-6, 1.41e-6, (0.0, 3e-6) + cp.LEADS_S[2:])


def test_run_without_simulator_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cp, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        cp.comparator_pole((tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path), 1.8, SLOPE)


def test_garbled_simulator_output_fails(tmp_path, monkeypatch):
    def garbled(folder, name, *args, **kwargs):
        (folder / f"{name}.txt").write_text("time v(slow)\n0 0\n1e-9 what\n")
        return ""
    monkeypatch.setattr(cp, "run_deck", garbled)
    with pytest.raises(ValueError):
        cp.comparator_pole((tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path), 1.8, SLOPE)


def test_span_known_values():
    assert cp.triangle_span(5e4) == pytest.approx(0.07)
    assert cp.triangle_span(1e5) == pytest.approx(0.12)
    with pytest.raises(ValueError):
        cp.triangle_span(0.0)


def test_steep_ramp_holds_the_longest_lead():
    # At 100 mV/us a 70 mV span gave 1.4 us ramps, too short for the 1.3 us
    # lead, the pulse after the edge and the comparator's delay.
    slope = 1e5
    starts = cp.ramp_starts(slope, cp.SILENT_CYCLES + len(cp.LEADS_S))
    assert np.diff(starts) == pytest.approx(cp.RAMP_MIN_S)
    delay = (cp.triangle_span(slope) + 0.03) / slope + 150e-9
    text = cp.step_pwl(starts, delay, delay, cp.LEADS_S)
    assert np.count_nonzero(np.array(text.split(), dtype=float)[1::2] == cp.STEP_V) == 4 * len(cp.LEADS_S)
