# ------------------------------------------------------------------------------------------------
# tests/test_model_bitlane.py: the bit-level lane's map, physics, draws and seeds
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.bitlane import LATENCY, BitLane  # noqa: E402
from model.chain import ChannelModel  # noqa: E402
from model.frontend import load  # noqa: E402
from model.link import DT, SPU  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# rtl/ocapick_pkg.sv: even path {d8, d0, d9, d1, ...}, odd path {d12, d4, d13, d5, ...}
EVEN_D = [8, 0, 9, 1, 10, 2, 11, 3]
ODD_D = [12, 4, 13, 5, 14, 6, 15, 7]


@pytest.fixture(scope="module")
def short_model():
    return ChannelModel(load(CASES / "model_blocks_synthetic.json"), "short")


@pytest.fixture(scope="module")
def long_model():
    return ChannelModel(load(CASES / "model_blocks_synthetic.json"), "long")


def lane(model, **kw):
    args = dict(phase_ui=-0.25, seed=7, noise_v=1e-6, rj_s=0.0, centre_code=3)
    args.update(kw)
    return BitLane(model, "short", args.pop("phase_ui"), args.pop("seed"), **args)


def test_capture_map_puts_each_sample_where_the_rtl_reads_it(short_model):
    # even a quarter UI before the centre, odd a quarter after: both read the same bits
    bl = lane(short_model)
    rng = np.random.default_rng(3)
    sent, got = [], []
    for _ in range(40):
        sym = rng.choice([-1, 1], 8)
        sent.append((sym > 0).astype(int))
        got.append(bl.cycle(sym.tolist(), 3, 0))
    for c in range(LATENCY, 40):
        d = got[c]
        want = sent[c - LATENCY]
        assert [(d >> b) & 1 for b in EVEN_D] == want.tolist()
        assert [(d >> b) & 1 for b in ODD_D] == want.tolist()


def test_odd_samples_lie_half_a_ui_after_even(short_model):
    # even at the centre, odd on the crossings: the odd path reads noise at each transition only
    bl = lane(short_model, phase_ui=0.0, noise_v=1e-3)
    sym = [1, -1] * 4
    outs = [bl.cycle(sym, 3, 0) for _ in range(30)]
    even = [[(d >> b) & 1 for b in EVEN_D] for d in outs[LATENCY:]]
    odd = [[(d >> b) & 1 for b in ODD_D] for d in outs[LATENCY:]]
    assert all(e == [1, 0] * 4 for e in even)
    flat = np.array(odd).ravel()
    assert 0.1 < flat.mean() < 0.9


def test_trim_sign_positive_raises_the_threshold(short_model):
    # electrical idle: v = 0, so each sampler reads (noise - threshold > 0)
    idle = [0] * 8
    mag = 20
    for sign, want in ((0, 0), (1, 1)):
        code = (sign << 6) | mag
        tr = sum(code << (7 * i) for i in range(4))
        bl = lane(short_model, noise_v=1e-3)
        outs = [bl.cycle(idle, 3, tr) for _ in range(12)][LATENCY:]
        assert all(d == (0xFFFF if want else 0) for d in outs)


def test_trim_acts_per_sampler(short_model):
    idle = [0] * 8
    tr = 20 | ((0x40 | 20) << 7)            # sampler 0 (ck0) raised, sampler 1 (ck90) lowered
    tr |= 20 << 14 | 20 << 21
    bl = lane(short_model, noise_v=1e-3)
    d = [bl.cycle(idle, 3, tr) for _ in range(6)][-1]
    assert (d >> 4) & 0xF == 0xF and d & 0xF == 0 and d >> 8 == 0


def test_same_seed_same_bits(short_model):
    idle = [0] * 8
    runs = []
    for seed in (11, 11, 12):
        bl = lane(short_model, seed=seed, noise_v=1e-3, rj_s=3e-12)
        runs.append([bl.cycle(idle, 3, 0) for _ in range(20)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert len(set(runs[0][LATENCY:])) > 5


def test_garbled_symbols_and_codes_fail(short_model):
    bl = lane(short_model)
    with pytest.raises(ValueError):
        bl.cycle([1, 0, 2, 1, 1, 1, 1, 1], 3, 0)
    with pytest.raises(ValueError):
        bl.cycle([1, 1, 1, 1, float("nan"), 1, 1, 1], 3, 0)
    with pytest.raises(ValueError):
        bl.cycle([1] * 7, 3, 0)
    with pytest.raises(ValueError):
        bl.cycle([[1] * 8], 3, 0)
    with pytest.raises(ValueError):
        bl.cycle([1] * 8, 8, 0)
    with pytest.raises(ValueError):
        bl.cycle([1] * 8, 3, 1 << 28)


# ================================================================================================
# The lane's equations one sample at a time
# ================================================================================================

def reference(bl, seed, calls, per_path=False):
    """d of each call from the lane's equations one sample at a time, on bl's phases, capture
    map, offsets and metastable band: the cursor sum of the sampled response with the RJ instant
    interpolated on the grid, compression, noise, the threshold of the d bit's sampler, and a coin
    inside the band. A frame draws 16 RJ instants and 16 noise values (even path first), then
    its coins; per_path draws the even path's coins before the odd path's values instead.
    calls: (symbols, cb, tr, noise_v) for each call."""
    fe = bl.fe
    srcs = (bl.even_src, bl.odd_src)
    ahead = LATENCY - any(s >= 16 for s in bl.even_src + bl.odd_src)
    rng = np.random.default_rng(seed)
    line, frames, words = [], {}, []

    def decide(f, code, tr, noise_v):
        link = bl.model.link(code)
        m = np.arange(-link.m_pre, link.m_post + 1)
        sent = np.array(line, dtype=float)
        sigma = noise_v if noise_v is not None else fe.noise(code)[0]
        z = None if per_path else rng.standard_normal(32)
        bits, meta = [], []
        for path, q in enumerate((bl.q_even, bl.q_odd)):
            if per_path:
                z_path = np.concatenate([rng.standard_normal(8), rng.standard_normal(8)])
            else:
                z_path = z[16 * path:16 * path + 16]
            row, band = [], []
            for k in range(8):
                n = 8 * f + k
                assert n + link.m_pre < sent.size
                older = n - m
                window = np.where(older >= 0, sent[np.clip(older, 0, None)], 0.0)
                tau = min(max(z_path[k] * bl.rj_s / DT, 1 - bl.span), bl.span - 1)
                lo = int(np.floor(tau))
                x = ((1 - (tau - lo)) * link.at(q + lo + SPU * m) @ window
                     + (tau - lo) * link.at(q + lo + 1 + SPU * m) @ window)
                sampler = (srcs[path][k] % 16) // 4
                thr = fe.threshold((tr >> (7 * sampler)) & 0x7F, bl.offsets[sampler])
                margin = float(fe.compress(x)) + z_path[8 + k] * sigma - thr
                row.append(int(margin > 0))
                band.append(abs(margin) < bl.v_meta)
            if per_path and any(band):
                coins = rng.integers(0, 2, sum(band)).tolist()
                row = [coins.pop(0) if b else r for r, b in zip(row, band)]
            bits.append(row)
            meta.append(band)
        if not per_path and any(meta[0] + meta[1]):
            coins = rng.integers(0, 2, sum(meta[0] + meta[1])).tolist()
            bits = [[coins.pop(0) if b else r for r, b in zip(row, band)]
                    for row, band in zip(bits, meta)]
        return bits

    for c, (sym, cb, tr, noise_v) in enumerate(calls):
        line += list(sym)
        if c >= ahead:
            frames[c - ahead] = decide(c - ahead, cb, tr, noise_v)
        d = 0
        for path in (0, 1):
            for k, src in enumerate(srcs[path]):
                f = c - LATENCY if src < 16 else c - LATENCY + 1
                if f in frames:
                    d |= frames[f][path][k] << (src % 16)
        words.append(d)
    return words


def run(bl, calls):
    words = []
    for sym, cb, tr, noise_v in calls:
        bl.noise_v = noise_v
        words.append(bl.cycle(sym, cb, tr))
    return words


def mixed_calls(n, seed):
    """Random data with stretches of idle, a CTLE code and trim codes that change, and the noise
    switched between the code's own and a fixed value."""
    rng = np.random.default_rng(seed)
    calls = []
    for c in range(n):
        sym = rng.choice([-1, 1], 8) if (c // 10) % 3 else rng.choice([-1, 0, 1], 8)
        tr = int(rng.integers(0, 1 << 28)) if c % 7 == 0 else (calls[-1][2] if calls else 0)
        calls.append((sym.tolist(), [3, 3, 5][(c // 15) % 3], tr, [None, 1e-6][(c // 20) % 2]))
    return calls


def src16_package(tmp_path):
    # even sample 0 (the oldest) read from the previous cycle's d8
    pkg = tmp_path / "pkg_src16.sv"
    pkg.write_text((CASES / "model_pkg_ok.sv").read_text().replace("5'd0, 5'd8}", "5'd0, 5'd24}"))
    return pkg


@pytest.mark.parametrize("src16", [False, True])
def test_decisions_follow_the_equations_sample_by_sample(short_model, tmp_path, src16):
    # RJ, noise, idle, code and trim changes, and a wide metastable band so that coins are drawn;
    # the even samples sit near the bit boundary, where the RJ's interpolation decides
    pkg = src16_package(tmp_path) if src16 else None
    kw = dict(pkg=pkg) if pkg else {}
    bl = lane(short_model, phase_ui=0.5 - 3 / SPU, rj_s=3e-12,
              offsets_v=(1e-3, -2e-3, 0.5e-3, 0), **kw)
    bl.v_meta = 1e-3
    assert bl.ahead == (1 if src16 else 2)
    calls = mixed_calls(90, 5)
    got = run(bl, calls)
    assert got == reference(bl, 7, calls)
    assert len(set(got[LATENCY:])) > 20


def test_a_frame_that_needs_unsent_symbols_fails(long_model, tmp_path):
    # a source of 16 or more decides a frame one call early; the long line's precursors reach
    # further than that
    bl = BitLane(long_model, "long", 0.0, 1, noise_v=1e-3, centre_code=3,
                 pkg=src16_package(tmp_path))
    with pytest.raises(RuntimeError):
        for _ in range(3):
            bl.cycle([1] * 8, 3, 0)


def band_probability(mu, sigma, v_meta):
    """P(bit = 1) for a margin mu + noise: above the band, or inside it and the coin reads 1."""
    above = ndtr((mu - v_meta) / sigma)
    inside = ndtr((v_meta - mu) / sigma) - ndtr((-v_meta - mu) / sigma)
    return above + inside / 2


def test_metastable_band_and_draw_order_known_answer(short_model):
    # Idle line, so each margin is noise less the sampler's offset; a band as wide as the noise.
    # Both draw orders (this lane's and one with the even coins drawn between the paths) give
    # the known fraction of ones at each sampler, and the same words up to the first even coin.
    offsets = (-0.5e-3, 0.5e-3, -1.0e-3, 0.0)
    sigma, v_meta, calls = 1e-3, 1e-3, 1500
    want = [band_probability(-off, sigma, v_meta) for off in offsets]
    # the answers without the band, or with the threshold's sign swapped, are far off
    for w, off in zip(want, offsets):
        if off:
            assert abs(w - ndtr(-off / sigma)) > 0.05
            assert abs(w - band_probability(off, sigma, v_meta)) > 0.2
    bl = lane(short_model, noise_v=sigma, rj_s=3e-12, offsets_v=offsets)
    bl.v_meta = v_meta
    idle = [([0] * 8, 3, 0, sigma)] * calls
    words = {"frame": run(bl, idle), "per path": reference(bl, 7, idle, per_path=True)}
    for order, got in words.items():
        d = np.array(got[LATENCY:])
        for sampler, w in enumerate(want):
            ones = np.mean([(d >> (4 * sampler + j)) & 1 for j in range(4)])
            assert abs(ones - w) < 0.03, (order, sampler, ones, w)
    first = next(c for c, (a, b) in enumerate(zip(words["frame"], words["per path"])) if a != b)
    assert 0 < first < 100


def test_rj_spreads_the_instant_by_rj_s(short_model):
    # Alternating line, even samples 3 grid points before the middle of the bit boundary: the
    # share of ones follows from the crossing's distance in RJ sigmas, and half or twice the
    # RJ would read far off.
    rj, warm, n = 3e-12, 40, 400
    phase = (SPU // 2 - 3) / SPU
    bl = lane(short_model, phase_ui=phase, noise_v=1e-6, rj_s=rj)
    words = [bl.cycle([1, -1] * 4, 3, 0) for _ in range(warm + n)][warm:]
    even = np.array([[(d >> b) & 1 for b in EVEN_D] for d in words])
    got = [even[:, 0::2].mean(), even[:, 1::2].mean()]      # samples of a +1, of a -1

    link = short_model.link(3)
    m = np.arange(-link.m_pre, link.m_post + 1)
    thr = bl.fe.threshold(0)

    def share(rj_s, sign):
        j = np.arange(-bl.span, bl.span + 1)
        sums = link.cursors(bl.q_even + j) @ (sign * (-1.0) ** np.abs(m))
        tau = np.linspace(1 - bl.span, bl.span - 1, 40001)
        weight = np.exp(-0.5 * (tau * DT / rj_s) ** 2)
        ones = bl.fe.compress(np.interp(tau, j, sums)) > thr
        return float(np.sum(weight * ones) / np.sum(weight))

    for sign, g in zip((1, -1), got):
        want = share(rj, sign)
        assert 0.6 < max(want, 1 - want) < 0.95
        assert abs(g - want) < 0.05
        assert abs(share(rj / 2, sign) - want) > 0.1 and abs(share(2 * rj, sign) - want) > 0.1


def test_noise_v_acts_from_the_next_call(short_model):
    # thresholds 20 LSB above the idle line: no ones at 1 uV of noise, 48 % at 1 V
    tr = sum(20 << (7 * i) for i in range(4))
    bl = lane(short_model, noise_v=1e-6)
    assert [bl.cycle([0] * 8, 3, tr) for _ in range(6)][LATENCY:] == [0] * 4
    bl.noise_v = 1.0
    words = [bl.cycle([0] * 8, 3, tr) for _ in range(100)]
    assert words[0] != 0
    ones = np.mean([bin(d).count("1") / 16 for d in words])
    assert abs(ones - ndtr(-bl.fe.threshold(20) / 1.0)) < 0.03


def test_a_model_chooses_its_code_once():
    cm = ChannelModel(load(CASES / "model_blocks_synthetic.json"), "short")
    heights = []
    real = cm.eye

    def eye(code):
        e = real(code)
        heights.append(code)
        return e

    cm.eye = eye
    a = BitLane(cm, "short", 0.0, 1)
    first = len(heights)
    b = BitLane(cm, "short", 0.1, 2)
    assert first >= 8 and len(heights) - first == 1      # the second lane reads one eye only
    assert cm.choose_code() is cm.choose_code()
    assert b.q_even - a.q_even == round(0.1 * SPU)
