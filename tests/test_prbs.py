import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench.prbs import PERIOD, prbs7  # noqa: E402

FIRST_16 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def lfsr(count, taps, seed=0x7F):
    """A Fibonacci LFSR with other taps, to show the checks below can fail."""
    state, bits = seed, []
    for _ in range(count):
        bit = 0
        for tap in taps:
            bit ^= (state >> (tap - 1)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def follows_polynomial(bits):
    return all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def longest_runs(period):
    """Longest cyclic runs of ones and of zeros over one period."""
    start = next(i for i in range(len(period)) if period[i] != period[i - 1])
    turned = period[start:] + period[:start]
    longest = {0: 0, 1: 0}
    run = 1
    for previous, bit in zip(turned, turned[1:] + turned[:1]):
        if bit == previous:
            run += 1
        else:
            longest[previous] = max(longest[previous], run)
            run = 1
    return longest[1], longest[0]


def test_first_bits():
    assert prbs7(16) == FIRST_16


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    assert all(bits[shift:shift + PERIOD] != bits[:PERIOD] for shift in range(1, PERIOD))


def test_balance_and_runs():
    period = prbs7(PERIOD)
    assert period.count(1) == 64
    assert period.count(0) == 63
    assert longest_runs(period) == (7, 6)


def test_polynomial():
    assert follows_polynomial(prbs7(400))


def test_wrong_polynomial_is_caught():
    # x^7 + x + 1 is the mirror image and passes the period and run checks
    mirror = lfsr(3 * PERIOD, taps=(7, 1))
    assert mirror[:PERIOD] == mirror[PERIOD:2 * PERIOD]
    assert longest_runs(mirror[:PERIOD]) == (7, 6)
    assert not follows_polynomial(mirror)
    assert mirror[:16] != FIRST_16
    assert not follows_polynomial(lfsr(200, taps=(7, 4)))


def test_any_length():
    assert prbs7(0) == []
    assert prbs7(1000)[:191] == prbs7(191)


def test_bad_arguments():
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
