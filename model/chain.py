# ------------------------------------------------------------------------------------------------
# model/chain.py: one channel's links and eyes, and the code choice
# ------------------------------------------------------------------------------------------------
from model.burst import BurstScan, Samples
from model.frontend import CODES, RJ_S, FrontEnd
from model.link import Link
from model.stateye import StatEye

TIE_V = 1e-6                # openings closer than this tie (the smaller code wins)


class ChannelModel:
    """The front end on one channel: a Link and a StatEye for each CTLE code, made on demand."""

    def __init__(self, blocks, channel, tc=None, rj_s=RJ_S, offset_v=None):
        self.fe = blocks if isinstance(blocks, FrontEnd) else FrontEnd(blocks)
        self.channel, self.tc = channel, tc
        self.rj_s, self.offset_v = rj_s, offset_v
        self._links, self._eyes = {}, {}
        self._choice = None

    def link(self, code):
        if code not in self._links:
            self._links[code] = Link(self.fe, self.channel, code, self.tc)
        return self._links[code]

    def eye(self, code):
        if code not in self._eyes:
            sigma, _ = self.fe.noise(code)
            self._eyes[code] = StatEye(self.link(code), sigma, self.rj_s, self.offset_v)
        return self._eyes[code]

    def choose_code(self):
        """The model's own choice: the largest vertical opening at 1e-12 at the eye centre,
        ties to the smaller code; where every eye is shut, the least BER there. The logic's
        training keeps its own rule (doc/registers.rst, section 6).
        Returns (code, {code: (height V, log BER at the centre)}), worked out once a model,
        because every eye's height search is costly (about a second at slow)."""
        if self._choice is not None:
            return self._choice
        table = {}
        for code in range(CODES):
            eye = self.eye(code)
            height = eye.height_v()
            table[code] = (height, eye._height_min_log)
        best = 0
        for code in range(1, CODES):
            h, lb = table[code]
            hb, lbb = table[best]
            if h > hb + TIE_V or (max(h, hb) == 0 and lb < lbb):
                best = code
        self._choice = (best, table)
        return self._choice

    def burst(self, word, n_idle=48, code=None):
        """(code, BurstScan) for a delimiter at the given code, or at the model's choice."""
        if code is None:
            code, _ = self.choose_code()
        eye = self.eye(code)
        eye.centre(fine=True)
        return code, BurstScan(Samples(eye), word, n_idle=n_idle)
