# ================================================================================================
# test_trim.py: bench trim's threshold reads from its ramp
# ================================================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import trim  # noqa: E402


def ramp(threshold, memory, t_ramp=100e-9, span=64e-9, amp=12e-3):
    """A ramp from -amp to +amp and back, and one sampler's q deciding each ns with a memory."""
    t = np.arange(0, t_ramp + 2 * span + 40e-9, 10e-12)
    vin = np.where(t < t_ramp, 0.0,
                   np.where(t < t_ramp + span, -amp + 2 * amp * (t - t_ramp) / span,
                            np.where(t < t_ramp + span + 8e-9, amp,
                                     amp - 2 * amp * (t - t_ramp - span - 8e-9) / span)))
    q = np.zeros_like(t, dtype=bool)
    state = False
    for k in range(0, len(t), 100):                 # a decision each ns, q 0.4 ns later
        state = vin[k] > threshold + (-memory if state else memory)
        q[k + 40:] = state
    return t, vin, q, t_ramp, t_ramp + span + 8e-9


def test_mean_of_up_and_down_is_the_threshold():
    t, vin, q, t0, top = ramp(2.0e-3, 1.2e-3)
    (up, down), = trim.ramp_thresholds(t, vin, [q], t0, top)
    assert abs((up + down) / 2 - 2.0e-3) < 0.4e-3
    assert abs((up - down) / 2 - 1.2e-3) < 0.4e-3


def test_threshold_beyond_the_ramp_gives_none():
    t, vin, q, t0, top = ramp(15e-3, 0.0)
    assert trim.ramp_thresholds(t, vin, [q], t0, top) == [None]


def test_edge_after_needs_the_other_level_first():
    t = np.linspace(0, 10, 101)
    q = (t > 3) & (t < 7)
    assert trim.edge_after(t, q, 1, True) == t[31]
    assert trim.edge_after(t, q, 4, False) == t[70]
    assert trim.edge_after(t, q, 8, True) is None
