"""PRBS7 from the polynomial x^7 + x^6 + 1."""

PERIOD = 127
SEED = 0x7F


def prbs7(count, seed=SEED):
    """The first `count` bits of a Fibonacci LFSR started from `seed`.

    Every new bit is the XOR of the bits seven and six places back, and the
    register holds the last seven bits sent, the oldest at bit 6. The default
    seed of all ones makes the sequence open with six zeros.
    """
    if count < 0:
        raise ValueError("count must not be negative")
    state = seed & 0x7F
    if state == 0:
        raise ValueError("an all-zero seed locks the register")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
