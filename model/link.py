# ------------------------------------------------------------------------------------------------
# model/link.py: pulse response from the TX to the sampler
# ------------------------------------------------------------------------------------------------
import numpy as np

from model import channel as chmod

UI      = chmod.UI
SPU     = 512                   # grid points a UI: steps of UI/128 are 4 points
DT      = UI / SPU              # 0.977 ps
N_FFT   = 256 * SPU             # 128 ns window: the long channel's skin tail lasts
J0      = 4 * SPU               # the TX pulse starts 2 ns into the window
EARLY   = 0.9                   # the front arrives after this share of the lossless flight


class Link:
    """One channel and CTLE code: the response at the sampler input to one TX symbol.

    A symbol s = +1 or -1 puts s x SWING/2 on a matched load (0 for electrical idle), so a line
    of symbols gives v_lin(t) = sum_k s_k h(t - k UI), then v = F(v_lin) (front end's DC curve).
    raw: h at the CTLE output. sampled: h through the sampler's aperture. slope: d sampled/dt.
    Arrays are on the grid DT, index J0 + q for a time q DT after the symbol's TX boundary.
    dc: the sum of h over all time (H(0) x SWING); the part beyond the window, which only a
    steady line such as the idle adds up, is dc less the window's sum (tail()).
    """

    def __init__(self, fe, channel, code, tc=None):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < 8):
            raise ValueError(f"CTLE code must be 0..7, not {code!r}")
        self.fe, self.channel, self.code = fe, channel, int(code)
        self.tc = fe.best_tc if tc is None else int(tc)
        ln = chmod.line(channel)

        # TX trapezoid through the link, the CTLE and the aperture
        t = np.arange(N_FFT) * DT
        tx = chmod.trapezoid(t, J0 * DT, UI, chmod.EDGE, 2 * chmod.SWING)
        f = np.fft.rfftfreq(N_FFT, DT)
        h_link = chmod.transfer(ln, f, z_load=fe.rdiff[self.tc] / 2)
        h_link[f > 40e9] = 0
        spec = np.fft.rfft(tx) * h_link * fe.ctle(self.code, f) / 2
        ap = fe.aperture(f)
        self.raw = np.fft.irfft(spec, N_FFT)
        self.sampled = np.fft.irfft(spec * ap, N_FFT)
        self.slope = np.fft.irfft(spec * ap * 2j * np.pi * f, N_FFT)
        self.pad = np.fft.irfft(np.fft.rfft(tx) * h_link / 2, N_FFT)
        # Nothing arrives before the line's front (less the aperture's reach): what the FFT wraps
        # there from beyond the window is cleared.
        clean = J0 + int((EARLY * ln.flight - 4 * fe.ap_sigma) / DT)
        for arr in (self.raw, self.sampled, self.slope, self.pad):
            arr[:clean] = 0
        self.dc = float(chmod.SWING * (h_link[0] * fe.ctle(self.code, [0.0])[0]).real)

        self.q_peak = int(np.argmax(self.sampled)) - J0
        # cursors reach from the window's start to its end around any phase used
        self.m_pre = (J0 + self.q_peak + 2 * SPU) // SPU + 1
        self.m_post = N_FFT // SPU

    # --- cursors --------------------------------------------------------------------------------

    def at(self, q, which="sampled"):
        """The response at times q DT after a symbol's TX boundary (q: int array); 0 outside."""
        arr = getattr(self, which)
        idx = J0 + np.asarray(q)
        ok = (idx >= 0) & (idx < N_FFT)
        return np.where(ok, arr[np.clip(idx, 0, N_FFT - 1)], 0.0)

    def cursors(self, q, which="sampled"):
        """Matrix [phase, m] of h(q DT + m UI), m = -m_pre .. m_post: the value that symbol n - m
        adds to a sample taken q DT after symbol n's boundary. Column m_pre is the main cursor."""
        m = np.arange(-self.m_pre, self.m_post + 1)
        return self.at(np.asarray(q)[..., None] + SPU * m, which)

    def tail(self, q):
        """Sum of the sampled h beyond the window at phases q: what a steady symbol further back
        than the window adds (dc less the window's sum over m)."""
        return self.dc - self.cursors(q).sum(axis=-1)

    # --- waveforms ------------------------------------------------------------------------------

    def waveform(self, symbols, tail_ui=8):
        """(t, v) at the sampler input (no aperture) for symbols sent from t = 0 in steps of UI,
        the line steady at the first symbol before; v = F(v_lin)."""
        # scipy.signal takes 1.5 s to import, and only the lane's eye needs it
        from scipy.signal import fftconvolve

        s = np.asarray(symbols, dtype=float)
        pre = self.m_post
        line = np.concatenate([np.full(pre, s[0]), s, np.full(tail_ui, s[-1])])
        train = np.zeros(line.size * SPU)
        train[::SPU] = line
        v = fftconvolve(train, self.raw)
        start = pre * SPU + J0
        n = (s.size + tail_ui) * SPU
        t = np.arange(n) * DT
        beyond = s[0] * (self.dc - self.raw.sum() / SPU)
        return t, self.fe.compress(v[start:start + n] + beyond)
