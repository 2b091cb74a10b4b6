# =============================================================================
# test_bit_tests.py    NIST frequency, block and runs tests
# =============================================================================
import numpy as np
import pytest

from edern.bit_tests import (block_frequency_test, frequency_test, minimum_passes, misses,
                             proportion_passes, run_tests, runs_test)
from edern.model import seed_value

# First 100 bits of the binary expansion of pi, the example of sections
# 2.1.8, 2.2.8 and 2.3.8.
PI_BITS = ("1100100100001111110110101010001000100001011010001100"
           "001000110100110001001100011001100010100010111000")

IDEAL_SEED = seed_value("edern-ideal-source-1")


# -----------------------------------------------------------------------------
# Worked examples
# -----------------------------------------------------------------------------

def test_frequency_examples():
    assert frequency_test("1011010101", strict=False) == pytest.approx(0.527089, abs=1e-6)
    assert frequency_test(PI_BITS) == pytest.approx(0.109599, abs=1e-6)


def test_block_frequency_examples():
    assert block_frequency_test("0110011010", block=3, strict=False) == pytest.approx(0.801252, abs=1e-6)
    assert block_frequency_test(PI_BITS, block=10, strict=False) == pytest.approx(0.706438, abs=1e-6)


def test_runs_examples():
    assert runs_test("1001101011", strict=False) == pytest.approx(0.147232, abs=1e-6)
    assert runs_test(PI_BITS) == pytest.approx(0.500798, abs=1e-6)


def test_list_and_string_agree():
    bits = [int(bit) for bit in PI_BITS]
    assert frequency_test(bits) == frequency_test(PI_BITS)
    assert runs_test(np.array(bits, dtype=np.uint8)) == runs_test(PI_BITS)


# -----------------------------------------------------------------------------
# Sequences that must fail
# -----------------------------------------------------------------------------

def test_all_ones_fails():
    ones = "1" * 1000
    assert frequency_test(ones) < 1e-10
    assert block_frequency_test(ones, block=20) < 1e-10
    assert runs_test(ones) == 0.0


def test_alternating_bits_fail_runs_only():
    alternating = "10" * 500
    assert frequency_test(alternating) == pytest.approx(1.0)
    assert runs_test(alternating) < 1e-10


def test_runs_prerequisite_gives_zero():
    # Over 100 bits the limit on |pi - 1/2| is 0.2.
    assert runs_test("1" * 60 + "0" * 40) > 0.0
    assert runs_test("1" * 75 + "0" * 25) == 0.0


def test_long_runs_fail():
    blocks = "1" * 50 + "0" * 50
    assert runs_test(blocks * 10) < 1e-10


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", ["10120", "", [0, 1, 2], [[0, 1], [1, 0]], b"0101", [0.5, 1.0], ["0", "1"], None])
def test_garbled_input_raises(bad):
    for test in (frequency_test, runs_test):
        with pytest.raises(ValueError):
            test(bad, strict=False)


def test_short_input_raises():
    with pytest.raises(ValueError, match="under the 100"):
        frequency_test("1011010101")
    with pytest.raises(ValueError):
        runs_test("1001101011")
    with pytest.raises(ValueError):
        block_frequency_test(PI_BITS, block=10)
    with pytest.raises(ValueError):
        block_frequency_test("0110011010", block=11, strict=False)
    with pytest.raises(ValueError):
        block_frequency_test(PI_BITS, block=0, strict=False)


# -----------------------------------------------------------------------------
# Proportion rule
# -----------------------------------------------------------------------------

def test_proportion_rule_of_twenty():
    assert minimum_passes(20) == 19
    nineteen = [0.5] * 19 + [0.001]
    eighteen = [0.5] * 18 + [0.001, 0.009]
    assert proportion_passes(nineteen)
    assert not proportion_passes(eighteen)
    assert proportion_passes(list(reversed(nineteen)))
    assert not proportion_passes(list(reversed(eighteen)))
    assert proportion_passes([0.01] * 20)


def test_proportion_rule_checks_input():
    with pytest.raises(ValueError):
        proportion_passes([])
    with pytest.raises(ValueError):
        proportion_passes([0.5, 1.5])
    with pytest.raises(ValueError):
        minimum_passes(0)


def test_ideal_source_misses():
    # Three tests on 20 sequences at three corners: an ideal source misses
    # a single P-value far more often than the proportion rule.
    generator = np.random.default_rng(IDEAL_SEED)
    single = 0
    proportion = 0
    for corner in range(3):
        p_values = run_tests(generator.integers(0, 2, size=(20, 10_000)))
        single += sum(value < 0.01 for values in p_values.values() for value in values)
        proportion += len(misses(p_values))
    print(f"ideal source: {single} of 180 P-values under 0.01, {proportion} of 9 tests failing the proportion rule")
    assert single <= 8
    assert proportion <= 1
    assert proportion <= single
