# =============================================================================
# test_dac_mismatch.py    DAC current table, steps and unit sigma
# =============================================================================
import numpy as np
import pytest

from edern.dac_mismatch import (TableError, parse_table, period_steps, split_fingers, summary,
                                unit_sigma, worst_step)

UNIT = 8.4e-9


def nominal():
    """Currents of the ideal DAC."""
    currents = []
    for code in range(32):
        b4 = code >> 4
        low = code & 15
        weight = 30 + 16 * b4 + (1 + 0.5 * b4) * low
        currents.append(weight * UNIT)
    return currents


def log_of(currents, levels=None):
    levels = levels or [0.6] * len(currents)
    lines = ["Circuit: * run", "No. of Data Rows : 1"]
    lines += [f"dac_code {code} iout {current:.6E} vout {level}"
              for code, (current, level) in enumerate(zip(currents, levels))]
    return "\n".join(lines + ["dac_done"]) + "\n"


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def test_nominal_worst_step_is_first_code():
    step, code = worst_step(nominal())
    assert code == 0
    assert step == pytest.approx(100 / 31, rel=1e-9)


def test_step_is_ratio_not_half_or_double():
    currents = nominal()
    currents[8] *= 1.10
    steps = period_steps(currents)
    assert steps[7] == pytest.approx(100 * abs(37 / (38 * 1.10) - 1), rel=1e-9)
    assert steps[8] == pytest.approx(100 * abs(38 * 1.10 / 39 - 1), rel=1e-9)
    step, code = worst_step(currents)
    assert code == 7
    assert step == pytest.approx(100 * (1 - 37 / (38 * 1.10)), rel=1e-9)


def test_step_sign_does_not_matter():
    falling = nominal()
    falling[5], falling[6] = falling[6] * 1.02, falling[5]
    steps = period_steps(falling)
    assert steps[5] > 0
    assert steps[5] == pytest.approx(100 * (36 * 1.02 / 35 - 1), rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.06, 1.04), (1.04, 1.06)])
def test_worst_picks_larger_in_both_orders(first, second):
    currents = nominal()
    currents[3] *= first
    currents[20] *= second
    step, code = worst_step(currents)
    if first > second:
        assert code == 2
        assert step == pytest.approx(100 * (1 - 32 / (33 * first)), rel=1e-9)
    else:
        assert code == 19
        assert step == pytest.approx(100 * (1 - 50.5 / (52 * second)), rel=1e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_picks_worst_sample_in_both_orders(order):
    quiet = nominal()
    loud = nominal()
    loud[10] *= 1.08
    samples = {order[0]: quiet, order[1]: loud}
    figures = summary(samples)
    assert figures["seed"] == order[1]
    assert figures["code"] == 9
    assert figures["worst"] == pytest.approx(100 * (1 - 39 / (40 * 1.08)), rel=1e-9)
    assert figures["samples"] == 2


# -----------------------------------------------------------------------------
# Unit sigma
# -----------------------------------------------------------------------------

def synthetic(generator, sigma):
    """Currents from 38 drawn units, a drawn I0, a shared gain and low half units."""
    draws = UNIT * (1 + sigma * generator.standard_normal(38))
    draws[31:] *= 0.98
    gain = 1 + 0.01 * generator.standard_normal()
    bits = [draws[0:1].sum(), draws[1:3].sum(), draws[3:7].sum(), draws[7:15].sum()]
    top = draws[15:31].sum()
    halves = [0.5 * UNIT, draws[31:32].sum(), draws[32:34].sum(), draws[34:38].sum()]
    base = 30 * UNIT * (1 + 0.02 * generator.standard_normal())
    currents = []
    for code in range(32):
        value = base
        for bit in range(4):
            if code >> bit & 1:
                value += bits[bit] + (halves[bit] if code >> 4 else 0)
        if code >> 4:
            value += top
        currents.append(gain * value)
    return currents


@pytest.mark.parametrize("sigma", [0.025, 0.058])
def test_unit_sigma_recovers_drawn_sigma(sigma):
    generator = np.random.default_rng(7)
    tables = [synthetic(generator, sigma) for _ in range(400)]
    assert unit_sigma(tables) == pytest.approx(100 * sigma, rel=0.08)


def test_unit_sigma_of_ideal_dac_is_zero():
    assert unit_sigma([nominal(), nominal()]) == pytest.approx(0, abs=1e-6)


def test_unit_sigma_needs_two_samples():
    with pytest.raises(TableError):
        unit_sigma([nominal()])


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_parse_round_trip():
    currents, levels = parse_table(log_of(nominal()))
    assert len(currents) == 32
    assert currents[31] == pytest.approx(nominal()[31], rel=1e-6)
    assert levels[0] == 0.6


def test_missing_code_fails():
    text = log_of(nominal()).replace("dac_code 17 ", "dac_cod 17 ")
    with pytest.raises(TableError):
        parse_table(text)


def test_empty_value_from_failed_op_fails():
    text = log_of(nominal()).replace(f"iout {nominal()[4]:.6E}", "iout ")
    with pytest.raises(TableError):
        parse_table(text)


def test_garbled_value_fails():
    text = log_of(nominal()).replace(f"{nominal()[9]:.6E}", "nan")
    with pytest.raises(TableError):
        parse_table(text)


def test_duplicate_code_fails():
    text = log_of(nominal()) + "dac_code 3 iout 1E-07 vout 0.6\n"
    with pytest.raises(TableError):
        parse_table(text)


def test_run_without_end_fails():
    text = log_of(nominal()).replace("dac_done", "")
    with pytest.raises(TableError):
        parse_table(text)


def test_empty_log_fails():
    with pytest.raises(TableError):
        parse_table("")


def test_non_positive_current_fails():
    with pytest.raises(TableError):
        period_steps([0.0] + nominal()[1:])


# -----------------------------------------------------------------------------
# Fingers
# -----------------------------------------------------------------------------

def test_split_fingers_divides_width_and_areas():
    netlist = (".subckt cell A B\n"
               "XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=6.0 W=4.5 nf=3 ad=0.9 as=0.9 pd=6 ps=6 nrd=0\n"
               "+ mult=1 m=1\n"
               "XM2 A B 0 0 sky130_fd_pr__nfet_01v8 L=6.0 W=1.5 nf=1 ad=0.4 as=0.4 pd=3 ps=3\n"
               ".ends\n")
    lines = split_fingers(netlist).splitlines()
    fingers = [line for line in lines if line.startswith("XM1_F")]
    assert len(fingers) == 3
    assert "W=1.5 nf=1 ad=0.3 as=0.3 pd=2 ps=2" in fingers[0]
    assert "L=6.0" in fingers[0] and "m=1" in fingers[0]
    assert any(line.startswith("XM2 ") and "W=1.5" in line for line in lines)
