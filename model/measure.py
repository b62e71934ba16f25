# ------------------------------------------------------------------------------------------------
# model/measure.py: the lane bench's measurements
# ------------------------------------------------------------------------------------------------
import math
from numbers import Integral, Real

import numpy as np

WORD_BITS = 16


# ------------------------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------------------------
# Every measurement raises ValueError on a missing or garbled input, so that a bench that feeds
# it nothing fails rather than passes.

def _is_int(x):
    return isinstance(x, (Integral, np.integer)) and not isinstance(x, (bool, np.bool_))


def _bits(bits, what):
    if bits is None or isinstance(bits, (str, bytes)):
        raise ValueError(f"{what}: a sequence of 0/1 ints is needed, not {bits!r}")
    out = list(bits)
    if not out:
        raise ValueError(f"{what} is empty")
    if not all(_is_int(b) and b in (0, 1) for b in out):
        raise ValueError(f"{what} holds something other than 0/1 ints")
    return [int(b) for b in out]


def _floats(x, what):
    if x is None or isinstance(x, (str, bytes)):
        raise ValueError(f"{what} is missing")
    try:
        return np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{what} is not numbers: {err}") from None


def _is_real(x):
    return isinstance(x, (Real, np.floating, np.integer)) and not isinstance(x, (bool, np.bool_))


def _number(x, what, low=None):
    if not _is_real(x) or not math.isfinite(x):
        raise ValueError(f"{what} must be a finite number, not {x!r}")
    if low is not None and x < low:
        raise ValueError(f"{what} must be >= {low}, not {x!r}")
    return float(x)


def _waveform(t, v, what):
    t, v = _floats(t, "t"), _floats(v, what)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"t and {what} must be two equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t and {what} must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, v


def _times(x, what):
    x = _floats(x, what)
    if x.ndim != 1 or x.size == 0:
        raise ValueError(f"{what} must be a non-empty 1-D list of times")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{what} must be finite")
    return x


# ------------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------------

def compare_words(words, sent_bits):
    """Bit errors of the delivered words against the sent payload.

    words: the 16-bit words the logic delivered, in order; word k bit i (weight 2**i) is payload bit
    16 k + i, so word 0 bit 0 is payload bit 0, the first bit after the delimiter. sent_bits: the
    payload as sent (the 127 PRBS7 bits), 0/1 ints. Compares min(len(sent_bits), 16 len(words))
    bits, from payload bit 0 on: at most the 127 sent, fewer if fewer words arrived (no word at all
    compares 0 bits, which the bits row catches).
    Returns (errors, bits). Raises ValueError on words that are missing (None), not ints or out of
    the 16-bit range, and on sent bits that are missing, empty or not 0/1.
    """
    if words is None or isinstance(words, (str, bytes)):
        raise ValueError(f"words: a sequence of 16-bit ints is needed, not {words!r}")
    words = list(words)
    for w in words:
        if not _is_int(w) or not 0 <= w < 1 << WORD_BITS:
            raise ValueError(f"word {w!r} is not a 16-bit int")
    sent = _bits(sent_bits, "sent_bits")
    got = [(int(w) >> i) & 1 for w in words for i in range(WORD_BITS)]
    n = min(len(sent), len(got))
    return sum(g != s for g, s in zip(got[:n], sent[:n])), n


def eye(t, v, t_first_bit, ui, bits, skip=0, n_phase=128):
    """Data-aided eye of a differential waveform: (width in UI, height in mV).

    t, v: the waveform (s, V), times increasing, e.g. v(inp) - v(inn) at the sampler input.
    bits: the bits that the waveform carries (0/1), bits[0] first. t_first_bit: the time at which
    the centre of bits[0] is at this node (the TX's centre of that bit plus the path's delay); bit
    k's centre is then t_first_bit + k ui, and the eye is folded on [-ui/2, ui/2) around these
    centres, at n_phase phases. t_first_bit must be within about a quarter UI of the true centre:
    the fold assigns each sample to the bit it is labelled with. The first `skip` bits are left
    out (the start of a burst).
    At each phase the inner opening is min over the '1' bits minus max over the '0' bits. Height =
    the largest inner opening (negative when the eye is shut); width = the share of the phases at
    which the opening is > 0.
    Raises ValueError when the waveform is missing, not finite or does not span the bits measured,
    or when those bits lack a '1' or a '0'.
    """
    t, v = _floats(t, "t"), _floats(v, "v")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be two equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise ValueError("t and v must be finite, t not decreasing")
    for x, what in ((ui, "ui"), (t_first_bit, "t_first_bit")):
        if not isinstance(x, (Real, np.floating)) or not math.isfinite(x):
            raise ValueError(f"{what} must be a finite number")
    if ui <= 0:
        raise ValueError("ui must be > 0")
    bits = _bits(bits, "bits")
    if not _is_int(skip) or not 0 <= skip < len(bits):
        raise ValueError(f"skip must be an int in 0..{len(bits) - 1}")
    if not _is_int(n_phase) or n_phase < 2:
        raise ValueError("n_phase must be an int >= 2")
    k = np.arange(skip, len(bits))
    b = np.asarray(bits[skip:])
    if b.min() == b.max():
        raise ValueError("the bits measured need both a '1' and a '0'")
    phase = -0.5 + np.arange(n_phase) / n_phase                      # UI
    ts = t_first_bit + (k[:, None] + phase[None, :]) * ui            # bit x phase
    if ts.min() < t[0] or ts.max() > t[-1]:
        raise ValueError(f"the waveform ({t[0]:.4g}..{t[-1]:.4g} s) does not span bits {skip}.."
                         f"{len(bits) - 1} ({ts.min():.4g}..{ts.max():.4g} s)")
    vs = np.interp(ts, t, v)
    opening = vs[b == 1].min(axis=0) - vs[b == 0].max(axis=0)
    return float(np.mean(opening > 0)), float(1e3 * opening.max())


def latency_ns(pad_times, word_times):
    """Largest over words of (time the word is out) - (time its first bit was at the pad), in ns.

    pad_times[k], word_times[k]: seconds, for word k. Raises ValueError on missing, empty, unequal
    or non-finite lists, and on a word out before its first bit reached the pad (a pairing slip).
    """
    p, w = _floats(pad_times, "pad_times"), _floats(word_times, "word_times")
    if p.size == 0 or p.shape != w.shape or p.ndim != 1:
        raise ValueError("pad_times and word_times must be equal, non-empty lists")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(w))):
        raise ValueError("times must be finite")
    d = w - p
    if np.any(d < 0):
        raise ValueError(f"word {int(np.argmin(d))} is out before its first bit reached the pad")
    return float(1e9 * d.max())


def flight_delay(t, vdiff, bits, ui=500e-12, d_max=8e-9, d_step=1e-12):
    """Delay from the TX's bit boundaries to a waveform, by the correlation of vdiff with the sent
    NRZ pattern over delays 0..d_max in steps of d_step (bench/lane.py's method).

    At a delay d each sample at t counts against bit floor((t - d) / ui); the sums over each
    bit's samples come from one running sum, so all delays are tried at once. t, vdiff: the
    waveform (s, V), t not decreasing; bits: the bits sent from t = 0 (0/1). Raises ValueError on
    a missing or garbled input."""
    t, v = _floats(t, "t"), _floats(vdiff, "vdiff")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("t and vdiff must be two equal finite 1-D arrays")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError("t must be finite and not decreasing")
    nrz = np.array(_bits(bits, "bits"), float) * 2 - 1
    cum = np.concatenate([[0.0], np.cumsum(v)])
    d = np.arange(0, d_max, d_step)
    k = np.arange(nrz.size)
    lo = np.searchsorted(t, k[None, :] * ui + d[:, None], side="left")
    hi = np.searchsorted(t, (k[None, :] + 1) * ui + d[:, None], side="left")
    corr = ((cum[hi] - cum[lo]) * nrz[None, :]).sum(axis=1)
    return float(d[int(np.argmax(corr))])


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling, by linear interpolation (s).

    A rising crossing lies between samples i and i + 1 with v[i] <= level < v[i + 1], a falling
    one with v[i] > level >= v[i + 1]. t, v: the waveform (s, V), t not decreasing. Returns the
    times in order, an empty array where there is none.
    Raises ValueError on a waveform that is missing, unequal, non-finite or with t decreasing, on
    a level that is not a finite number and on rising that is not a bool.
    """
    t, v = _waveform(t, v, "v")
    level = _number(level, "level")
    if not isinstance(rising, (bool, np.bool_)):
        raise ValueError(f"rising must be a bool, not {rising!r}")
    s = v > level
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def capture_ns(edges, transitions, tree=0.0):
    """Setup and hold of a bus at a clock's capture edges, in ns: (setup, hold).

    edges: the capture edges at the clock's source (s, increasing); the flops see each edge tree
    seconds later (the clock tree's delay, >= 0). transitions: one list a bus bit of the times at
    which that bit crosses its threshold, rising and falling in any order (a bit may have none).
    Setup is the smallest time from a transition at or before a delayed edge to that edge, hold
    the smallest time from a delayed edge to the next transition after it, over every edge and
    bit. The tree delay moves the capture later, so it adds to setup and takes from hold.
    Raises ValueError on edges that are missing, empty, non-finite or not increasing, on
    transitions that are missing, empty or non-finite, on a tree delay that is negative or not a
    number, and when no transition comes before any edge or none after any edge.
    """
    edges = _times(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be increasing")
    tree = _number(tree, "tree", low=0.0)
    if transitions is None or isinstance(transitions, (str, bytes)):
        raise ValueError("transitions are missing")
    bus = []
    for k, tr in enumerate(transitions):
        tr = _floats(tr, f"transitions of bit {k}")
        if tr.ndim != 1 or not np.all(np.isfinite(tr)):
            raise ValueError(f"transitions of bit {k} must be a 1-D list of finite times")
        bus.append(np.sort(tr))
    if not bus:
        raise ValueError("transitions hold no bit")

    # last transition at or before each delayed edge, and first after it
    capture = edges + tree
    setup, hold = np.inf, np.inf
    for tr in bus:
        i = np.searchsorted(tr, capture, side="right")
        before, after = i > 0, i < tr.size
        if before.any():
            setup = min(setup, np.min(capture[before] - tr[i[before] - 1]))
        if after.any():
            hold = min(hold, np.min(tr[i[after]] - capture[after]))
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise ValueError("no transition before an edge or none after one: setup or hold unmeasured")
    return float(1e9 * setup), float(1e9 * hold)


def path_margins(t, vin, instants, d_in, bits, first, last, ui=500e-12):
    """A path's smallest sampling margin over bits[first:last] at its decision instants:
    (margin in mV, its instant in s, the waveform's slope there in V/s).

    t, vin: the differential waveform at the sampler input (s, V), t not decreasing. instants: the
    path's decision instants (s, not decreasing). Bit n occupies [d_in + n ui, d_in + (n + 1) ui)
    at the sampler input (d_in from flight_delay), and an instant in that span decides bit n. The
    margin of a decision is v x (2 b - 1), positive when right; the smallest is taken, the
    earliest of equal ones. The slope is |dv/dt| over +-1 ps about that instant.
    Raises ValueError on a missing or garbled waveform, instants or bits, on first and last not
    ints with 0 <= first < last <= len(bits), when no instant decides one of those bits, and when
    an instant that does lies within 1 ps of the waveform's ends or beyond them.
    """
    t, vin = _waveform(t, vin, "vin")
    instants = _times(instants, "instants")
    if np.any(np.diff(instants) < 0):
        raise ValueError("instants must not decrease")
    d_in, ui = _number(d_in, "d_in"), _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be > 0")
    bits = np.asarray(_bits(bits, "bits"))
    if not (_is_int(first) and _is_int(last) and 0 <= first < last <= bits.size):
        raise ValueError(f"first and last must be ints with 0 <= first < last <= {bits.size}")
    n = np.floor((instants - d_in) / ui).astype(int)
    ok = (n >= first) & (n < last)
    if not ok.any():
        raise ValueError(f"no decision instant falls on bits {first}..{last - 1}")
    ts, n = instants[ok], n[ok]
    if ts[0] - 1e-12 < t[0] or ts[-1] + 1e-12 > t[-1]:
        raise ValueError(f"the waveform ({t[0]:.4g}..{t[-1]:.4g} s) does not span the instants "
                         f"({ts[0]:.4g}..{ts[-1]:.4g} s)")
    sign = 2.0 * bits[n] - 1
    m = sign * np.interp(ts, t, vin)
    i = int(np.argmin(m))
    slope = abs(np.interp(ts[i] + 1e-12, t, vin) - np.interp(ts[i] - 1e-12, t, vin)) / 2e-12
    return float(1e3 * m[i]), float(ts[i]), float(slope)


def margin_need_mv(sigma, slope, rj, lsb, q):
    """The sampling margin that a decision needs for a BER, in mV:
    q x sqrt(sigma^2 + (slope x rj)^2) + lsb / 2.

    sigma: the input-referred noise (V rms); slope: |dv/dt| of the waveform at the decision (V/s);
    rj: the random jitter (s rms), which the slope turns into a voltage; lsb: the offset trim's
    step (V), of which half remains after trim; q: the Gaussian tail's Q for the BER (7.034 for
    1e-12, one-sided). Raises ValueError on an input that is not a finite number, on a negative
    sigma, slope, rj or lsb and on q <= 0.
    """
    sigma, slope = _number(sigma, "sigma", low=0.0), _number(slope, "slope", low=0.0)
    rj, lsb = _number(rj, "rj", low=0.0), _number(lsb, "lsb", low=0.0)
    q = _number(q, "q")
    if q <= 0:
        raise ValueError("q must be > 0")
    return 1e3 * (q * math.hypot(sigma, slope * rj) + lsb / 2)


def energy_pj_per_bit(t, vdd, currents, t_start, n_bits, ui=500e-12):
    """Energy that the supplies deliver over n_bits bits from t_start, per bit, in pJ.

    t: time (s, not decreasing); vdd: the supplies' voltage (V, > 0); currents: each supply
    source's current (A), in ngspice's sign (into the source's positive terminal, so negative
    while it delivers). The power -vdd x sum(currents) is integrated by the trapezoid rule over
    exactly [t_start, t_start + n_bits ui], its ends interpolated, and divided by n_bits.
    Raises ValueError on a missing or garbled waveform, an empty list of currents, a window
    beyond the waveform and on a delivered energy <= 0 (a supply current of the wrong sign).
    """
    t = _times(t, "t")
    if currents is None or isinstance(currents, (str, bytes)):
        raise ValueError("currents are missing")
    currents = list(currents)
    if not currents:
        raise ValueError("currents hold no supply")
    i_sum = np.zeros(t.shape)
    for k, i in enumerate(currents):
        i_sum = i_sum + _waveform(t, i, f"currents[{k}]")[1]
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be > 0")
    t_start, ui = _number(t_start, "t_start"), _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be > 0")
    if not _is_int(n_bits) or n_bits < 1:
        raise ValueError(f"n_bits must be an int >= 1, not {n_bits!r}")
    t_stop = t_start + n_bits * ui
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"the window {t_start:.4g}..{t_stop:.4g} s is not within the waveform "
                         f"({t[0]:.4g}..{t[-1]:.4g} s)")

    # the window's own ends, then the samples strictly inside
    p = -vdd * i_sum
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate([[t_start], t[inside], [t_stop]])
    pw = np.concatenate([[np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)]])
    energy = np.trapezoid(pw, tw) / n_bits
    if not energy > 0:
        raise ValueError(f"the supplies deliver {energy:.4g} J a bit: a current of the wrong sign?")
    return float(1e12 * energy)
