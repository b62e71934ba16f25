"""PRBS7: x^7 + x^6 + 1, Fibonacci form, period 127.

The sequence obeys b[n] = b[n-6] xor b[n-7]. The 7-bit state holds the last seven bits, the
newest in bit 0; each step shifts in b[n] = state[6] xor state[5] and outputs it. The seed is that
state before the first output bit: the default 0x7F (all ones) gives 0000001 0000011 00...
"""

PERIOD = 127


def prbs7(n, seed=0x7F):
    """The first n bits (ints 0/1) of the PRBS7 that follows the 7-bit state `seed` (non-zero)."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        raise ValueError(f"n must be a non-negative int, not {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit int, not {seed!r}")
    state, bits = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
