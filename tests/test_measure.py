# ------------------------------------------------------------------------------------------------
# test_measure.py: the lane's measurements and PRBS7
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import compare_words, eye, latency_ns  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = 500e-12


# --- PRBS7 ---

def test_prbs7_first_16_bits():
    # b[n] = b[n-6] xor b[n-7] with the seven bits before b[0] all ones (seed 0x7F):
    # b0..b5 = 1^1 = 0; b6 = b0^b[-1] = 1; b7..b11 = 0; b12 = b6^b5 = 1; b13 = b7^b6 = 1;
    # b14 = b8^b7 = 0; b15 = b9^b8 = 0.
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_period_and_balance():
    b = prbs7(3 * 127)
    assert b[:127] == b[127:254] == b[254:]
    for p in range(1, 127):                      # no shorter period
        assert b[p:p + 127] != b[:127]
    assert sum(b[:127]) == 64                    # 64 ones, 63 zeros in a period
    runs = "".join(map(str, b[:127] + b[:7]))
    assert "1" * 7 in runs and "1" * 8 not in runs and "0" * 6 in runs and "0" * 7 not in runs


def test_prbs7_recurrence_and_seed():
    b = prbs7(200, seed=0x35)
    assert all(b[n] == b[n - 6] ^ b[n - 7] for n in range(7, 200))
    assert b != prbs7(200)


@pytest.mark.parametrize("n,seed", [(-1, 0x7F), (1.5, 0x7F), (8, 0), (8, 128), (8, None), (8, True)])
def test_prbs7_garbled(n, seed):
    with pytest.raises(ValueError):
        prbs7(n, seed)


# --- compare_words ---

def pack(bits):
    """Words of 16 bits, word k bit i = bits[16 k + i]; the last word padded with zeros."""
    bits = list(bits) + [0] * (-len(bits) % 16)
    return [sum(b << i for i, b in enumerate(bits[k:k + 16])) for k in range(0, len(bits), 16)]


SENT = prbs7(127)


def test_compare_clean():
    assert compare_words(pack(SENT), SENT) == (0, 127)


def test_compare_bit_order_known_word():
    # payload bit 0 = 1, bits 1..15 = 0: word 0x0001. An MSB-first reading would give 2 errors.
    assert compare_words([0x0001], [1] + [0] * 15) == (0, 16)
    assert compare_words([0x8000], [1] + [0] * 15) == (2, 16)
    assert compare_words([0x0003, 0xFFFF], [1, 1] + [0] * 14 + [1] * 16) == (0, 32)


def test_compare_flipped_first_payload_bit():
    words = pack(SENT)
    words[0] ^= 1
    assert compare_words(words, SENT) == (1, 127)


def test_compare_flipped_last_bit():
    words = pack(SENT)
    words[7] ^= 1 << 14                          # payload bit 126 = 16 * 7 + 14
    assert compare_words(words, SENT) == (1, 127)
    words = pack(SENT)
    words[7] ^= 1 << 15                          # bit 127: not sent, not compared
    assert compare_words(words, SENT) == (0, 127)


def test_compare_fewer_words_and_none():
    words = pack(SENT)
    words[6] ^= 0x8001                           # two errors in the last word that arrived
    assert compare_words(words[:7], SENT) == (2, 112)
    assert compare_words([], SENT) == (0, 0)
    assert compare_words(np.array(pack(SENT), dtype=np.int64), SENT) == (0, 127)


@pytest.mark.parametrize("words,sent", [
    (None, SENT), ("0101", SENT), ([1.0], SENT), (["1"], SENT), ([-1], SENT), ([0x10000], SENT),
    ([True], SENT), ([0], []), ([0], None), ([0], [2]), ([0], "0101"), ([0], [0.0, 1.0]),
])
def test_compare_garbled(words, sent):
    with pytest.raises(ValueError):
        compare_words(words, sent)


# --- eye ---

def nrz(bits, levels=None, ui=UI, t0=0.0, jitter=0.0, ramp=1e-12, dt=1e-12):
    """A differential NRZ waveform: bit k centred at t0 + k ui at levels[k] (default +0.2 V for a 1,
    -0.2 V for a 0), linear ramps of `ramp` between bits; the boundary before bit k is moved by
    +jitter for even k and -jitter for odd k. The waveform runs from t0 - ui to the last bit's end."""
    if levels is None:
        levels = [0.2 if b else -0.2 for b in bits]
    t = np.arange(t0 - ui, t0 + (len(bits) + 0.5) * ui, dt)
    v = np.full(t.shape, levels[0])
    for k in range(1, len(bits)):
        edge = t0 + (k - 0.5) * ui + (jitter if k % 2 == 0 else -jitter)
        v += (levels[k] - levels[k - 1]) * np.clip((t - edge) / ramp + 0.5, 0, 1)
    return t, v


BITS = prbs7(40)


def test_eye_clean():
    t, v = nrz(BITS, t0=1e-9)
    width, height = eye(t, v, 1e-9, UI, BITS)
    assert height == pytest.approx(400, abs=0.5)
    assert width == pytest.approx(127 / 128, abs=1e-9)   # only the phase on the edge is shut


def test_eye_width_from_jitter():
    # edges +-65 ps (0.13 UI) from nominal: open for |phase| < 0.37 UI less half a 1 ps ramp,
    # phases -0.5 + j/128: j = 17..111, 95 of 128.
    t, v = nrz(BITS, t0=2e-9, jitter=0.13 * UI)
    width, height = eye(t, v, 2e-9, UI, BITS)
    assert width == pytest.approx(95 / 128, abs=1e-9)
    assert height == pytest.approx(400, abs=0.5)


def test_eye_centre_half_ui_off_shuts_the_fold():
    # t_first_bit given as the bit's start instead of its centre: the fold mislabels half the UI
    t, v = nrz(BITS, t0=2e-9, jitter=0.125 * UI)
    width, _ = eye(t, v, 2e-9 - UI / 2, UI, BITS)
    assert width < 0.4


@pytest.mark.parametrize("where", [3, 30])
def test_eye_weak_one_and_weak_zero(where):
    ones = [k for k, b in enumerate(BITS) if b]
    zeros = [k for k, b in enumerate(BITS) if not b]
    k1 = min(ones, key=lambda k: abs(k - where))
    k0 = min(zeros, key=lambda k: abs(k - where))
    lv = [0.2 if b else -0.2 for b in BITS]
    lv[k1] = 0.15                                   # the '1' side is 50 mV short
    t, v = nrz(BITS, lv, t0=1e-9)
    assert eye(t, v, 1e-9, UI, BITS)[1] == pytest.approx(350, abs=0.5)
    lv = [0.2 if b else -0.2 for b in BITS]
    lv[k0] = -0.12                                  # the '0' side is 80 mV short
    t, v = nrz(BITS, lv, t0=1e-9)
    assert eye(t, v, 1e-9, UI, BITS)[1] == pytest.approx(320, abs=0.5)
    lv[k1] = 0.15                                   # both: the opening is set by each side
    t, v = nrz(BITS, lv, t0=1e-9)
    assert eye(t, v, 1e-9, UI, BITS)[1] == pytest.approx(270, abs=0.5)


def test_eye_skip_start_of_burst():
    lv = [0.2 if b else -0.2 for b in BITS]
    k1 = BITS.index(1)
    lv[k1] = -0.3                                   # a '1' below the '0's: eye shut by 100 mV
    t, v = nrz(BITS, lv, t0=1e-9)
    width, height = eye(t, v, 1e-9, UI, BITS)
    assert width == 0 and height == pytest.approx(-100, abs=0.5)
    width, height = eye(t, v, 1e-9, UI, BITS, skip=k1 + 1)
    assert height == pytest.approx(400, abs=0.5) and width > 0.95


def test_eye_asymmetric_levels_offset():
    # levels +0.3 / +0.1 (a common-mode-like offset): opening 200 mV, not 400 or 100
    lv = [0.3 if b else 0.1 for b in BITS]
    t, v = nrz(BITS, lv, t0=1e-9)
    assert eye(t, v, 1e-9, UI, BITS)[1] == pytest.approx(200, abs=0.5)


def test_eye_garbled():
    t, v = nrz(BITS, t0=1e-9)
    bad = [
        (None, v, 1e-9, UI, BITS), (t, None, 1e-9, UI, BITS), (t[:-1], v, 1e-9, UI, BITS),
        (t, np.where(t > 5e-9, np.nan, v), 1e-9, UI, BITS), (t[::-1], v, 1e-9, UI, BITS),
        (t, v, 1e-9, 0.0, BITS), (t, v, 1e-9, -UI, BITS), (t, v, float("nan"), UI, BITS),
        (t, v, 1e-9, UI, None), (t, v, 1e-9, UI, []), (t, v, 1e-9, UI, [1] * 40),
        (t, v, 1e-9, UI, BITS + [0, 1]),           # bits beyond the waveform's end
        (t, v, 0.0, UI, BITS),                     # bits before its start
        (t, v, 1e-9, UI, [2] + BITS[1:]), (t, v, "1e-9", UI, BITS),
    ]
    for args in bad:
        with pytest.raises(ValueError):
            eye(*args)
    with pytest.raises(ValueError):
        eye(t, v, 1e-9, UI, BITS, skip=40)


# --- latency ---

def test_latency_worst_last_and_first():
    pad = [0.0, 8e-9, 16e-9]
    assert latency_ns(pad, [30e-9, 40e-9, 50e-9]) == pytest.approx(34.0, abs=1e-9)
    assert latency_ns(pad, [40e-9, 40e-9, 48e-9]) == pytest.approx(40.0, abs=1e-9)
    assert latency_ns([100e-9], [100e-9]) == 0.0


@pytest.mark.parametrize("pad,word", [
    (None, [1e-9]), ([0.0], None), ([], []), ([0.0, 1e-9], [5e-9]), ([0.0], [float("nan")]),
    ([10e-9], [5e-9]), (["a"], [5e-9]), ([0.0, None], [1e-9, 2e-9]),
])
def test_latency_garbled(pad, word):
    with pytest.raises(ValueError):
        latency_ns(pad, word)
