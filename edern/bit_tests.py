# =============================================================================
# bit_tests.py    NIST SP 800-22 frequency, block and runs tests
# =============================================================================
"""Monobit, block-frequency and runs tests of NIST SP 800-22 rev. 1a
(sections 2.1, 2.2 and 2.3), with the proportion rule of section 4.2.1.

Each test returns its P-value. With strict set, the input sizes that the
publication recommends are enforced; the worked examples of the
publication are shorter and run with strict=False.
"""

import math

import numpy as np
from scipy.special import erfc, gammaincc

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

ALPHA          = 0.01
MIN_LENGTH     = 100
MIN_BLOCK      = 20
MAX_BLOCKS     = 100
BLOCK_LENGTH   = 128

# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------


def as_bits(sequence, minimum=1):
    """Bits as an int8 array of 0 and 1, checked.

    Accepts a string of '0' and '1' characters or a sequence or array of 0
    and 1 integers (booleans included). Anything else raises ValueError.
    """
    if isinstance(sequence, (bytes, bytearray)):
        raise ValueError("bits must be a string of 0 and 1 or an integer sequence, not bytes")
    if isinstance(sequence, str):
        text = "".join(sequence.split())
        if text.strip("01"):
            raise ValueError("bit string holds a character other than 0 and 1")
        bits = np.frombuffer(text.encode(), dtype=np.uint8).astype(np.int8) - ord("0")
    else:
        try:
            array = np.asarray(sequence)
        except (TypeError, ValueError):
            raise ValueError("bits must be a sequence of 0 and 1") from None
        if array.ndim != 1:
            raise ValueError("bits must be one-dimensional")
        if array.dtype == bool:
            array = array.astype(np.int8)
        if array.size and not (np.issubdtype(array.dtype, np.integer)
                               or np.issubdtype(array.dtype, np.floating)):
            raise ValueError(f"bits of type {array.dtype} are not numbers")
        if array.size and not np.all((array == 0) | (array == 1)):
            raise ValueError("bits must all be 0 or 1")
        bits = array.astype(np.int8)
    if bits.size == 0:
        raise ValueError("no bits")
    if bits.size < minimum:
        raise ValueError(f"{bits.size} bits, under the {minimum} that the test needs")
    return bits


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------


def frequency_test(sequence, strict=True):
    """Frequency (monobit) test, section 2.1. Returns the P-value."""
    bits = as_bits(sequence, MIN_LENGTH if strict else 1)
    total = int(np.sum(2 * bits.astype(np.int64) - 1))
    return float(erfc(abs(total) / math.sqrt(bits.size) / math.sqrt(2)))


def block_frequency_test(sequence, block=BLOCK_LENGTH, strict=True):
    """Frequency test within a block, section 2.2, on blocks of `block`
    bits, unused bits at the end discarded. Returns the P-value."""
    if isinstance(block, bool) or not isinstance(block, (int, np.integer)) or block < 1:
        raise ValueError("block length must be a positive whole number")
    bits = as_bits(sequence, MIN_LENGTH if strict else 1)
    blocks = bits.size // block
    if blocks < 1:
        raise ValueError(f"{bits.size} bits hold no block of {block}")
    if strict:
        if block < MIN_BLOCK or block <= 0.01 * bits.size or blocks >= MAX_BLOCKS:
            raise ValueError(f"block length {block} on {bits.size} bits breaks M >= 20, M > 0.01 n or N < 100")
    shares = bits[:blocks * block].reshape(blocks, block).mean(axis=1)
    chi_square = 4.0 * block * float(np.sum((shares - 0.5) ** 2))
    return float(gammaincc(blocks / 2.0, chi_square / 2.0))


def runs_test(sequence, strict=True):
    """Runs test, section 2.3. Returns the P-value, or 0.0 when the
    frequency prerequisite |pi - 1/2| < 2/sqrt(n) fails."""
    bits = as_bits(sequence, MIN_LENGTH if strict else 1)
    size = bits.size
    share = float(bits.mean())
    if abs(share - 0.5) >= 2.0 / math.sqrt(size):
        return 0.0
    runs = 1 + int(np.count_nonzero(bits[1:] != bits[:-1]))
    spread = 2.0 * share * (1.0 - share)
    return float(erfc(abs(runs - size * spread) / (math.sqrt(2.0 * size) * spread)))


TESTS = {
    "frequency": frequency_test,
    "block_frequency": block_frequency_test,
    "runs": runs_test,
}

# -----------------------------------------------------------------------------
# Proportion of passing sequences
# -----------------------------------------------------------------------------


def minimum_passes(sequences, alpha=ALPHA):
    """Fewest passing sequences of a set that the proportion rule accepts:
    the share must reach (1 - alpha) - 3 sqrt(alpha (1 - alpha) / m)."""
    if isinstance(sequences, bool) or not isinstance(sequences, (int, np.integer)) or sequences < 1:
        raise ValueError("the number of sequences must be a positive whole number")
    if not 0 < alpha < 1:
        raise ValueError("alpha must lie between 0 and 1")
    share = (1 - alpha) - 3 * math.sqrt(alpha * (1 - alpha) / sequences)
    return max(0, math.ceil(share * sequences - 1e-9))


def proportion_passes(p_values, alpha=ALPHA):
    """True when enough of the P-values reach alpha."""
    values = np.asarray(p_values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("proportion rule needs a list of P-values")
    if not np.all((values >= 0) & (values <= 1)):
        raise ValueError("a P-value lies outside 0 to 1")
    return int(np.count_nonzero(values >= alpha)) >= minimum_passes(values.size, alpha)


def run_tests(sequences):
    """P-values of every test on every sequence, as name: list."""
    sequences = list(sequences)
    if not sequences:
        raise ValueError("no sequences")
    return {name: [test(sequence) for sequence in sequences] for name, test in TESTS.items()}


def misses(p_values_by_test, alpha=ALPHA):
    """Tests that fail the proportion rule, by name."""
    return [name for name, values in p_values_by_test.items() if not proportion_passes(values, alpha)]
