# ------------------------------------------------------------------------------------------------
# model/delimiter.py: the burst delimiter's rules and first-choice value
# ------------------------------------------------------------------------------------------------
from model.prbs import PERIOD, prbs7

N_BITS          = 16
MIN_TRANSITIONS = 11
PRBS7_PERIOD    = PERIOD


def bits_of(value):
    """The delimiter's bits in line order: bit i is the i-th bit on the line (bit 0 is sent
    first), the same order as the logic's output word (word[0] = the first payload bit)."""
    if not 0 <= value < (1 << N_BITS):
        raise ValueError("delimiter must be a 16-bit value")
    return [(value >> i) & 1 for i in range(N_BITS)]


def transitions(value):
    """Number of transitions between adjacent bits of the delimiter (at most 15)."""
    b = bits_of(value)
    return sum(b[i] != b[i + 1] for i in range(N_BITS - 1))


def payload_phases():
    """The 127 phases of the PRBS7 payload, each as one full period followed by its first 15 bits
    again, so that every 16-bit window of the sequence appears. Every phase is tested, so the
    seed's convention does not matter here."""
    seq = prbs7(PRBS7_PERIOD)
    out = []
    for k in range(PRBS7_PERIOD):
        rot = seq[k:] + seq[:k]
        out.append(rot + rot[:N_BITS - 1])
    return out


def _word(bits):
    return sum(bit << i for i, bit in enumerate(bits))


_PAYLOAD = None


def _payload_sets():
    """Windows wholly in the payload, and for each length 1..15 the payload's possible first
    bits over the 127 phases: the same for every delimiter, so made once."""
    global _PAYLOAD
    if _PAYLOAD is None:
        phases = payload_phases()
        whole = {_word(phases[0][k:k + N_BITS]) for k in range(PRBS7_PERIOD)}
        heads = {n: {_word(p[:n]) for p in phases} for n in range(1, N_BITS)}
        _PAYLOAD = (whole, heads)
    return _PAYLOAD


def other_windows(value):
    """Every 16-bit window of idle + delimiter + payload, over all 127 payload phases, except the
    delimiter's own place, as integers in the same bit order. A window can't reach from the idle
    into the payload, since the delimiter is as long as a window."""
    bits_of(value)
    whole, heads = _payload_sets()
    seen = set(whole)
    seen.add(0)  # wholly in the idle
    for shift in range(1, N_BITS):
        # idle, then the delimiter's first 16 - shift bits
        seen.add((value << shift) & 0xFFFF)
        # the delimiter's last 16 - shift bits, then the payload's first shift bits
        seen.update((value >> shift) | (h << (N_BITS - shift)) for h in heads[shift])
    return seen


def min_distance(value):
    """Smallest Hamming distance between the delimiter and any other window (0 = a false match)."""
    return min(bin(value ^ w).count("1") for w in other_windows(value))


def check(value):
    """The three rules for one value: dict rule -> bool, plus the figures behind them.

    Rules (the plan, section Logic):
        starts_with_one   bit 0 is 1, since the idle line is a steady 0
        no_false_match    no exact match at any shift against idle + itself + a PRBS7 payload,
                          for every payload phase, other than at its own place
        transitions_ok    MIN_TRANSITIONS transitions or more between its 16 bits
    The fourth rule, the bracket of the crossing times around payload bit 0 (doc/design_review.rst,
    row R4), needs the pulse response. bench/delimiter_search.py applies it through the model's
    burst scan, and there the transitions' rule gives way to the scan's figures.
    """
    bits = bits_of(value)
    dist = min_distance(value)
    return {
        "starts_with_one": bits[0] == 1,
        "no_false_match": dist > 0,
        "transitions_ok": transitions(value) >= MIN_TRANSITIONS,
        "transitions": transitions(value),
        "min_distance": dist,
    }


def passes(value):
    c = check(value)
    return c["starts_with_one"] and c["no_false_match"] and c["transitions_ok"]


def first_choice():
    """The first-choice delimiter: largest distance to any other window (a single sampling error
    on either path can then not make a false match), then most transitions, then the lowest
    value."""
    best = None
    for value in range(1 << N_BITS):
        if not value & 1 or transitions(value) < MIN_TRANSITIONS:
            continue
        dist = min_distance(value)
        if dist == 0:
            continue
        key = (-dist, -transitions(value), value)
        if best is None or key < best[0]:
            best = (key, value)
    return best[1]


def line_order(value):
    """The delimiter as a string of bits in line order, first bit left."""
    return "".join(str(b) for b in bits_of(value))


if __name__ == "__main__":
    v = first_choice()
    c = check(v)
    print(f"delimiter = 0x{v:04X}")
    print(f"line_order = {line_order(v)}")
    print(f"transitions = {c['transitions']}")
    print(f"min_distance = {c['min_distance']}")


def min_distances(values):
    """min_distance() for many values at once (numpy int array), by the same windows."""
    import numpy as np
    v = np.asarray(values, dtype=np.int64)
    if v.ndim != 1 or np.any((v < 0) | (v >= 1 << N_BITS)):
        raise ValueError("values must be 16-bit ints")
    pop = np.array([bin(x).count("1") for x in range(1 << N_BITS)], dtype=np.int8)
    whole, heads = _payload_sets()
    fixed = np.array(sorted(whole | {0}), dtype=np.int64)
    best = pop[v[:, None] ^ fixed[None, :]].min(axis=1).astype(int)
    for shift in range(1, N_BITS):
        best = np.minimum(best, pop[v ^ ((v << shift) & 0xFFFF)])
        h = np.array(sorted(heads[shift]), dtype=np.int64)
        w = (v[:, None] >> shift) | (h[None, :] << (N_BITS - shift))
        best = np.minimum(best, pop[v[:, None] ^ w].min(axis=1))
    return best
