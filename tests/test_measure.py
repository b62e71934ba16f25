# ------------------------------------------------------------------------------------------------
# test_measure.py: the lane's measurements and PRBS7
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import (capture_ns, compare_words, crossings, energy_pj_per_bit,  # noqa: E402
                           eye, latency_ns, margin_need_mv, path_margins)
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


# --- crossings ---

def sine(t_shift=0.1e-9, f=1e9, dt=1e-12, stop=3e-9):
    t = np.arange(0.0, stop, dt)
    return t, np.sin(2 * np.pi * f * (t - t_shift))


def test_crossings_rising_and_falling_of_a_sine():
    t, v = sine()
    assert crossings(t, v, 0.0) == pytest.approx([0.1e-9, 1.1e-9, 2.1e-9], abs=1e-14)
    assert crossings(t, v, 0.0, False) == pytest.approx([0.6e-9, 1.6e-9, 2.6e-9], abs=1e-14)
    # at level 0.5 the rising crossing is 1/12 period after the zero crossing, the falling one
    # 1/12 period before the next: a level ignored or taken with its sign flipped moves both
    assert crossings(t, v, 0.5) == pytest.approx([0.1e-9 + 1e-9 / 12 + k * 1e-9 for k in range(3)],
                                                 abs=2e-14)
    assert crossings(t, v, 0.5, False) == pytest.approx(
        [0.6e-9 - 1e-9 / 12 + k * 1e-9 for k in range(3)], abs=2e-14)


def test_crossings_interpolation_and_exact_sample():
    # one third of the way from 0.25 V at 1 s to 1.0 V at 2 s; a swapped fraction gives 1.667
    t = np.array([0.0, 1.0, 2.0])
    assert crossings(t, [0.0, 0.25, 1.0], 0.5) == pytest.approx([4 / 3], abs=1e-12)
    assert crossings(t, [1.0, 0.75, 0.0], 0.5, False) == pytest.approx([4 / 3], abs=1e-12)
    # a sample exactly at the level is the crossing, counted once
    assert crossings(t, [0.0, 0.5, 1.0], 0.5) == pytest.approx([1.0], abs=1e-12)
    assert crossings(t, [1.0, 0.5, 0.0], 0.5, False) == pytest.approx([1.0], abs=1e-12)
    assert crossings(t, [0.0, 0.25, 1.0], 0.5, False).size == 0
    assert crossings(t, [0.0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize("t,v,level,rising", [
    (None, [0.0, 1.0], 0.5, True), ([0.0, 1.0], None, 0.5, True), ([0.0, 1.0], [0.0], 0.5, True),
    ([0.0], [0.0], 0.5, True), ([0.0, 1.0], [0.0, float("nan")], 0.5, True),
    ([1.0, 0.0], [0.0, 1.0], 0.5, True), ([0.0, float("inf")], [0.0, 1.0], 0.5, True),
    ([0.0, 1.0], [0.0, 1.0], float("nan"), True), ([0.0, 1.0], [0.0, 1.0], "0.5", True),
    ([0.0, 1.0], [0.0, 1.0], None, True), ([0.0, 1.0], [0.0, 1.0], 0.5, "False"),
    ([0.0, 1.0], [0.0, 1.0], 0.5, 0), ([0.0, 1.0], ["a", "b"], 0.5, True),
])
def test_crossings_garbled(t, v, level, rising):
    with pytest.raises(ValueError):
        crossings(t, v, level, rising)


# --- capture setup and hold ---

EDGES = np.arange(10) * 4e-9                      # ck250: 4 ns period


def test_capture_known_setup_and_hold():
    # bit 0 moves 1.5 ns after each edge (setup 2.5, hold 1.5), bit 1 3.0 ns after it (setup 1.0,
    # hold 3.0): setup comes from bit 1 and hold from bit 0, in either order of the bits
    bit0, bit1 = EDGES + 1.5e-9, EDGES + 3.0e-9
    assert capture_ns(EDGES, [bit0, bit1]) == pytest.approx((1.0, 1.5), abs=1e-9)
    assert capture_ns(EDGES, [bit1, bit0]) == pytest.approx((1.0, 1.5), abs=1e-9)


def test_capture_tree_adds_to_setup_and_takes_from_hold():
    bit0, bit1 = EDGES + 1.5e-9, EDGES + 3.0e-9
    assert capture_ns(EDGES, [bit0, bit1], 0.6e-9) == pytest.approx((1.6, 0.9), abs=1e-9)
    # 2 ns of tree: bit 0's transition now precedes the capture by 0.5 ns, bit 1's follows by 1
    assert capture_ns(EDGES, [bit0, bit1], 2.0e-9) == pytest.approx((0.5, 1.0), abs=1e-9)


@pytest.mark.parametrize("where", [0, 8])
def test_capture_worst_edge_first_and_last(where):
    # one transition of bit 0 at 0.2 ns after edge `where` (hold 0.2), one 0.3 ns before edge
    # where + 1 (setup 0.3); the others 2 ns after each edge
    bit0 = EDGES[:-1] + 2e-9
    bit0[where] = EDGES[where] + 0.2e-9
    bit1 = EDGES[:-1] + 2e-9
    bit1[where] = EDGES[where + 1] - 0.3e-9
    assert capture_ns(EDGES, [bit0, bit1]) == pytest.approx((0.3, 0.2), abs=1e-9)
    assert capture_ns(EDGES, [bit1, bit0]) == pytest.approx((0.3, 0.2), abs=1e-9)


def test_capture_unsorted_transitions_and_quiet_bit():
    # rising then falling, as the bench joins them; a bit that never moves adds nothing
    rising, falling = EDGES[0::2] + 1.0e-9, EDGES[1::2] + 1.2e-9
    got = capture_ns(EDGES, [np.concatenate([rising, falling]), []])
    assert got == pytest.approx((2.8, 1.0), abs=1e-9)
    assert capture_ns(EDGES, [np.concatenate([falling, rising])]) == got


def test_capture_transition_on_the_edge_is_setup_zero():
    assert capture_ns(EDGES, [[EDGES[3], EDGES[3] + 1e-9]]) == pytest.approx((0.0, 1.0), abs=1e-9)


@pytest.mark.parametrize("edges,transitions,tree", [
    (None, [EDGES + 1e-9], 0.0), ([], [EDGES + 1e-9], 0.0), (EDGES[::-1], [EDGES + 1e-9], 0.0),
    (np.r_[EDGES[:3], EDGES[2:]], [EDGES + 1e-9], 0.0), (np.r_[EDGES, np.nan], [EDGES + 1e-9], 0.0),
    (EDGES, None, 0.0), (EDGES, [], 0.0), (EDGES, [[], []], 0.0), (EDGES, [[1e-9, np.nan]], 0.0),
    (EDGES, ["abc"], 0.0), (EDGES, [1e-9], 0.0),
    (EDGES, [EDGES[:1] - 1e-9], 0.0),              # nothing after any capture: no hold
    (EDGES, [EDGES[-1:] + 1e-9], 0.0),             # nothing before any edge: no setup
    (EDGES, [EDGES + 1e-9], -0.6e-9), (EDGES, [EDGES + 1e-9], float("nan")),
    (EDGES, [EDGES + 1e-9], "0.6e-9"), (EDGES, [EDGES + 1e-9], None),
])
def test_capture_garbled(edges, transitions, tree):
    with pytest.raises(ValueError):
        capture_ns(edges, transitions, tree)


# --- path margins ---

PM_BITS = prbs7(60)
T0 = 1e-9                                          # centre of bit 0
D0 = T0 - UI / 2                                   # its start: the flight delay


def centres(bits=PM_BITS):
    return T0 + np.arange(len(bits)) * UI


def margin(t, v, first=0, last=60, instants=None):
    return path_margins(t, v, centres() if instants is None else instants, D0, PM_BITS, first,
                        last, UI)


def test_margin_weak_bit_known_answer():
    lv = [0.2 if b else -0.2 for b in PM_BITS]
    k = PM_BITS.index(1, 20)
    lv[k] = 0.05
    t, v = nrz(PM_BITS, lv, t0=T0)
    mv, at, slope = margin(t, v)
    assert mv == pytest.approx(50.0, abs=1e-6)
    assert at == pytest.approx(T0 + k * UI, abs=1e-18)
    assert slope == pytest.approx(0.0, abs=1e-3)


def test_margin_wrong_side_and_inverted_waveform():
    lv = [0.2 if b else -0.2 for b in PM_BITS]
    k = PM_BITS.index(0, 20)
    lv[k] = 0.03                                   # a '0' 30 mV above the threshold
    t, v = nrz(PM_BITS, lv, t0=T0)
    assert margin(t, v)[0] == pytest.approx(-30.0, abs=1e-6)
    t, v = nrz(PM_BITS, t0=T0)
    assert margin(t, -v)[0] == pytest.approx(-200.0, abs=1e-6)


@pytest.mark.parametrize("first_weaker", [True, False])
def test_margin_smallest_in_both_orders(first_weaker):
    lv = [0.2 if b else -0.2 for b in PM_BITS]
    ka, kb = PM_BITS.index(1, 10), PM_BITS.index(0, 40)
    lv[ka], lv[kb] = (0.04, -0.06) if first_weaker else (0.06, -0.04)
    t, v = nrz(PM_BITS, lv, t0=T0)
    mv, at, _ = margin(t, v)
    assert mv == pytest.approx(40.0, abs=1e-6)
    assert at == pytest.approx(T0 + (ka if first_weaker else kb) * UI, abs=1e-18)


def test_margin_window_first_and_last():
    # weak bits at 9 (before first = 10) and 50 (last = 50 excludes it), and 49 (included)
    lv = [0.2 if b else -0.2 for b in PM_BITS]
    for k, m in ((9, 0.01), (50, 0.02), (49, 0.07)):
        lv[k] = m if PM_BITS[k] else -m
    t, v = nrz(PM_BITS, lv, t0=T0)
    assert margin(t, v, 10, 50)[0] == pytest.approx(70.0, abs=1e-6)
    assert margin(t, v, 10, 51)[0] == pytest.approx(20.0, abs=1e-6)
    assert margin(t, v, 9, 50)[0] == pytest.approx(10.0, abs=1e-6)


def test_margin_on_an_edge_labels_and_slope():
    # 100 ps ramps of 400 mV (4e9 V/s). 10 ps after a 0-to-1 boundary the waveform is +40 mV and
    # decides the '1' after it; 10 ps before a 1-to-0 boundary it is +40 mV and decides the '1'
    # before it. A slip of one bit in the labels turns either into -40 mV.
    t, v = nrz(PM_BITS, t0=T0, ramp=100e-12)
    up = next(k for k in range(1, 60) if PM_BITS[k - 1] == 0 and PM_BITS[k] == 1)
    down = next(k for k in range(1, 60) if PM_BITS[k - 1] == 1 and PM_BITS[k] == 0)
    for at in (T0 + (up - 0.5) * UI + 10e-12, T0 + (down - 0.5) * UI - 10e-12):
        mv, where, slope = margin(t, v, instants=np.sort(np.r_[centres(), at]))
        assert mv == pytest.approx(40.0, abs=1e-6)
        assert where == pytest.approx(at, abs=1e-18)
        assert slope == pytest.approx(4e9, rel=1e-6)


def test_margin_garbled():
    t, v = nrz(PM_BITS, t0=T0)
    c, d, b = centres(), D0, PM_BITS
    end, end_1ps = t < c[-1], t < c[-1] + 0.5e-12
    bad = [
        (None, v, c, d, b, 0, 60), (t, None, c, d, b, 0, 60), (t[:-1], v, c, d, b, 0, 60),
        (t, np.where(t > 5e-9, np.nan, v), c, d, b, 0, 60), (t[::-1], v, c, d, b, 0, 60),
        (t, v, None, d, b, 0, 60), (t, v, [], d, b, 0, 60), (t, v, c[::-1], d, b, 0, 60),
        (t, v, np.r_[c, np.nan], d, b, 0, 60), (t, v, c, float("nan"), b, 0, 60),
        (t, v, c, None, b, 0, 60), (t, v, c, d, None, 0, 60), (t, v, c, d, [2] + b[1:], 0, 60),
        (t, v, c, d, b, 30, 30), (t, v, c, d, b, 40, 30), (t, v, c, d, b, -1, 60),
        (t, v, c, d, b, 0, 61), (t, v, c, d, b, 0.0, 60), (t, v, c, d, b, 0, None),
        (t, v, c + 100e-9, d, b, 0, 60),           # no instant on the bits
        (t[end], v[end], c, d, b, 0, 60),          # bit 59 decided beyond the waveform's end
        (t[end_1ps], v[end_1ps], c, d, b, 0, 60),  # within 1 ps of it: no slope
    ]
    for args in bad:
        with pytest.raises(ValueError):
            path_margins(*args, UI)
    for ui in (0.0, -UI, None):
        with pytest.raises(ValueError):
            path_margins(t, v, c, d, PM_BITS, 0, 60, ui)


# --- margin needed ---

def test_need_known_answer():
    # noise 3 mV and RJ through the slope 2e9 V/s x 2 ps = 4 mV: 5 mV rms; 7.034 x 5 + 2 / 2
    assert margin_need_mv(3e-3, 2e9, 2e-12, 2e-3, 7.034) == pytest.approx(36.17, abs=1e-9)
    # noise and jitter each alone, and in the other order of sizes
    assert margin_need_mv(3e-3, 0.0, 2e-12, 0.0, 7.034) == pytest.approx(21.102, abs=1e-9)
    assert margin_need_mv(0.0, 2e9, 2e-12, 0.0, 7.034) == pytest.approx(28.136, abs=1e-9)
    assert margin_need_mv(4e-3, 1.5e9, 2e-12, 2e-3, 7.034) == pytest.approx(36.17, abs=1e-9)
    assert margin_need_mv(0.0, 0.0, 0.0, 2e-3, 7.034) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("which,value", [
    (0, -3e-3), (1, -2e9), (2, -2e-12), (3, -2e-3), (4, 0.0), (4, -7.034), (0, float("nan")),
    (1, float("inf")), (0, None), (0, "3e-3"), (3, None), (4, True), (0, np.array([3e-3])),
])
def test_need_garbled(which, value):
    args = [3e-3, 2e9, 2e-12, 2e-3, 7.034]
    args[which] = value
    with pytest.raises(ValueError):
        margin_need_mv(*args)


# --- energy per bit ---

def supplies(dt=37e-12, stop=100e-9, i_a=-1e-3, i_c=-0.5e-3, start=0.013e-9):
    t = np.arange(start, stop, dt)
    return t, np.full(t.shape, i_a), np.full(t.shape, i_c)


def test_energy_known_answer_off_grid():
    # 1.2 V x 1.5 mA = 1.8 mW for 500 ps a bit: 0.9 pJ; the window's ends fall between samples
    t, ia, ic = supplies()
    assert energy_pj_per_bit(t, 1.2, [ia, ic], 10.01e-9, 127, UI) == pytest.approx(0.9, rel=1e-12)
    assert energy_pj_per_bit(t, 1.2, [ia], 10.01e-9, 127, UI) == pytest.approx(0.6, rel=1e-12)
    per_ns = energy_pj_per_bit(t, 1.2, [ia, ic], 10.01e-9, 64, 2 * UI)     # 1 ns bits
    assert per_ns == pytest.approx(1.8, rel=1e-12)


def test_energy_ramp_integral_exact_on_a_coarse_grid():
    # i = -(1 mA + 1 mA x t / 100 ns) on 0.3 ns steps; over [10.1, 73.6] ns at 1 V the energy is
    # 63.5 ns x 1 mA x (1 + (10.1 + 73.6) / 2 / 100): the ends interpolated, not cut to the grid
    t = np.arange(0.0, 100e-9, 0.3e-9)
    i = -(1e-3 + 1e-3 * t / 100e-9)
    want = 63.5e-9 * 1e-3 * (1 + 41.85 / 100) / 127 * 1e12
    assert energy_pj_per_bit(t, 1.0, [i], 10.1e-9, 127, UI) == pytest.approx(want, rel=1e-9)


def test_energy_pulse_inside_and_outside_the_window():
    # 2 mA more for 1 ns: 2.4 pJ at 1.2 V, counted only inside the window
    t, ia, ic = supplies(dt=1e-12)
    base = energy_pj_per_bit(t, 1.2, [ia, ic], 10e-9, 127, UI)
    for at, extra in ((40e-9, 2.4 / 127), (5e-9, 0.0), (80e-9, 0.0)):
        pulse = np.where((t >= at) & (t < at + 1e-9), -2e-3, 0.0)
        got = energy_pj_per_bit(t, 1.2, [ia + pulse, ic], 10e-9, 127, UI)
        assert got == pytest.approx(base + extra, abs=2e-6)


def test_energy_returned_charge_is_subtracted():
    # 1 mA flowing back into a supply for 1 ns returns 1.2 pJ at 1.2 V: counted with its sign
    t, ia, ic = supplies(dt=1e-12)
    back = np.where((t >= 40e-9) & (t < 41e-9), 1e-3, 0.0)
    got = energy_pj_per_bit(t, 1.2, [ia, ic + back], 10e-9, 127, UI)
    assert got == pytest.approx(0.9 - 1.2 / 127, abs=2e-6)


def test_energy_garbled():
    t, ia, ic = supplies()
    i2, w = [ia, ic], 10e-9
    bad = [
        (None, 1.2, i2, w, 127), (t, 1.2, None, w, 127), (t, 1.2, [], w, 127),
        (t, 1.2, [ia[:-1], ic], w, 127), (t, 1.2, [np.where(t > 50e-9, np.nan, ia)], w, 127),
        (t[::-1], 1.2, i2, w, 127), (t, 1.2, [-ia, -ic], w, 127),     # currents of the wrong sign
        (t, 0.0, i2, w, 127), (t, -1.2, i2, w, 127), (t, None, i2, w, 127),
        (t, 1.2, i2, 40e-9, 127),                  # window beyond the waveform's end
        (t, 1.2, i2, 0.0, 127),                    # window before its start
        (t, 1.2, i2, float("nan"), 127), (t, 1.2, i2, w, 0), (t, 1.2, i2, w, 127.0),
        (t, 1.2, i2, w, True), (t, 1.2, "ia", w, 127),
    ]
    for args in bad:
        with pytest.raises(ValueError):
            energy_pj_per_bit(*args, UI)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, 1.2, [ia, ic], 10e-9, 127, 0.0)
