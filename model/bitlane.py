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
SYMBOLS   = {-1, 0, 1}


class BitLane:
    """The lane from TX symbols to d[15:0], one ck250 cycle (8 UI) a call.

    The even samples sit phase_ui UI after the eye centre of centre_code (default: the code the
    model chooses for this channel), the odd ones half a UI later. Sample k of frame f reads the
    symbol 8 f + k; the samples of the symbols given in call c come out in call c + LATENCY
    (through the capture map: even sample k to d[EVEN_SRC[k]], odd to d[ODD_SRC[k]]; a source
    of 16 or more is the previous cycle's d, so that sample comes out one call earlier).
    Each call decides one frame. It draws the even path's 8 RJ instants and 8 noise values, then
    the odd path's, then a coin for each sample inside the metastable band.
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
        self.v_meta = self.fe.v_meta()

        # capture map: each sample's sampler, and its weight in this cycle's d or the next's
        self.even_src, self.odd_src = rtl.capture_map(pkg)
        src = np.array(self.even_src + self.odd_src)
        self.sampler = (src % 16) // 4
        self.weights = np.stack([np.where(src < 16, 1 << (src % 16), 0),
                                 np.where(src >= 16, 1 << (src % 16), 0)], axis=1)
        # a call decides the first frame it reads: LATENCY calls back, one less for a source >= 16
        self.ahead = LATENCY - int(np.any(src >= 16))

        if centre_code is None:
            centre_code, _ = self.model.choose_code()
        q_ref = self.model.eye(centre_code).centre(fine=True)
        self.q_even = q_ref + int(round(phase_ui * SPU))
        self.q_odd = self.q_even + SPU // 2
        self.span = int(np.ceil(RJ_CLIP * self.rj_s / DT)) + 1
        self.reach = float(self.span - 1)                      # RJ clip, grid points
        shifts = 2 * self.span + 1
        # each sample's sum at shift 0 in the flat sums [k, path, shift], as [path, k]
        self.at0 = np.arange(2)[:, None] * shifts + np.arange(NS) * 2 * shifts + self.span
        self._tables = {}
        self._thr = (None, None)

        # history of TX symbols, oldest first; the line idles electrically before the first call
        self.n_hist = self.model.link(centre_code).m_post + (LATENCY + 1) * NS
        self.hist = np.zeros(self.n_hist)
        self.frames = {}
        self.calls = 0

    # --- cursors and thresholds -----------------------------------------------------------------

    def _table(self, code):
        """The code's cursors h(q DT + m UI) at both paths' phases q, +- span grid points around
        each (array [m, path x shift]), and the history index of symbol n - m for each sample k
        of the frame a call decides (array [k, m])."""
        if code not in self._tables:
            link = self.model.link(code)
            j = np.arange(-self.span, self.span + 1)
            rows = np.concatenate([link.cursors(self.q_even + j), link.cursors(self.q_odd + j)])
            # Sample k of frame f reads symbol 8 f + k - m. The call deciding frame f has sent
            # 8 (f + ahead + 1) symbols, and the history's oldest is the n_hist-th last of them.
            m = np.arange(-link.m_pre, link.m_post + 1)
            index = np.arange(NS)[:, None] - m[None, :] + self.n_hist - NS * (self.ahead + 1)
            if index.max() >= self.n_hist:
                raise RuntimeError("BitLane: a sample needs symbols not sent yet")
            self._tables[code] = (np.ascontiguousarray(rows.T), index)
        return self._tables[code]

    def _thresholds(self, tr):
        """Threshold of each sample's sampler ([path, k]) at the trim codes on tr."""
        key = (tr, *self.offsets)
        if self._thr[0] != key:
            thr = [self.fe.threshold((tr >> (7 * i)) & 0x7F, self.offsets[i]) for i in range(4)]
            self._thr = (key, np.array(thr)[self.sampler].reshape(2, NS))
        return self._thr[1]

    # --- one cycle ------------------------------------------------------------------------------

    def cycle(self, symbols, cb, tr):
        """One ck250 cycle: the 8 TX symbols in line order (+1, -1, or 0 for electrical idle),
        the CTLE code on the pins, the 28-bit trim bus. Returns d[15:0] for this cycle."""
        sym = np.asarray(symbols)
        if sym.shape != (NS,) or not set(sym.tolist()) <= SYMBOLS:
            raise ValueError("symbols: 8 values, each +1, -1 or 0")
        if not (isinstance(cb, (int, np.integer)) and 0 <= cb < 8):
            raise ValueError(f"cb must be a 3-bit code, not {cb!r}")
        if not (isinstance(tr, (int, np.integer)) and 0 <= tr < 1 << 28):
            raise ValueError("tr must be a 28-bit int")
        self.hist[:-NS] = self.hist[NS:]
        self.hist[-NS:] = sym

        # frame f's words: its bits in d of call f + LATENCY, and in d of the call before
        c = self.calls
        if c >= self.ahead:
            self.frames[c - self.ahead] = (self._decide(int(cb), int(tr)) @ self.weights).tolist()
        d = self.frames.pop(c - LATENCY, (0, 0))[0] + self.frames.get(c - LATENCY + 1, (0, 0))[1]
        self.calls += 1
        return d

    def _decide(self, code, tr):
        """The decisions of the frame this call decides: even samples 0-7, then odd 0-7."""
        columns, index = self._table(code)
        sigma = self.noise_v if self.noise_v is not None else self.fe.noise(code)[0]

        # cursor sums of each sample at every grid shift of both phases
        sums = (self.hist[index] @ columns).ravel()

        # RJ: each sample's instant tau grid points late, its sum interpolated between grid points
        z = self.rng.standard_normal(4 * NS).reshape(2, 2, NS)      # [path, RJ or noise, k]
        tau = (z[:, 0] * (self.rj_s / DT)).clip(-self.reach, self.reach)
        lo = np.floor(tau)
        frac = tau - lo
        at = self.at0 + lo.astype(int)
        x = (1 - frac) * sums[at] + frac * sums[at + 1]

        # compression, noise, the sampler's threshold and metastable band
        margin = self.fe.compress(x) + z[:, 1] * sigma - self._thresholds(tr)
        bits = margin > 0
        meta = np.abs(margin) < self.v_meta
        n_meta = np.count_nonzero(meta)
        if n_meta:
            bits[meta] = self.rng.integers(0, 2, n_meta)
        return bits.ravel()
