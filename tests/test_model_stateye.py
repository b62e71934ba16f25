# ------------------------------------------------------------------------------------------------
# tests/test_model_stateye.py: statistical eye against known answers
# ------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import channel as chmod  # noqa: E402
from model.frontend import FrontEnd, load  # noqa: E402
from model.link import DT, J0, SPU, Link  # noqa: E402
from model.stateye import StatEye  # noqa: E402
from model_fakes import trapezoid_link  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
Q = norm.sf


def test_flat_channel_ber_is_q_of_margin():
    link = trapezoid_link(5e-3, ramp=40)
    eye = StatEye(link, sigma_n=1e-3, rj_s=0.0, offset_v=0.0, v_meta=0.0)
    assert eye.centre() == SPU // 2
    assert math.exp(eye.log_ber(SPU // 2)) == pytest.approx(Q(5.0), rel=1e-6)


def test_threshold_offset_splits_the_two_bits():
    link = trapezoid_link(5e-3, ramp=40)
    eye = StatEye(link, sigma_n=1e-3, rj_s=0.0, offset_v=1.5e-3, v_meta=0.0)
    want = 0.5 * (Q(3.5) + Q(6.5))
    assert math.exp(eye.log_ber0(SPU // 2)) == pytest.approx(want, rel=1e-6)


def test_two_tap_pulse():
    link = trapezoid_link(6e-3, ramp=40, post=1.5e-3)
    eye = StatEye(link, sigma_n=1e-3, rj_s=0.0, offset_v=0.0, v_meta=0.0)
    want = 0.5 * (Q(7.5) + Q(4.5))
    assert math.exp(eye.log_ber0(SPU // 2)) == pytest.approx(want, rel=1e-6)
    # the post-cursor's sign does not matter to random data, its size does
    assert math.exp(eye.log_ber0(SPU // 2)) > 2 * Q(6.0)


def test_shut_eye_counts_every_likely_error():
    # main 1 mV, post-cursors 10 and 6 mV: the patterns put a 1 at 17, 5, -3 and -15 mV; the
    # -15 mV pattern must not crowd out the -3 mV one, which is wrong just as surely
    link = trapezoid_link(1e-3, ramp=40, post=10e-3)
    extra = trapezoid_link(0.0, ramp=40, post=6e-3)
    for name in ("sampled", "raw", "pad", "slope"):
        setattr(link, name, getattr(link, name) + np.roll(getattr(extra, name), SPU))
    link.dc += 6e-3
    eye = StatEye(link, sigma_n=1e-3, rj_s=0.0, offset_v=0.0, v_meta=0.0)
    want = 0.25 * (Q(17.0) + Q(5.0) + Q(-3.0) + Q(-15.0))
    assert math.exp(eye.log_ber0(SPU // 2)) == pytest.approx(want, rel=1e-6)


def test_height_at_a_phase_off_the_centre():
    # 40 grid points before a boundary the ramps give 0.9 A - 0.1 A = 0.8 A for a 1 followed by a
    # 0 and A for two 1s: the worse quarter of the patterns sets each edge
    amp, ramp, sigma = 10e-3, 100, 0.5e-3
    eye = StatEye(trapezoid_link(amp, ramp), sigma, rj_s=0.0, offset_v=0.0, v_meta=0.0)
    want = 2 * (0.8 * amp - norm.isf(4e-12) * sigma)
    assert eye.height_v(SPU - 40) == pytest.approx(want, abs=2e-4)
    assert eye.height_v() == pytest.approx(2 * (amp - norm.isf(2e-12) * sigma), abs=2e-4)


def test_width_on_linear_ramps():
    # |x| = 2 A |t| / ramp near a crossing: open at 1e-12 where |x| >= 7.034 sigma
    amp, ramp = 10e-3, 100
    eye = StatEye(trapezoid_link(amp, ramp), sigma_n=1e-3, rj_s=0.0, offset_v=0.0, v_meta=0.0)
    z = norm.isf(1e-12)
    shut = 2 * (z * 1e-3 / (2 * amp)) * ramp
    assert eye.width_ui() == pytest.approx((SPU - shut) / SPU, abs=2.5 / SPU)


def test_rj_narrows_the_eye():
    # on a linear ramp RJ adds (slope x sigma_t) to the noise in quadrature
    amp, ramp, rj = 10e-3, 100, 3e-12
    eye = StatEye(trapezoid_link(amp, ramp), 1e-3, rj_s=rj, offset_v=0.0, v_meta=0.0)
    slope = 2 * amp / (ramp * DT)
    sigma = math.hypot(1e-3, slope * rj)
    shut = 2 * (norm.isf(1e-12) * sigma / (2 * amp)) * ramp
    assert eye.width_ui() == pytest.approx((SPU - shut) / SPU, abs=2.5 / SPU)


def test_height_and_peak_distortion():
    link = trapezoid_link(20e-3, ramp=40, post=4e-3)
    eye = StatEye(link, sigma_n=1e-3, rj_s=0.0, offset_v=0.0, v_meta=0.0)
    z = norm.isf(1e-12)
    # inner eye 2 (h0 - h1) = 32 mV; the threshold may move until the worse of the four
    # (ones and zeros, each with +-h1) reaches 1e-12; near the edge two of them count
    h = eye.height_v()
    assert 2 * (16e-3 - z * 1e-3) - 1e-3 < h < 2 * (16e-3 - z * 1e-3) + 1e-3
    assert eye.pd_open_v(0.0) == pytest.approx(2 * (20e-3 - 4e-3), rel=1e-9)


def test_link_pad_pulse_matches_channel_bench_pulse():
    blocks = load(CASES / "model_blocks_synthetic.json")
    blocks["term"]["rdiff_ohm"] = [100.0] * 8
    fe = FrontEnd(blocks)
    link = Link(fe, "long", 3)
    t, v = chmod.pulse_response("long", t0=0.5e-9, t_stop=64e-9)
    mine_t = (np.arange(link.pad.size) - J0) * DT + 0.5e-9
    mine = np.interp(t, mine_t, 2 * link.pad)
    window = t < 20e-9
    assert np.max(np.abs(mine[window] - v[window])) < 0.01 * v.max()


def test_eye_on_bits_of_a_pulse_with_no_isi():
    from model.lane_eye import eye_on_bits
    from model.prbs import prbs7
    link = trapezoid_link(20e-3, ramp=40)
    bits = [0] * 20 + prbs7(60)
    width, height, delay = eye_on_bits(link, bits, 20, 80)
    assert abs(delay) < 2e-12
    assert height == pytest.approx(40.0, rel=1e-6)
    assert width >= 127 / 128


class _FakeEye:
    def __init__(self, height, log_min):
        self._h, self._height_min_log = height, log_min

    def height_v(self):
        return self._h


@pytest.mark.parametrize("heights, logs, want", [
    ([0.05, 0.07, 0.07, 0.06, 0.0, 0.0, 0.0, 0.0], [-60] * 8, 1),       # tie to the smaller code
    ([0.05, 0.06, 0.07, 0.0, 0.0, 0.0, 0.08, 0.02], [-60] * 8, 6),      # the largest wins
    ([0.0] * 8, [-5, -9, -7, -11, -3, -2, -1, -11], 3),                  # all shut: least BER
])
def test_code_choice_is_the_trainings_rule(heights, logs, want):
    from model.chain import ChannelModel
    cm = ChannelModel(load(CASES / "model_blocks_synthetic.json"), "short")
    cm._eyes = {c: _FakeEye(h, lg) for c, (h, lg) in enumerate(zip(heights, logs))}
    assert cm.choose_code()[0] == want
