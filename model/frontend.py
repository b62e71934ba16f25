# ------------------------------------------------------------------------------------------------
# model/frontend.py: block parameters at one corner, checked
# ------------------------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
from scipy.special import ndtri

CODES         = 8
NOISE_FLOOR_V = 1e-3        # the specification's noise at the sampler input
RJ_S          = 3e-12       # the specification's random jitter, rms
T_CLK         = 1e-9        # a sampler's own clock period
DESER_NEED_S  = 200e-12     # deser flop setup at slow (about 100 ps) plus clock skew and margin
V_META_REF    = 10e-3       # V, the input at which t(10 mV) is measured
Z_10_90       = 2 * ndtri(0.9)   # 10-90 % width of a unit Gaussian


def _get(d, path):
    node = d
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ValueError(f"blocks: {path} is missing")
        node = node[key]
    return node


def _number(d, path, positive=False):
    x = _get(d, path)
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"blocks: {path} is not a finite number ({x!r})")
    if positive and x <= 0:
        raise ValueError(f"blocks: {path} must be > 0 ({x!r})")
    return float(x)


def _array(d, path, n=None):
    x = _get(d, path)
    if isinstance(x, (str, bytes, dict)) or x is None:
        raise ValueError(f"blocks: {path} is not a list of numbers")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"blocks: {path} is not a list of numbers") from None
    if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"blocks: {path} is not a finite 1-D list")
    if n is not None and a.size != n:
        raise ValueError(f"blocks: {path} has {a.size} values, expected {n}")
    return a


def _per_code(d, path, n=None):
    node = _get(d, path)
    if not isinstance(node, dict):
        raise ValueError(f"blocks: {path} is not a dict of codes")
    if n is None:
        return np.array([_number(d, f"{path}.{c}") for c in range(CODES)])
    return np.array([_array(d, f"{path}.{c}", n) for c in range(CODES)])


def load(path):
    """The blocks dict from a blocks.json file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no blocks file at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"blocks file {path} is not JSON: {err}") from None


class FrontEnd:
    """Termination, CTLE, noise and sampler of one corner, from bench/blocks.py's dict."""

    def __init__(self, blocks):
        if not isinstance(blocks, dict):
            raise ValueError("blocks: a dict is needed")
        b = blocks
        self.corner = str(_get(b, "corner"))

        # termination
        self.rdiff = _array(b, "term.rdiff_ohm", CODES)
        if np.any(self.rdiff <= 0):
            raise ValueError("blocks: term.rdiff_ohm must be > 0")
        best = _get(b, "term.best_code")
        if isinstance(best, bool) or not isinstance(best, int) or not 0 <= best < CODES:
            raise ValueError(f"blocks: term.best_code is not a code 0..7 ({best!r})")
        self.best_tc = best

        # CTLE small signal
        self.freq = _array(b, "ctle.freq_hz")
        if self.freq.size < 8 or self.freq[0] <= 0 or np.any(np.diff(self.freq) <= 0):
            raise ValueError("blocks: ctle.freq_hz must rise from above 0 Hz, 8 points or more")
        n = self.freq.size
        self.h = _per_code(b, "ctle.h_re", n) + 1j * _per_code(b, "ctle.h_im", n)
        if np.any(np.abs(self.h[:, 0]) == 0):
            raise ValueError("blocks: ctle H is zero at its lowest frequency")

        # CTLE DC transfer at code 0, pad CM 0.8 V
        self.dc_vid = _array(b, "ctle.dc_vid_v")
        self.dc_vod = _array(b, "ctle.dc_vod_v", self.dc_vid.size)
        if self.dc_vid.size < 5 or np.any(np.diff(self.dc_vid) <= 0) or np.any(np.diff(self.dc_vod) <= 0):
            raise ValueError("blocks: the CTLE's DC curve must rise with its input, 5 points or more")
        if not self.dc_vid[0] < 0 < self.dc_vid[-1]:
            raise ValueError("blocks: the CTLE's DC curve must span 0 V")
        self._slope_x, self._slope_y = self._slope_points()
        self.g0 = float(np.interp(0.0, self._slope_x, self._slope_y))

        # noise
        self.noise_out = _per_code(b, "noise.out_rms_v")
        if np.any(self.noise_out < 0):
            raise ValueError("blocks: noise.out_rms_v must be >= 0")
        node = _get(b, "noise.in_rms_v")
        self.noise_in = (_per_code(b, "noise.in_rms_v") if isinstance(node, dict)
                         else np.full(CODES, _number(b, "noise.in_rms_v")))

        # sampler
        self.clk_delay = _number(b, "sampler.clk_delay_s")
        self.ap10, self.ap50, self.ap90 = (_number(b, f"sampler.aperture_s.{k}") for k in ("10", "50", "90"))
        if not self.ap10 < self.ap50 < self.ap90:
            raise ValueError("blocks: sampler.aperture_s must rise 10 < 50 < 90")
        self.ap_sigma = (self.ap90 - self.ap10) / Z_10_90
        self.ctq_1mv = _number(b, "sampler.clk_to_q_s.1e-3", positive=True)
        self.ctq_10mv = _number(b, "sampler.clk_to_q_s.1e-2", positive=True)
        self.tau = _number(b, "sampler.tau_regen_s", positive=True)
        self.lsb = _number(b, "sampler.lsb_v", positive=True)
        self.thr0 = _number(b, "sampler.thr0_v")

    def _slope_points(self):
        x, y = self.dc_vid, self.dc_vod
        xm = 0.5 * (x[1:] + x[:-1])
        return xm, np.diff(y) / np.diff(x)

    # --- CTLE -----------------------------------------------------------------------------------

    def ctle(self, code, f):
        """H(f) at code: |H| and unwrapped phase linear in f between the measured points; below
        the first point |H| is held and the phase falls linearly to 0 at DC; above the last
        point (40 GHz) H = 0, as model/channel.py's pulse drops its spectrum there."""
        f = np.asarray(f, dtype=float)
        h = self.h[code]
        mag, ph = np.abs(h), np.unwrap(np.angle(h))
        if h[0].real < 0:
            raise ValueError(f"blocks: CTLE code {code} inverts at its lowest frequency")
        fq = np.concatenate([[0.0], self.freq])
        m = np.interp(f, fq, np.concatenate([[mag[0]], mag]))
        p = np.interp(f, fq, np.concatenate([[0.0], ph]))
        out = m * np.exp(1j * p)
        out[f > self.freq[-1]] = 0
        return out

    # --- compression: v = F(v_lin), the DC curve re-scaled by the DC gain ----------------------

    def compress(self, x):
        return np.interp(np.asarray(x, dtype=float) / self.g0, self.dc_vid, self.dc_vod)

    def compress_slope(self, x):
        return np.interp(np.asarray(x, dtype=float) / self.g0, self._slope_x, self._slope_y) / self.g0

    # --- noise and the sampler ------------------------------------------------------------------

    def noise(self, code):
        """(sigma used at the sampler input, the front end's own at that code)."""
        fe = float(self.noise_out[code])
        return max(NOISE_FLOOR_V, fe), fe

    def aperture(self, f):
        """The sampler's time weighting as a filter: a Gaussian of the measured 10-90 % width
        centred on its 50 % point (that point's delay is left to the clock's timing)."""
        return np.exp(-0.5 * (2 * np.pi * np.asarray(f, dtype=float) * self.ap_sigma) ** 2)

    def v_meta(self):
        """Input below which the sampler has not resolved in time: an error with probability
        1/2. t_avail = T_CLK - DESER_NEED_S."""
        t_avail = T_CLK - DESER_NEED_S
        return V_META_REF * math.exp(-(t_avail - self.ctq_10mv) / self.tau)

    def threshold(self, trim_code, offset_v=0.0):
        """Sampler threshold for a signed trim code (sign bit 0 raises it by magnitude x LSB)."""
        sign = -1.0 if (trim_code >> 6) & 1 else 1.0
        return self.thr0 + offset_v + sign * (trim_code & 0x3F) * self.lsb
