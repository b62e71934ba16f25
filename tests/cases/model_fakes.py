# ------------------------------------------------------------------------------------------------
# tests/cases/model_fakes.py: ideal front end and pulses with known answers
# ------------------------------------------------------------------------------------------------
import numpy as np

from model.link import DT, J0, N_FFT, SPU, Link


class LinearFrontEnd:
    """No compression, a fixed noise, no unresolved band."""

    def __init__(self, sigma=1e-3, lsb=2.5e-3):
        self.sigma, self.lsb = sigma, lsb
        self.best_tc = 0

    def compress(self, x):
        return np.asarray(x, dtype=float)

    def compress_slope(self, x):
        return np.ones_like(np.asarray(x, dtype=float))

    def v_meta(self):
        return 0.0

    def noise(self, code):
        return self.sigma, self.sigma


def trapezoid_link(amplitude, ramp, post=0.0, fe=None):
    """A Link whose sampled response to one symbol is a trapezoid of 50 % width one UI, linear
    edges `ramp` grid points long centred on the bit boundaries (q = 0 and q = SPU), and an
    optional second trapezoid `post` one UI later (a two-tap pulse). No ISI when post = 0: the
    symbols' trapezoids add up to linear ramps through 0 at each boundary."""
    q = np.arange(N_FFT) - J0

    def trap(q0):
        rise = np.clip((q - q0 + ramp / 2) / ramp, 0, 1)
        fall = np.clip((q - q0 - SPU + ramp / 2) / ramp, 0, 1)
        return rise - fall

    def dtrap(q0):
        up = ((q - q0 + ramp / 2 >= 0) & (q - q0 + ramp / 2 < ramp)).astype(float)
        down = ((q - q0 - SPU + ramp / 2 >= 0) & (q - q0 - SPU + ramp / 2 < ramp)).astype(float)
        return (up - down) / (ramp * DT)

    link = Link.__new__(Link)
    link.fe = fe or LinearFrontEnd()
    link.channel, link.code, link.tc = "ideal", 0, 0
    link.sampled = amplitude * trap(0) + post * trap(SPU)
    link.raw = link.sampled.copy()
    link.pad = link.sampled.copy()
    link.slope = amplitude * dtrap(0) + post * dtrap(SPU)
    link.dc = amplitude + post
    link.q_peak = SPU // 2
    link.m_pre = (J0 + link.q_peak + 2 * SPU) // SPU + 1
    link.m_post = N_FFT // SPU
    return link
