# ------------------------------------------------------------------------------------------------
# tests/test_model_bitlane.py: the bit-level lane's map, trim sign and seeds
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.bitlane import LATENCY, BitLane  # noqa: E402
from model.chain import ChannelModel  # noqa: E402
from model.frontend import load  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# rtl/ocapick_pkg.sv: even path {d8, d0, d9, d1, ...}, odd path {d12, d4, d13, d5, ...}
EVEN_D = [8, 0, 9, 1, 10, 2, 11, 3]
ODD_D = [12, 4, 13, 5, 14, 6, 15, 7]


@pytest.fixture(scope="module")
def short_model():
    return ChannelModel(load(CASES / "model_blocks_synthetic.json"), "short")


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
        bl.cycle([1] * 7, 3, 0)
    with pytest.raises(ValueError):
        bl.cycle([1] * 8, 8, 0)
    with pytest.raises(ValueError):
        bl.cycle([1] * 8, 3, 1 << 28)
