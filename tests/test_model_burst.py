# ------------------------------------------------------------------------------------------------
# tests/test_model_burst.py: burst resume on a pulse with no ISI
# ------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.burst import BurstScan, Samples, bits, step_offset  # noqa: E402
from model.link import DT, SPU  # noqa: E402
from model.stateye import StatEye  # noqa: E402
from model_fakes import trapezoid_link  # noqa: E402

AMP, RAMP, SIGMA, RJ = 10e-3, 40, 1e-3, 3e-12
WORD = 0x8AAD               # 12 transitions, every crossing at the same instant on this pulse


def no_isi_scan(word=WORD, offset_v=0.0):
    eye = StatEye(trapezoid_link(AMP, RAMP), SIGMA, rj_s=RJ, offset_v=offset_v, v_meta=0.0)
    assert eye.centre(fine=True) == SPU // 2
    return BurstScan(Samples(eye), word)


@pytest.fixture(scope="module")
def scan():
    return no_isi_scan()


def crossing_z(step):
    """Margin / sigma of the even samples at a step, from their distance to the nearest
    crossing of the ramps (grid points; negative before it)."""
    off = step_offset(step)
    delta = off + SPU // 2 if off < 0 else off - SPU // 2
    slope = 2 * AMP / (RAMP * DT)
    return (2 * AMP * abs(delta) / RAMP) / math.hypot(SIGMA, slope * RJ), delta


def test_match_near_crossing_is_a_product_of_phi(scan):
    d = bits(WORD)
    t = sum(d[i] != d[i + 1] for i in range(15)) + 1    # and the idle's 0 into bit 0
    for step in (65, 66, 68):                           # 4, 8, 16 grid points after the crossing
        z, delta = crossing_z(step)
        assert 0 < delta < RAMP / 2
        assert scan.match[(0, 0)][step] == pytest.approx(norm.cdf(z) ** t, rel=1e-6)
        assert scan.match[(0, 1)][step] < 1e-6 * scan.match[(0, 0)][step]


def test_match_just_before_crossing(scan):
    # 4 grid points before the crossing each sample still reads its own bit: alignment 0,
    # each internal transition read right with Phi(z), and the crossing into payload bit 0
    # (a transition for half the payload patterns) too
    z, delta = crossing_z(63)
    assert delta == -4
    d = bits(WORD)
    t = sum(d[i] != d[i + 1] for i in range(15))
    want = norm.cdf(z) ** t * 0.5 * (1 + norm.cdf(z))
    assert scan.match[(0, 0)][63] == pytest.approx(want, rel=1e-6)
    assert scan.match[(0, -1)][63] < 1e-6


def test_full_tie_goes_to_even(scan):
    # even a quarter UI after the centre, odd a quarter UI before the next centre: both match
    # exactly, counts (T, 0) and (0, T), the rule keeps even
    step = 32
    assert step_offset(step) == SPU // 4
    assert scan.match[(0, 0)][step] == pytest.approx(1.0, abs=1e-9)
    assert scan.match[(1, -1)][step] == pytest.approx(1.0, abs=1e-9)
    assert scan.keep[(0, 0)][step] == pytest.approx(1.0, abs=1e-9)
    assert scan.keep[(1, -1)][step] < 1e-9
    assert tuple(scan.kept_path[step]) == (0, 0)


def test_odd_is_kept_when_even_sits_on_the_crossing(scan):
    # even on the crossing matches with 2^-(T+1) at best; odd at the centre always
    step = 64
    assert sum(scan.keep[(1, a)][step] for a in range(-2, 3)) > 0.99
    assert scan.kept_path[step][0] == 1


def test_no_bracket_fails_the_first_bit_row(scan):
    # every crossing at one instant (doc/design_review.rst, row R4), 3 ps RJ: the mean is
    # about 2.6e-4
    assert scan.first_bit.mean() > 1e-4
    assert scan.first_bit.mean() < 1e-3
    worst = int(np.argmax(scan.first_bit))
    assert abs(step_offset(worst) + SPU // 2) < 40 or abs(step_offset(worst) - SPU // 2) < 40


def test_rates_and_summary(scan):
    s = scan.summary()
    assert s["worst_step_ber_log10"] < -12           # one path is always at least 0.25 UI clear
    assert s["first_bit_error_mean"] == pytest.approx(float(scan.first_bit.mean()))
    assert 0 <= s["hardest_step"] < 128
    t = scan.t_even(0)
    assert t == pytest.approx((48 * SPU + SPU // 2) * DT)


def test_threshold_offset_moves_the_crossing_match():
    # a raised threshold makes a rising crossing read later and a falling one earlier
    up = no_isi_scan(offset_v=2e-3)
    base = no_isi_scan()
    assert up.match[(0, 0)][66] < base.match[(0, 0)][66]


def test_match_margins_follow_the_ramp(scan):
    # a quarter UI from every crossing both paths read their whole delimiter by the pulse's full
    # amplitude; even 12 grid points after its crossing reads 2 AMP 12 / RAMP
    assert scan.match_margin[32] == pytest.approx([AMP, AMP], rel=1e-6)
    step = 67
    _, delta = crossing_z(step)
    assert delta == 12
    assert scan.match_margin[step, 0] == pytest.approx(2 * AMP * 12 / RAMP, rel=1e-6)
    assert scan.match_margin[step, 1] == pytest.approx(AMP, rel=1e-6)
    # on the crossing itself even reads some bit wrong: no margin to spare
    assert scan.match_margin[64, 0] <= 1e-9


def test_tie_step_is_the_nearest_step_with_both_margins():
    scan = no_isi_scan()
    hard = int(np.argmin(scan.margin))
    for guard in (2e-3, 5e-3, 8e-3):
        step, hardest, dist = scan.tie_step(guard)
        assert hardest == hard
        assert (scan.match_margin[step] >= guard).all()
        assert (step - hard - dist) % 128 == 0
        closer = [(hard + k) % 128 for k in range(-abs(dist) + 1, abs(dist))]
        assert not any((scan.match_margin[s] >= guard).all() for s in closer)
    # a larger guard moves the step away from the hardest, never towards it
    assert abs(scan.tie_step(8e-3)[2]) >= abs(scan.tie_step(2e-3)[2])
    with pytest.raises(ValueError):
        scan.tie_step(2 * AMP)


def test_tie_step_late_only_keeps_the_even_samples_late_in_their_bit():
    # on the trapezoid the tie's two edges mirror each other: late_only takes the one where even
    # samples just before its crossing (offset near +UI/2), never the one just after it
    scan = no_isi_scan()
    late = [s for s in range(128) if step_offset(s) > 0]
    step, hardest, dist = scan.tie_step(5e-3, late_only=True)
    assert step_offset(step) > 0 and step_offset(hardest) > 0
    assert hardest == min(late, key=lambda s: scan.margin[s])
    assert (scan.match_margin[step] >= 5e-3).all()
    assert step_offset(step) <= SPU // 2 - 5e-3 * RAMP / (2 * AMP)
