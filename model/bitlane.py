# ------------------------------------------------------------------------------------------------
# model/bitlane.py: bit-level lane with seeded noise, for the logic's benches
# ------------------------------------------------------------------------------------------------
import numpy as np

from model import rtl
from model.chain import ChannelModel
from model.frontend import RJ_S
from model.link import DT, SPU

NS        = rtl.NS
LATENCY   = 2                # cycles from a symbol's cycle to the d that carries its samples
RJ_CLIP   = 6                # RJ draws are clipped at 6 sigma (the grid's table reaches that far)


class BitLane:
    """The lane from TX symbols to d[15:0], one ck250 cycle (8 UI) a call.

    The even samples sit phase_ui UI after the eye centre of centre_code (default: the code the
    model chooses for this channel), the odd ones half a UI later. Sample k of frame f reads the
    symbol 8 f + k; the samples of the symbols given in call c come out in call c + LATENCY
    (through the capture map: even sample k to d[EVEN_SRC[k]], odd to d[ODD_SRC[k]]; a source
    of 16 or more is the previous cycle's d, so that sample comes out one call earlier).
    """

    def __init__(self, blocks, channel, phase_ui, seed, offsets_v=(0, 0, 0, 0), noise_v=None,
                 rj_s=RJ_S, tc=None, centre_code=None, pkg=rtl.PKG):
        if isinstance(blocks, ChannelModel):
            self.model = blocks
        else:
            self.model = ChannelModel(blocks, channel, tc)
        self.fe = self.model.fe
        if len(offsets_v) != 4:
            raise ValueError("offsets_v needs one value for each of the four samplers")
        self.offsets = [float(x) for x in offsets_v]
        self.noise_v, self.rj_s = noise_v, float(rj_s)
        self.rng = np.random.default_rng(seed)
        self.even_src, self.odd_src = rtl.capture_map(pkg)

        if centre_code is None:
            centre_code, _ = self.model.choose_code()
        q_ref = self.model.eye(centre_code).centre(fine=True)
        self.q_even = q_ref + int(round(phase_ui * SPU))
        self.q_odd = self.q_even + SPU // 2
        self.span = int(np.ceil(RJ_CLIP * self.rj_s / DT)) + 1
        self._tables = {}

        # history of TX symbols, oldest first; the line idles electrically before the first call
        link0 = self.model.link(0)
        self.n_hist = link0.m_post + link0.m_pre + 3 * NS
        self.hist = np.zeros(self.n_hist)
        self.n_sent = 0
        self.frames = {}
        self.calls = 0

    def _table(self, code):
        """Cursor rows of the code at the even and odd phases, +- span grid points around each."""
        if code not in self._tables:
            link = self.model.link(code)
            j = np.arange(-self.span, self.span + 1)
            self._tables[code] = (link, link.cursors(self.q_even + j), link.cursors(self.q_odd + j))
        return self._tables[code]

    def _sample_frame(self, f, code, thresholds):
        """Even and odd decisions of frame f (8 each)."""
        link, tab_e, tab_o = self._table(code)
        m = np.arange(-link.m_pre, link.m_post + 1)
        n = NS * f + np.arange(NS)
        # symbol n - m for each sample, from the history (its oldest entry is n_sent - n_hist)
        idx = (n[:, None] - m[None, :]) - (self.n_sent - self.n_hist)
        if idx.max() >= self.n_hist:
            raise RuntimeError("BitLane: a sample needs symbols not sent yet")
        sym = np.where(idx >= 0, self.hist[np.clip(idx, 0, self.n_hist - 1)], self.hist[0])
        sigma = self.noise_v if self.noise_v is not None else self.fe.noise(code)[0]
        out = []
        for path, tab in ((0, tab_e), (1, tab_o)):
            tau = np.clip(self.rng.standard_normal(NS) * self.rj_s / DT, -self.span + 1, self.span - 1)
            lo = np.floor(tau).astype(int)
            frac = tau - lo
            rows = (1 - frac)[:, None] * tab[lo + self.span] + frac[:, None] * tab[lo + self.span + 1]
            x = np.sum(rows * sym, axis=1)
            v = self.fe.compress(x) + self.rng.standard_normal(NS) * sigma
            thr = thresholds[path]
            bit = (v - thr > 0).astype(int)
            meta = np.abs(v - thr) < self.fe.v_meta()
            if meta.any():
                bit[meta] = self.rng.integers(0, 2, int(meta.sum()))
            out.append(bit)
        return out

    def cycle(self, symbols, cb, tr):
        """One ck250 cycle: the 8 TX symbols in line order (+1, -1, or 0 for electrical idle),
        the CTLE code on the pins, the 28-bit trim bus. Returns d[15:0] for this cycle."""
        sym = np.asarray(symbols)
        if sym.shape != (NS,) or not np.all(np.isin(sym, (-1, 0, 1))):
            raise ValueError("symbols: 8 values, each +1, -1 or 0")
        if not (isinstance(cb, (int, np.integer)) and 0 <= cb < 8):
            raise ValueError(f"cb must be a 3-bit code, not {cb!r}")
        if not (isinstance(tr, (int, np.integer)) and 0 <= tr < 1 << 28):
            raise ValueError("tr must be a 28-bit int")
        self.hist = np.concatenate([self.hist[NS:], sym.astype(float)])
        self.n_sent += NS

        # each d bit's sampler: d[4 i + j] comes from sampler i
        thr = [self.fe.threshold((tr >> (7 * i)) & 0x7F, self.offsets[i]) for i in range(4)]
        c = self.calls
        for f in (c - LATENCY, c - LATENCY + 1):
            if f >= 0 and f not in self.frames:
                need_src16 = f == c - LATENCY + 1
                if need_src16 and all(s < 16 for s in self.even_src + self.odd_src):
                    continue
                self.frames[f] = self._decide(f, int(cb), thr)
        d = 0
        for src_list, path in ((self.even_src, 0), (self.odd_src, 1)):
            for k, src in enumerate(src_list):
                f = c - LATENCY if src < 16 else c - LATENCY + 1
                if f in self.frames:
                    d |= int(self.frames[f][path][k]) << (src % 16)
        self.frames.pop(c - LATENCY - 1, None)
        self.calls += 1
        return d

    def _decide(self, f, code, thr):
        """Frame f's decisions, each against the threshold of the sampler its d bit comes from."""
        thr_e = np.array([thr[(s % 16) // 4] for s in self.even_src])
        thr_o = np.array([thr[(s % 16) // 4] for s in self.odd_src])
        return self._sample_frame(f, code, (thr_e, thr_o))
