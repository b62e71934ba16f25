# ------------------------------------------------------------------------------------------------
# model/burst.py: burst resume over one UI, the picker as built
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
from scipy.special import ndtr

from model.link import DT, SPU
from model.stateye import logsumexp

STEPS      = 128
STEP_Q     = SPU // STEPS     # grid points a step
N_DELIM    = 16
ALIGN      = range(-2, 3)     # alignments a: sample n0 + a + i against delimiter bit i
N_LO, N_HI = -2, 18           # samples of each path that the match, counts and first bit read
REST_V     = 0.1e-3           # payload bits reaching no sample by this much enter as variance
ENUM_MAX   = 8                # at most 256 payload patterns


def bits(word):
    return [(word >> i) & 1 for i in range(N_DELIM)]


def step_offset(s):
    """Even samples' offset from the eye centre at step s, grid points, wrapped to [-UI/2, UI/2)."""
    return (STEP_Q * s + SPU // 2) % SPU - SPU // 2


class Samples:
    """Both paths' samples around the delimiter at every step: linear value, slope and the
    variance of what the enumeration leaves out, for each pattern of the first payload bits."""

    def __init__(self, eye):
        link = eye.link
        self.eye, self.link, self.fe = eye, link, link.fe
        q_c = eye.centre()
        n = np.arange(N_LO, N_HI + 1)
        u = np.array([step_offset(s) for s in range(STEPS)])
        # q[s, path, n]: sample instant after the delimiter's bit-0 boundary at the TX
        self.q = (n[None, None, :] * SPU + q_c + u[:, None, None]
                  + np.array([0, SPU // 2])[None, :, None])
        self.u = u

        # bits k >= 0 that reach these samples at all: the response is 0 a UI before the TX edge
        k_all = int(self.q.max()) // SPU + 2
        k = np.arange(k_all)
        qk = self.q[..., None] - SPU * k
        self.g = link.at(qk)                     # [s, path, n, k]
        self.gs = link.at(qk, "slope")
        self.idle = -(link.dc - self.g.sum(axis=-1))
        self.idle_slope = self.gs.sum(axis=-1)

        # payload bits 16.. enumerated while they reach a sample by REST_V or more
        pay = np.abs(self.g[..., N_DELIM:]).max(axis=(0, 1, 2))
        reach = np.nonzero(pay >= REST_V)[0]
        self.n_enum = int(min(ENUM_MAX, reach.max() + 1 if reach.size else 1))
        rest = self.g[..., N_DELIM + self.n_enum:]
        self.rest_var = np.sum(rest ** 2, axis=-1)
        self.rest_worst = np.sum(np.abs(rest), axis=-1)
        c = np.arange(2 ** self.n_enum)
        self.pay_bits = (c[:, None] >> np.arange(self.n_enum)[None, :]) & 1      # [c, j]
        gp = self.g[..., N_DELIM:N_DELIM + self.n_enum]
        gps = self.gs[..., N_DELIM:N_DELIM + self.n_enum]
        sym = 2.0 * self.pay_bits - 1
        self.pay_x = np.einsum("spnj,cj->scpn", gp, sym)
        self.pay_slope = np.einsum("spnj,cj->scpn", gps, sym)
        self.pay_worst = np.abs(self.g[..., N_DELIM:]).sum(axis=-1)

    def known(self, word):
        """(value, slope) [s, path, n] of idle and delimiter alone."""
        d = 2.0 * np.array(bits(word)) - 1
        x = self.idle + self.g[..., :N_DELIM] @ d
        xs = self.idle_slope + self.gs[..., :N_DELIM] @ d
        return x, xs

    def prob_one(self, word):
        """P(sample reads 1) and P(reads 0), each [s, c, path, n]: noise, RJ through the local
        slope, the residual offset, the unresolved band, the bits beyond the enumeration."""
        eye, fe = self.eye, self.fe
        x0, xs0 = self.known(word)
        x = x0[:, None] + self.pay_x
        xs = xs0[:, None] + self.pay_slope
        g = fe.compress_slope(x)
        var = eye.sigma_n ** 2 + g ** 2 * ((xs * eye.rj_s) ** 2 + self.rest_var[:, None])
        sig = np.sqrt(var)
        m = fe.compress(x) - eye.offset_v
        vm = eye.v_meta
        p1 = 0.5 * (ndtr((m - vm) / sig) + ndtr((m + vm) / sig))
        p0 = 0.5 * (ndtr((-m - vm) / sig) + ndtr((-m + vm) / sig))
        return p1, p0


def _spread(early, t):
    return abs(2 * early - t)


def _count_pmf(fixed, bern, t):
    """Distribution of a count: `fixed` certain plus Bernoulli(p) for p in bern ([s, c] each)."""
    shape = bern[0].shape if bern else None
    if shape is None:
        pmf = np.zeros(t + 1)
        pmf[fixed] = 1.0
        return pmf[None, None, :]
    pmf = np.zeros(shape + (t + 1,))
    pmf[..., fixed] = 1.0
    for p in bern:
        new = pmf * (1 - p)[..., None]
        new[..., 1:] += pmf[..., :-1] * p[..., None]
        pmf = new
    return pmf


class BurstScan:
    """Burst resume at every step for one delimiter: match, picker, first payload bit."""

    def __init__(self, samples, word, n_idle=48):
        self.samples, self.word, self.n_idle = samples, word, n_idle
        eye = samples.eye
        d = bits(word)
        t_idx = [i for i in range(N_DELIM - 1) if d[i] != d[i + 1]]
        t = len(t_idx)
        p1, p0 = samples.prob_one(word)
        S, C = p1.shape[:2]
        w_c = 1.0 / C
        pb0 = samples.pay_bits[:, 0]                                   # payload bit 0 [c]

        def p_is(path, n, bit):            # P(sample n of path reads bit) [s, c]
            arr = p1 if bit else p0
            return arr[:, :, path, n - N_LO]

        def p_not(path, n, bit):
            return p_is(path, n, 1 - bit)

        # matches: M[path][a] = prod_i P(sample a+i reads d_i)
        match = [{a: np.prod([p_is(path, a + i, d[i]) for i in range(N_DELIM)], axis=0)
                  for a in ALIGN} for path in (0, 1)]
        # no match on a path: P(not the likeliest alignment), summed from its complements so
        # that no cancellation hides a small value, less the other (exclusive) alignments
        none = []
        for path in (0, 1):
            tot = sum(match[path].values())
            miss = {}
            for a in ALIGN:
                run, acc = np.ones((S, C)), np.zeros((S, C))
                for i in range(N_DELIM):
                    acc = acc + run * p_not(path, a + i, d[i])
                    run = run * p_is(path, a + i, d[i])
                miss[a] = acc
            best = np.argmax(np.stack([match[path][a] for a in ALIGN]), axis=0)
            m_best = np.choose(best, [match[path][a] for a in ALIGN])
            miss_best = np.choose(best, [miss[a] for a in ALIGN])
            none.append(np.maximum(miss_best - (tot - m_best), 0.0))

        # counts of each path given both matched
        def counts(path, a_self, a_other, fix=None):
            """pmf of `path`'s early count when it matched at a_self and the other at a_other;
            fix = (n, value) fixes one more sample of the other path."""
            other = 1 - path
            fixed, bern = 0, []
            for i in t_idx:
                n = a_self + i if path == 0 else a_self + i + 1
                if a_other <= n <= a_other + N_DELIM - 1:
                    fixed += d[n - a_other] == d[i]
                elif fix is not None and fix[0] == n:
                    fixed += fix[1] == d[i]
                else:
                    bern.append(p_is(other, n, d[i]))
            return _count_pmf(fixed, bern, t)

        sp = np.array([_spread(e, t) for e in range(t + 1)])
        odd_wins = (sp[:, None] < sp[None, :]).astype(float)          # [co, ce]

        def p_keep_odd(pmf_e, pmf_o):
            return np.broadcast_to(((pmf_o @ odd_wins) * pmf_e).sum(axis=-1), (S, C))

        keep = {(path, a): np.zeros((S, C)) for path in (0, 1) for a in ALIGN}
        first_wrong = none[0] * none[1]
        for a_e in ALIGN:
            wrong_bit = 1 - pb0[None, :]
            pw_e = np.where(wrong_bit, p1[:, :, 0, a_e + 16 - N_LO], p0[:, :, 0, a_e + 16 - N_LO])
            only = match[0][a_e] * none[1]
            keep[(0, a_e)] += only
            first_wrong = first_wrong + only * pw_e
        for a_o in ALIGN:
            wrong_bit = 1 - pb0[None, :]
            pw_o = np.where(wrong_bit, p1[:, :, 1, a_o + 16 - N_LO], p0[:, :, 1, a_o + 16 - N_LO])
            only = match[1][a_o] * none[0]
            keep[(1, a_o)] += only
            first_wrong = first_wrong + only * pw_o
        for a_e in ALIGN:
            for a_o in ALIGN:
                both = match[0][a_e] * match[1][a_o]
                pmf_e = counts(0, a_e, a_o)
                pmf_o = counts(1, a_o, a_e)
                k_odd = p_keep_odd(pmf_e, pmf_o)
                keep[(1, a_o)] += both * k_odd
                keep[(0, a_e)] += both * (1 - k_odd)
                # first payload bit: its sample may be one of the other path's counted samples
                n_e, n_o = a_e + 16, a_o + 16
                for wb in (0, 1):
                    sel = (pb0 != wb)[None, :].astype(float)            # patterns where wb is wrong
                    pw_e = p_is(0, n_e, wb)
                    ko = p_keep_odd(pmf_e, counts(1, a_o, a_e, fix=(n_e, wb)))
                    first_wrong = first_wrong + sel * both * pw_e * (1 - ko)
                    pw_o = p_is(1, n_o, wb)
                    ko = p_keep_odd(counts(0, a_e, a_o, fix=(n_o, wb)), pmf_o)
                    first_wrong = first_wrong + sel * both * pw_o * ko

        # averages over the payload patterns
        self.keep = {key: v.sum(axis=1) * w_c for key, v in keep.items()}        # [s]
        self.match = {(path, a): match[path][a].sum(axis=1) * w_c for path in (0, 1) for a in ALIGN}
        self.no_match = (none[0] * none[1]).sum(axis=1) * w_c
        self.first_bit = first_wrong.sum(axis=1) * w_c
        self.transitions = t

        # payload error rates: stat-eye BER where each path reads at each alignment
        u = samples.u
        self.log_path_ber = np.zeros((S, 2, len(ALIGN)))
        for path in (0, 1):
            for j, a in enumerate(ALIGN):
                off = (a * SPU + u + path * SPU // 2) / SPU
                self.log_path_ber[:, path, j] = [eye.log_ber_offset(o) for o in off]
        best = self.log_path_ber.min(axis=2)                                       # [s, path]
        self.log_better = best.min(axis=1)
        kept_w = np.stack([np.stack([self.keep[(p, a)] for a in ALIGN], axis=1) for p in (0, 1)],
                          axis=1)                                                  # [s, path, a]
        total = kept_w.reshape(S, -1).sum(axis=1)
        with np.errstate(divide="ignore", invalid="ignore"):
            num = logsumexp(np.log(kept_w).reshape(S, -1) + self.log_path_ber.reshape(S, -1),
                            axis=1)
            self.log_kept = np.where(total > 0, num - np.log(total), 0.0)
        self.kept_path = [max(self.keep, key=lambda k: self.keep[k][s]) for s in range(S)]

        # noiseless margin of the likeliest kept path and alignment
        x0, _ = samples.known(word)
        sig = 2.0 * np.array(d) - 1

        def delimiter_margins(s, path, a):
            """sig x v of the 16 delimiter samples, the payload that reaches them at its worst."""
            n = np.arange(N_DELIM) + a - N_LO
            x = x0[s, path, n] - sig * samples.pay_worst[s, path, n]
            return sig * samples.fe.compress(x)

        self.margin = np.zeros(S)
        self.margin_at = np.zeros(S, dtype=int)
        for s in range(S):
            path, a = self.kept_path[s]
            mar = delimiter_margins(s, path, a)
            q_pay = eye.centre() + a * SPU + u[s] + path * SPU // 2
            pay = eye.pd_margin_v(int(q_pay))
            i = int(np.argmin(mar))
            self.margin[s], self.margin_at[s] = (mar[i], i) if mar[i] < pay else (pay, N_DELIM)

        # each path's own match at its likeliest alignment, noiseless: negative where it misreads
        self.match_margin = np.zeros((S, 2))
        for s in range(S):
            for path in (0, 1):
                a = max(ALIGN, key=lambda al: self.match[(path, al)][s])
                self.match_margin[s, path] = delimiter_margins(s, path, a).min()

    # --- summaries ------------------------------------------------------------------------------

    def t_even(self, s):
        """Time of the even sample that reads delimiter bit 0 at alignment 0, after the TX's
        boundary of the line's first idle bit (the line bench/lane.py sends), s."""
        q_c = self.samples.eye.centre()
        return (self.n_idle * SPU + q_c + step_offset(s)) * DT

    def tie_step(self, guard_v, late_only=False):
        """The step nearest the hardest at which both paths match the delimiter with guard_v or
        more to spare (noiseless), so that a noiseless transistor run ties there too. late_only
        keeps to the steps where the even samples lie in the later half of their bit, and takes
        the hardest among those. Returns (step, that hardest step, signed steps from it);
        ValueError when no step has both."""
        S = len(self.margin)
        steps = np.arange(S)
        if late_only:
            steps = steps[self.samples.u > 0]
        hard = int(steps[np.argmin(self.margin[steps])])
        both = steps[(self.match_margin[steps] >= guard_v).all(axis=1)]
        if both.size == 0:
            raise ValueError(f"no step has both paths matching by {guard_v * 1e3:.1f} mV")
        dist = (both - hard + S // 2) % S - S // 2
        i = min(range(both.size), key=lambda k: (abs(dist[k]), self.margin[both[k]]))
        return int(both[i]), hard, int(dist[i])

    def summary(self):
        ln10 = math.log(10)
        hard = int(np.argmin(self.margin))
        return {
            "worst_step_ber_log10": float(self.log_better.max() / ln10),
            "worst_step": int(np.argmax(self.log_better)),
            "first_bit_error_mean": float(self.first_bit.mean()),
            "first_bit_error_worst": float(self.first_bit.max()),
            "first_bit_worst_step": int(np.argmax(self.first_bit)),
            "kept_worst_ber_log10": float(self.log_kept.max() / ln10),
            "kept_worst_step": int(np.argmax(self.log_kept)),
            "no_match_worst": float(self.no_match.max()),
            "hardest_step": hard,
            "hardest_margin_v": float(self.margin[hard]),
            "hardest_margin_bit": int(self.margin_at[hard]),
            "hardest_path": int(self.kept_path[hard][0]),
            "hardest_t_even_s": float(self.t_even(hard)),
            "transitions": self.transitions,
        }

    def table(self):
        """Per step, for the JSON tables and the plot."""
        ln10 = math.log(10)
        return {
            "step": list(range(len(self.first_bit))),
            "even_offset_ui": [float(x) / SPU for x in self.samples.u],
            "kept_path": [int(k[0]) for k in self.kept_path],
            "kept_alignment": [int(k[1]) for k in self.kept_path],
            "p_keep_odd": [float(sum(self.keep[(1, a)][s] for a in ALIGN))
                           for s in range(len(self.first_bit))],
            "better_ber_log10": (self.log_better / ln10).tolist(),
            "kept_ber_log10": (self.log_kept / ln10).tolist(),
            "first_bit_error": self.first_bit.tolist(),
            "no_match": self.no_match.tolist(),
            "kept_margin_v": self.margin.tolist(),
            "kept_margin_bit": self.margin_at.tolist(),
            "even_match_margin_v": self.match_margin[:, 0].tolist(),
            "odd_match_margin_v": self.match_margin[:, 1].tolist(),
        }
