# ------------------------------------------------------------------------------------------------
# model/prbs.py: PRBS7 generator, x^7 + x^6 + 1
# ------------------------------------------------------------------------------------------------
from functools import lru_cache

PERIOD = 127                    # b[n] = b[n-6] xor b[n-7], Fibonacci form


def prbs7(n, seed=0x7F):
    """The first n bits (ints 0/1) of the PRBS7 that follows the 7-bit state `seed` (non-zero).

    The state holds the last seven bits, the newest in bit 0, and the seed is that state before
    the first output bit: the default 0x7F (all ones) gives 0000001 0000011 00...
    """
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        raise ValueError(f"n must be a non-negative int, not {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit int, not {seed!r}")
    period = _period(seed)
    return (list(period) * (n // PERIOD + 1))[:n]


@lru_cache(maxsize=None)
def _period(seed):
    """One period of the sequence from seed: it repeats every PERIOD bits."""
    state, bits = seed, []
    for _ in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return tuple(bits)
