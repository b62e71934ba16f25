# ------------------------------------------------------------------------------------------------
# model/measure.py: the lane bench's bit errors, eye and latency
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
