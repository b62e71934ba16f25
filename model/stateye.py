# ------------------------------------------------------------------------------------------------
# model/stateye.py: statistical eye, bathtub and peak distortion
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
from scipy.special import gammaln, log_ndtr

from model.frontend import RJ_S
from model.link import DT, SPU, UI

LOG_TARGET = math.log(1e-12)
SMALL_V    = 0.05e-3        # cursors below this enter as Gaussian variance
BIN_V      = 0.02e-3        # lattice of the ISI distribution
RJ_SPAN    = 10             # RJ weights out to 10 sigma
LOG_HALF   = math.log(0.5)
Z_SKIP     = 12.0           # a bin whose z exceeds the smallest (or 0, if that is below) by this adds < e^-70


def logsumexp(a, axis=None, b=None):
    """log sum(b exp(a)), -inf for an empty or all -inf input."""
    a = np.asarray(a, dtype=float)
    if b is not None:
        with np.errstate(divide="ignore"):
            a = a + np.log(b)
    if a.size == 0:
        return -np.inf
    m = np.max(a, axis=axis, keepdims=True)
    m = np.where(np.isfinite(m), m, 0.0)
    with np.errstate(divide="ignore"):
        out = np.log(np.sum(np.exp(a - m), axis=axis, keepdims=True)) + m
    return np.squeeze(out, axis=axis) if axis is not None else float(out.reshape(-1)[0])


def log_perr(margin, sigma, v_meta):
    """log P(wrong decision) for a signed margin: Gaussian noise, and an input below v_meta
    (unresolved in time) wrong with probability 1/2: (Q((m + vm)/s) + Q((m - vm)/s)) / 2.
    Where v_meta is below 1e-4 sigma this is Q(m/s) to a part in 1e-6 at 7 sigma."""
    if np.all(v_meta < 1e-4 * np.asarray(sigma)):
        return log_ndtr(-margin / sigma)
    a = log_ndtr(-(margin + v_meta) / sigma)
    b = log_ndtr(-(margin - v_meta) / sigma)
    return np.logaddexp(a, b) + LOG_HALF


def rj_weights(rj_s):
    """Gaussian weights of the sampling instant on the grid DT, +-RJ_SPAN sigma."""
    if rj_s <= 0:
        return np.array([0]), np.array([1.0])
    j = np.arange(-math.ceil(RJ_SPAN * rj_s / DT), math.ceil(RJ_SPAN * rj_s / DT) + 1)
    w = np.exp(-0.5 * (j * DT / rj_s) ** 2)
    return j, w / w.sum()


def _middle(qs, lb):
    """Middle of the widest run of phases at or below 1e-12; where there is none, of the widest
    run within a tenth of a decade of the least BER."""
    ok = lb <= LOG_TARGET
    if not ok.any():
        ok = lb <= lb.min() + 0.1 * math.log(10)
    runs, start = [], None
    for i, flag in enumerate(np.append(ok, False)):
        if flag and start is None:
            start = i
        elif not flag and start is not None:
            runs.append((i - start, start, i - 1))
            start = None
    _, a, b = max(runs)
    return int(round((qs[a] + qs[b]) / 2))


class Isi:
    """The ISI of random data at one phase: a distribution on the lattice BIN_V x k, plus the
    variance of the small cursors and of each cursor's rounding remainder."""

    def __init__(self, cursors, main_index):
        c = np.delete(cursors, main_index)
        big = np.abs(c) >= SMALL_V
        k = np.rint(c[big] / BIN_V).astype(int)
        self.var = float(np.sum(c[~big] ** 2) + np.sum((c[big] - k * BIN_V) ** 2))
        self.main = float(cursors[main_index])
        # n cursors of one size k add k (2 B - n), B binomial: for small k one direct
        # convolution along each residue of the lattice modulo 2 k, else shift-adds in place
        # (unnormalised, scaled once at the end)
        sizes, counts = np.unique(np.abs(k[k != 0]), return_counts=True)
        half = int(np.sum(sizes * counts))
        a, b = np.zeros(2 * half + 1), np.zeros(2 * half + 1)
        a[half], lo, hi = 1.0, half, half + 1
        singles = 0
        for kk, n in zip(sizes.tolist(), counts.tolist()):
            step = 2 * kk
            if n > 1 and step <= 16:
                i = np.arange(n + 1)
                kern = np.exp(gammaln(n + 1) - gammaln(i + 1) - gammaln(n - i + 1) - n * math.log(2))
                b[lo - kk * n:hi + kk * n] = 0
                seg = a[lo:hi]
                for r in range(min(step, seg.size)):
                    conv = np.convolve(seg[r::step], kern)
                    b[lo - kk * n + r::step][:conv.size] = conv
                lo, hi = lo - kk * n, hi + kk * n
                a, b = b, a
            else:
                for _ in range(n):
                    b[lo - kk:hi + kk] = 0
                    b[lo - kk:hi - kk] += a[lo:hi]
                    b[lo + kk:hi + kk] += a[lo:hi]
                    lo, hi = lo - kk, hi + kk
                    a, b = b, a
                    singles += 1
                    if singles % 512 == 0:
                        a[lo:hi] *= 0.5 ** 512
        pmf = a * 0.5 ** (singles % 512)
        self.half = (pmf.size - 1) // 2
        self.pmf = pmf

    def values(self):
        return (np.arange(self.pmf.size) - self.half) * BIN_V


class StatEye:
    """BER of one link for random data, against the phase of the sampling instant.

    Phases are grid indices q: the sample of bit n is taken q DT after bit n's TX boundary. A
    bit b = +-1 reads as v = F(b h0 + isi) and errs when v + noise crosses the threshold thr0
    (the residual trim offset_v plus the threshold asked for), with the RJ averaged over the
    instant: BER(q) = sum_j w_j BER0(q + j).
    """

    def __init__(self, link, sigma_n, rj_s=RJ_S, offset_v=None, v_meta=None):
        self.link, self.fe = link, link.fe
        self.sigma_n, self.rj_s = float(sigma_n), float(rj_s)
        self.offset_v = self.fe.lsb / 2 if offset_v is None else float(offset_v)
        self.v_meta = self.fe.v_meta() if v_meta is None else float(v_meta)
        self.rj_j, self.rj_w = rj_weights(self.rj_s)
        self._isi = {}
        self._ber0 = {}
        self._centres = {}
        self._lb = {}

    # --- per phase ------------------------------------------------------------------------------

    def isi(self, q):
        if q not in self._isi:
            self._isi[q] = Isi(self.link.cursors(np.array([q]))[0], self.link.m_pre)
        return self._isi[q]

    def _log_err(self, main, isi, thr, sign):
        """log P(error) of bit sign (+1/-1) at threshold thr over the ISI distribution."""
        x = sign * main + isi.values()
        v = self.fe.compress(x)
        sig = np.sqrt(self.sigma_n ** 2 + self.fe.compress_slope(x) ** 2 * isi.var)
        z = sign * (v - thr) / sig
        keep = z < max(z.min(), 0.0) + Z_SKIP
        lp = np.log(isi.pmf[keep], where=isi.pmf[keep] > 0, out=np.full(keep.sum(), -np.inf))
        return float(logsumexp(lp + log_perr(sign * (v[keep] - thr), sig[keep], self.v_meta)))

    def log_ber0(self, q, thr=0.0):
        """log BER at phase q with no RJ, threshold thr + offset_v."""
        key = (q, thr)
        if key not in self._ber0:
            isi = self.isi(q)
            t = thr + self.offset_v
            self._ber0[key] = LOG_HALF + np.logaddexp(self._log_err(isi.main, isi, t, 1),
                                                      self._log_err(isi.main, isi, t, -1))
        return self._ber0[key]

    def log_ber(self, q, thr=0.0):
        """log BER at phase q (int or int array), RJ averaged."""
        qs = np.atleast_1d(np.asarray(q, dtype=int))
        cache = self._lb.setdefault(thr, {})
        missing = [p for p in qs.tolist() if p not in cache]
        if missing:
            lo, hi = min(missing), max(missing)
            lb0 = np.array([self.log_ber0(p, thr)
                            for p in range(lo + self.rj_j[0], hi + self.rj_j[-1] + 1)])
            win = np.lib.stride_tricks.sliding_window_view(lb0, self.rj_j.size)
            vals = logsumexp(win, axis=1, b=self.rj_w)
            cache.update(zip(range(lo, hi + 1), vals.tolist()))
        out = np.array([cache[p] for p in qs.tolist()])
        return out if np.ndim(q) else float(out[0])

    # --- eye centre, width, height ---------------------------------------------------------------

    def centre(self, fine=None):
        """Middle of the widest phase interval with BER <= 1e-12 within a UI of the pulse's
        peak (phase of the least BER when none). The first search steps BER0 by 8 grid points
        (linear in log between); fine=True searches again on every grid point around it, and
        from then on fine=None gives that centre."""
        if fine is None:
            fine = "fine" in self._centres
        key = "fine" if fine else "coarse"
        if key not in self._centres:
            if fine:
                self._centres[key] = self._fine_centre()
                return self._centres[key]
            qs = self.link.q_peak + np.arange(-SPU, SPU + 1)
            lb = self._log_ber_coarse(qs, 8)
            self._centres[key] = _middle(qs, lb)
        return self._centres[key]

    def keep_centre(self, q):
        """Take the fine centre that centre(fine=True) found on an equal eye elsewhere (the same
        link, noise and RJ in another process), so that it is not searched again."""
        self._centres["fine"] = int(q)

    def _fine_centre(self):
        """The coarse centre's open interval found again on every grid point."""
        c0 = self.centre(False)
        if self.log_ber(c0) > LOG_TARGET:
            qs = c0 + np.arange(-16, 17)
            return _middle(qs, self.log_ber(qs))
        before, after = self._open_reach(c0)
        return int(round((c0 - before + c0 + after) / 2))

    def _open_reach(self, c):
        """How far the BER stays at or below 1e-12 before and after an open phase c, grid
        points: each edge bisected between c (open) and a UI away (shut)."""
        reach = []
        for step in (-1, 1):
            lo, hi = 0, SPU
            while hi - lo > 1:
                mid = (lo + hi) // 2
                if self.log_ber(c + step * mid) <= LOG_TARGET:
                    lo = mid
                else:
                    hi = mid
            reach.append(lo)
        return tuple(reach)

    def _log_ber_coarse(self, qs, coarse):
        """RJ-averaged log BER from BER0 on every coarse-th grid point, linear in log between."""
        lo, hi = qs[0] + self.rj_j[0] - coarse, qs[-1] + self.rj_j[-1] + coarse
        grid = np.arange(lo - (lo % coarse), hi + coarse, coarse)
        lb0 = np.array([self.log_ber0(int(p)) for p in grid])
        vals = np.interp(qs[:, None] + self.rj_j[None, :], grid, lb0)
        return logsumexp(vals, axis=1, b=self.rj_w)

    def width_ui(self):
        """Width of the phase interval around the centre with BER <= 1e-12, UI."""
        c = self.centre()
        if self.log_ber(c) > LOG_TARGET:
            return 0.0
        before, after = self._open_reach(c)
        return (before + after + 1) / SPU

    def mixture(self, q, sign):
        """The RJ-weighted distribution of the linear value of a bit `sign` at phase q:
        (values, pmf, largest variance of the small cursors)."""
        parts, var = [], 0.0
        for j, w in zip(self.rj_j[::2], 2 * self.rj_w[::2]):
            isi = self.isi(int(q + j))
            k0 = int(round(sign * isi.main / BIN_V)) - isi.half
            parts.append((k0, w * isi.pmf))
            var = max(var, isi.var)
        lo = min(k for k, _ in parts)
        hi = max(k + p.size for k, p in parts)
        pmf = np.zeros(hi - lo)
        for k, p in parts:
            pmf[k - lo:k - lo + p.size] += p
        return (np.arange(hi - lo) + lo) * BIN_V, pmf, var

    def height_v(self, q=None):
        """Vertical opening at 1e-12 at grid phase q (default: the centre): the span of
        thresholds at which the RJ-averaged BER stays at or below 1e-12 (0 when shut)."""
        c = self.centre() if q is None else int(q)
        mix = [self.mixture(c, s) for s in (1, -1)]
        prepared = []
        for (x, pmf, var), s in zip(mix, (1, -1)):
            nz = pmf > 0
            x, pmf = x[nz], pmf[nz]
            v = self.fe.compress(x)
            sig = np.sqrt(self.sigma_n ** 2 + self.fe.compress_slope(x) ** 2 * var)
            prepared.append((s, v, np.log(pmf), sig))

        def log_ber(thr):
            parts = []
            for s, v, lp, sig in prepared:
                z = s * (v - thr) / sig
                keep = z < max(z.min(), 0.0) + Z_SKIP
                parts.append(logsumexp(lp[keep] + log_perr(s * (v[keep] - thr), sig[keep],
                                                           self.v_meta)))
            return LOG_HALF + np.logaddexp(*parts)

        top = float(prepared[0][1].max())
        bottom = float(prepared[1][1].min())
        grid = np.linspace(bottom, top, 121)
        lb = np.array([log_ber(t) for t in grid])
        best = int(np.argmin(lb))
        if lb[best] > LOG_TARGET:
            self._height_min_log = float(lb[best])
            return 0.0
        self._height_min_log = float(lb[best])

        def edge(a, b):       # a open, b closed
            for _ in range(30):
                m = 0.5 * (a + b)
                if log_ber(m) <= LOG_TARGET:
                    a = m
                else:
                    b = m
            return a
        hi = edge(grid[best], top + 10 * self.sigma_n)
        lo = edge(grid[best], bottom - 10 * self.sigma_n)
        return hi - lo

    # --- bathtub and peak distortion ------------------------------------------------------------

    def bathtub(self, span_ui=0.75, step=4):
        """(offset from the centre in UI, log10 BER) over +-span_ui, every `step` grid points."""
        c = self.centre()
        n = int(span_ui * SPU)
        q = c + np.arange(-n, n + 1, step)
        return (q - c) / SPU, self.log_ber(q) / math.log(10)

    def log_ber_offset(self, offset_ui):
        """log BER of reading a bit at offset_ui UI from the eye centre; beyond +-1 UI the
        sample reads a neighbouring bit, at 1/2."""
        if abs(offset_ui) > 1.0:
            return LOG_HALF
        return self.log_ber(self.centre() + int(round(offset_ui * SPU)))

    def pd_open_v(self, offset_s):
        """Noiseless worst-case opening at offset_s from the centre: the lowest 1 less the
        highest 0 over every pattern (F applied)."""
        q = self.centre() + int(round(offset_s / DT))
        c = self.link.cursors(np.array([q]))[0]
        h0 = c[self.link.m_pre]
        isi = np.sum(np.abs(c)) - abs(h0)
        return float(self.fe.compress(h0 - isi) - self.fe.compress(-h0 + isi))

    def pd_margin_v(self, q):
        """Noiseless worst-case margin of a lone sample at phase q: min over bits of v x sign."""
        c = self.link.cursors(np.array([q]))[0]
        h0 = c[self.link.m_pre]
        isi = np.sum(np.abs(c)) - abs(h0)
        return float(min(self.fe.compress(h0 - isi), -self.fe.compress(-h0 + isi)))
