#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bench/delimiter_search.py: the delimiter chosen by the model's burst scan
# ------------------------------------------------------------------------------------------------
import math
import os
import sys
import textwrap
import time
from pathlib import Path

# one core: numpy's BLAS would otherwise start a thread on every core
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
from model import delimiter, frontend, rtl  # noqa: E402
from model.burst import N_DELIM, BurstScan, Samples  # noqa: E402
from model.chain import ChannelModel  # noqa: E402
from model.link import DT, SPU  # noqa: E402
from model.prbs import prbs7  # noqa: E402

RUN_BLOCKS = ROOT / "build/signoff/ocapick.sim.model/spec/model/slow/blocks.json"
DEV_BLOCKS = ROOT / "build/blocks_dev/slow.json"
REPORT     = ROOT / "doc/delimiter_search.txt"
CHANNELS   = ("long", "short")
N_IDLE     = 48
BRACKET_S  = 4e-12          # a delimiter crossing counts on a side of the first payload
                            # crossing when it clears that crossing's spread by this
BRACKET_CAP = 6             # more than six a side is not ranked higher
W_STEP     = 2              # crossing search grid, DT
PAY_ENUM   = 3              # payload bits after bit 0 enumerated for the first crossing
N_EACH     = 200            # full scans: the best N_EACH by each of the two pre-filter keys
TOP_REPORT = 12
RJ_GUARD   = 4              # sigma of RJ beyond a crossing where a path reads every side alike
PROXY_GUARD = 2             # sigma of RJ beyond a word's extreme crossing for the pre-filter
MIN_DIST   = 3              # least Hamming distance to any other window: see the report
KEPT_TIE   = 0.3            # decades of kept-path rate that the ranking does not tell apart
FIRST_BIT_MAX = 1e-4        # the locked rows
PATH_BER_MAX  = 1e-12


# ================================================================================================
# Pre-filter: noiseless crossing times
# ================================================================================================

class Crossings:
    """Noiseless crossing offsets (DT, from the nominal crossing half a UI before the eye
    centre) of one channel's sampled waveform, for many delimiters at once."""

    def __init__(self, eye):
        self.eye, self.link, self.fe = eye, eye.link, eye.link.fe
        self.q_c = eye.centre()
        self.w = np.arange(-SPU // 2, SPU // 2, W_STEP)
        self.thr = eye.offset_v
        k_all = N_DELIM + 1 + PAY_ENUM + 12
        # window of boundary b: q = b SPU + q_c - SPU/2 + w, for b = 1..16
        self.b = np.arange(1, N_DELIM + 1)
        q = (self.b[:, None] * SPU + self.q_c - SPU // 2 + self.w[None, :])          # [b, w]
        g = self.link.at(q[..., None] - SPU * np.arange(k_all))                        # [b, w, k]
        self.idle = -(self.link.dc - g.sum(axis=-1))
        self.g = g

    def _first_cross(self, x, rising):
        """First grid offset where x (rows = offsets) has reached the later level's side."""
        after = (self.fe.compress(x) - self.thr > 0) == rising
        idx = np.argmax(after, axis=0)
        none = ~after.any(axis=0)
        i0 = np.maximum(idx - 1, 0)
        xa, xb = x[i0, np.arange(x.shape[1])], x[idx, np.arange(x.shape[1])]
        frac = np.where(xb != xa, (self.thr - xa) / np.where(xb != xa, xb - xa, 1), 0.0)
        out = self.w[i0] + np.clip(frac, 0, 1) * W_STEP
        out = np.where(idx == 0, self.w[0], out)
        return np.where(none, self.w[-1] + W_STEP, out)

    def delimiter(self, words):
        """Crossing offsets [word, boundary 1..15] (nan where no transition), and the first
        payload crossing's spread [word, 2] over the next PAY_ENUM payload bits."""
        d = ((words[:, None] >> np.arange(N_DELIM)) & 1).astype(float)              # [N, 16]
        sym = 2 * d - 1
        out = np.full((words.size, N_DELIM - 1), np.nan)
        for j, b in enumerate(self.b[:-1]):
            x = self.idle[j][:, None] + self.g[j][:, :N_DELIM] @ sym.T                  # [w, N]
            trans = d[:, b - 1] != d[:, b]
            if trans.any():
                out[trans, j] = self._first_cross(x[:, trans], d[trans, b] == 1)[...]
        # boundary 16: payload bit 0 against bit 15, the next bits enumerated
        j = N_DELIM - 1
        base = self.idle[j][:, None] + self.g[j][:, :N_DELIM] @ sym.T
        p0 = -sym[:, -1]
        base = base + self.g[j][:, N_DELIM][:, None] * p0[None, :]
        first = []
        for c in range(2 ** PAY_ENUM):
            pb = 2 * ((c >> np.arange(PAY_ENUM)) & 1) - 1
            x = base + (self.g[j][:, N_DELIM + 1:N_DELIM + 1 + PAY_ENUM] @ pb)[:, None]
            first.append(self._first_cross(x, p0 > 0))
        first = np.array(first)
        return out, np.stack([first.min(axis=0), first.max(axis=0)], axis=1)

    def prbs7_spread(self):
        """(earliest, latest) crossing offset of a steady PRBS7, over all its transitions."""
        period = prbs7(127)
        reps = (self.link.m_post // 127) + 3
        seq = np.array(period * reps) * 2.0 - 1
        first = (reps - 1) * 127
        cross = []
        for n in range(first, first + 127):
            if seq[n] == seq[n - 1]:
                continue
            q = n * SPU + self.q_c - SPU // 2 + self.w
            k = np.arange(n + 3)
            x = self.link.at(q[:, None] - SPU * k[None, :]) @ seq[k]
            cross.append(self._first_cross(x[:, None], seq[n] > 0)[0])
        return float(min(cross)), float(max(cross))


def side_log10(eye, late, early, guard):
    """log10 BER of a path that samples `guard` grid points beyond a word's latest crossing and
    ahead of its earliest (offsets in grid points from the nominal crossing), the worse side."""
    q_c = eye.centre()
    q_late = np.rint(q_c - SPU / 2 + late + guard).astype(int)
    q_early = np.rint(q_c + SPU / 2 + early - guard).astype(int)
    lb = np.maximum(eye.log_ber(q_late), eye.log_ber(q_early))
    return lb / math.log(10)


def prefilter(words, crossings):
    """Per channel: bracket count around the first payload crossing, the margin of the extreme
    crossings over the PRBS7 payload's, and the stat eye's rate just beyond the word's extreme
    crossings (a proxy of the kept path's worst step). Returns {ch: (n_side, margin_ps,
    proxy log10)} and the envelope {ch: (earliest, latest)} of every word's crossings (DT)."""
    out, envelope = {}, {}
    for ch, cr in crossings.items():
        c, f = cr.delimiter(words)
        p_lo, p_hi = cr.prbs7_spread()
        guard = BRACKET_S / DT
        n_early = np.sum(c < (f[:, 0] - guard)[:, None], axis=1)
        n_late = np.sum(c > (f[:, 1] + guard)[:, None], axis=1)
        m = np.minimum(p_lo - np.nanmin(c, axis=1), np.nanmax(c, axis=1) - p_hi) * DT * 1e12
        proxy = side_log10(cr.eye, np.nanmax(c, axis=1), np.nanmin(c, axis=1),
                           PROXY_GUARD * cr.eye.rj_s / DT)
        out[ch] = (np.minimum(np.minimum(n_early, n_late), BRACKET_CAP), m, proxy)
        envelope[ch] = (float(np.nanmin(c)), float(np.nanmax(c)))
    return out, envelope


# ================================================================================================
# Full scans
# ================================================================================================

def scan(samples, word):
    s = BurstScan(samples, int(word), n_idle=N_IDLE)
    ln10 = math.log(10)
    return {
        "better_log10": float(s.log_better.max() / ln10),
        "first_mean": float(s.first_bit.mean()),
        "first_worst": float(s.first_bit.max()),
        "kept_log10": float(s.log_kept.max() / ln10),
        "kept_step": int(np.argmax(s.log_kept)),
        "margin_mv": float(1e3 * s.margin.min()),
        "no_match": float(s.no_match.max()),
    }


def locked(fig):
    return all(f["first_mean"] <= FIRST_BIT_MAX and f["better_log10"] <= math.log10(PATH_BER_MAX)
               for f in fig.values())


def kept_sum(fig):
    """log10 of the product of the two channels' kept-path rates at their worst steps."""
    return sum(f["kept_log10"] for f in fig.values())


def rank(words, figs):
    """Locked figures first; among those, the kept path's worst step (kept_sum), where words
    within KEPT_TIE decades of the best tie, since an estimate does not resolve a factor of 2;
    tied words and then the rest go by the first-bit mean of the worse channel."""
    first = lambda w: max(f["first_mean"] for f in figs[w].values())
    ok = [w for w in words if locked(figs[w])]
    rest = sorted((w for w in words if not locked(figs[w])), key=lambda w: (kept_sum(figs[w]), first(w)))
    if not ok:
        return rest
    best = min(kept_sum(figs[w]) for w in ok)
    tied = sorted((w for w in ok if kept_sum(figs[w]) <= best + KEPT_TIE), key=first)
    others = sorted((w for w in ok if w not in tied), key=lambda w: (kept_sum(figs[w]), first(w)))
    return tied + others + rest


def fmt_row(word, fig, pre, dist):
    cells = [f"0x{word:04X}", delimiter.line_order(word), f"{delimiter.transitions(word):2d}",
             f"{dist:4d}"]
    for ch in CHANNELS:
        f = fig[ch]
        cells += [f"{pre[ch][0]:4d}", f"{pre[ch][1]:6.1f}", f"{pre[ch][2]:6.1f}", f"{f['first_mean']:.2e}",
                  f"{f['first_worst']:.1e}", f"{f['better_log10']:7.1f}", f"{f['kept_log10']:6.2f}",
                  f"{f['margin_mv']:6.1f}"]
    return "  ".join(cells)


def main():
    t0 = time.process_time()
    src = Path(sys.argv[1]) if len(sys.argv) > 1 else (RUN_BLOCKS if RUN_BLOCKS.is_file() else DEV_BLOCKS)
    try:
        blocks = frontend.load(src)
        fe = frontend.FrontEnd(blocks)
    except ValueError as err:
        print(f"delimiter_search: {err}", file=sys.stderr)
        sys.exit(1)
    if fe.corner != "slow":
        print(f"delimiter_search: {src} is corner {fe.corner!r}, not slow", file=sys.stderr)
        sys.exit(1)
    current = rtl.delimiter()

    # channels at their chosen codes
    eyes, samples, codes = {}, {}, {}
    for ch in CHANNELS:
        cm = ChannelModel(fe, ch)
        codes[ch], _ = cm.choose_code()
        eyes[ch] = cm.eye(codes[ch])
        eyes[ch].centre(fine=True)
        samples[ch] = Samples(eyes[ch])
    t_eyes = time.process_time() - t0

    # candidates: bit 0 = 1, no exact match at any other shift, and no window within two errors
    words = np.arange(1, 1 << 16, 2)
    dist = delimiter.min_distances(words)
    n_rules = int(np.sum(dist > 0))
    keep = dist >= MIN_DIST
    words, dist = words[keep], dist[keep]
    dist_current = int(delimiter.min_distance(current))
    if current not in set(words.tolist()):          # the report shows the current word's figures
        words, dist = np.append(words, current), np.append(dist, dist_current)
    cross = {ch: Crossings(eyes[ch]) for ch in CHANNELS}
    pre, envelope = prefilter(words, cross)
    n_side = np.minimum(*(pre[ch][0] for ch in CHANNELS))
    proxy = sum(pre[ch][2] for ch in CHANNELS)
    by_side = np.lexsort((proxy, -n_side))[:N_EACH]
    by_proxy = np.lexsort((-n_side, np.round(proxy, 1)))[:N_EACH]
    chosen = sorted(set(by_side.tolist()) | set(by_proxy.tolist()))
    sel = words[chosen].tolist()
    if current not in sel:
        sel.append(current)
    t_pre = time.process_time() - t0 - t_eyes

    figs = {w: {ch: scan(samples[ch], w) for ch in CHANNELS} for w in sel}
    dist_of = dict(zip(words.tolist(), dist.tolist()))
    ranked = rank([w for w in sel if dist_of[w] >= MIN_DIST], figs)
    best = ranked[0]
    t_all = time.process_time() - t0
    pre_of = {w: {ch: (int(pre[ch][0][i]), float(pre[ch][1][i]), float(pre[ch][2][i]))
                  for ch in CHANNELS} for i, w in enumerate(words.tolist())}

    write_report(src, fe, codes, eyes, (n_rules, words.size), len(sel), ranked, figs, dist_of,
                 pre_of, current, best, (t_eyes, t_pre, t_all), cross, envelope)
    print(f"chosen = 0x{best:04X}")
    print(f"line_order = {delimiter.line_order(best)}")
    for ch in CHANNELS:
        for k, v in figs[best][ch].items():
            print(f"{ch}_{k} = {v:.6g}")
    print(f"cpu_s = {t_all:.1f}")


def kept_floor(eye, envelope):
    """The kept path's error rate that no word can avoid: a path sampling RJ_GUARD sigma of RJ
    beyond the latest (or ahead of the earliest) noiseless crossing that any word makes after
    the idle matches any delimiter with probability near 1, and so does the other path at the
    eye centre; the counts tie and even is kept. Its payload rate there is the stat eye's.
    Returns (log10 BER late side, log10 BER early side, offsets in ps from the nominal crossing)."""
    g = RJ_GUARD * eye.rj_s / DT
    late = envelope[1] + g
    early = envelope[0] - g
    lb_late = eye.log_ber_offset((late - SPU / 2) / SPU) / math.log(10)
    lb_early = eye.log_ber_offset((SPU / 2 + early) / SPU) / math.log(10)
    return lb_late, lb_early, late * DT * 1e12, early * DT * 1e12


def write_report(src, fe, codes, eyes, n_words, n_scanned, ranked, figs, dist_of, pre_of, current,
                 best, times, cross, envelope):
    spreads = {ch: cross[ch].prbs7_spread() for ch in CHANNELS}
    head = ("word    line order        tr  dist" + "".join(
        f"  | {ch + ':':6s} side  M_ps   proxy  first mean  worst  better   kept  margin"
        for ch in CHANNELS))
    lines = [
        "Generated by bench/delimiter_search.py; do not edit.",
        "",
        "Delimiter search on the model (estimates: sigma_n = max(1 mV, the front end's own), "
        "3 ps rms RJ, residual threshold offset half an LSB).",
        f"Blocks: {src.relative_to(ROOT) if src.is_relative_to(ROOT) else src} (corner {fe.corner}). "
        + ", ".join(f"{ch} channel at CTLE code {codes[ch]}" for ch in CHANNELS) + ".",
        f"Words with bit 0 = 1 and no exact match at another shift: {n_words[0]}; of these, "
        f"{n_words[1]} keep a Hamming distance of {MIN_DIST} or more from every other window of "
        "idle + delimiter + PRBS7 (the scan covers alignments -2..+2 only, so two sampling "
        "errors must not make a false match at a larger shift); full burst scans: "
        f"{n_scanned} (the pre-filter's best {N_EACH} by bracket count then proxy, and by proxy then "
        f"bracket count, with the proxies of both channels summed, and the "
        f"current word 0x{current:04X}).",
        "PRBS7 crossing spread (ps from the nominal crossing): " + ", ".join(
            f"{ch} {spreads[ch][0] * DT * 1e12:+.1f} to {spreads[ch][1] * DT * 1e12:+.1f}"
            for ch in CHANNELS) + ".",
        f"CPU: eyes {times[0]:.1f} s, pre-filter {times[1]:.1f} s, all {times[2]:.1f} s (one core).",
        "",
        "Columns per channel: the pre-filter's figures (side: delimiter crossings on the thinner "
        f"side of the first payload crossing's spread, clear by {BRACKET_S * 1e12:g} ps, at most "
        f"{BRACKET_CAP}; M_ps: the delimiter's extreme crossings beyond the PRBS7 crossing spread, "
        f"the smaller side; proxy: the stat eye's log10 BER {PROXY_GUARD} sigma of RJ beyond the "
        "word's extreme crossings, the worse side); then from the burst scan: first-bit error "
        "mean over the 128 steps and "
        "worst step; better path's log10 BER at its worst step; kept path's log10 BER at its "
        "worst step; the kept path's smallest noiseless margin over the steps (mV). tr: "
        "transitions; dist: least Hamming distance to any other window of idle + delimiter + "
        "PRBS7.",
        "",
        "Ranking: the locked figures (first-bit mean <= 1e-4 and better path <= 1e-12 at every "
        "step, both channels); then the kept path's worst step as the product of the two "
        f"channels' rates (log10 sum), where words within {KEPT_TIE:g} decade of the best tie (an "
        "estimate does not resolve a factor of 2); tied words go by the first-bit mean of the "
        "worse channel, the locked row.",
        "",
        head,
    ]
    for w in ranked[:TOP_REPORT]:
        lines.append(fmt_row(w, figs[w], pre_of[w], dist_of[w]))
    lines += ["", "Current word:", head, fmt_row(current, figs[current], pre_of[current],
                                                 dist_of[current]), ""]
    lines.append(f"Choice: 0x{best:04X} (line order {delimiter.line_order(best)}, bit 0 first), "
                 f"{delimiter.transitions(best)} transitions, least distance {dist_of[best]}.")
    lines.append("")
    lines.append("Kept path's floor (design-review L5). When both paths match, the counts tie and even "
                 "is kept, so a path sampling beyond every delimiter crossing is kept whatever the "
                 "word. Over all the words that meet the rules above, the noiseless crossings after "
                 "the idle lie within the envelope below; a path "
                 f"{RJ_GUARD} sigma of RJ outside it matches with probability near 1, and its payload "
                 "error rate is the stat eye's there. That rate bounds the kept path's worst step "
                 "from below for every word:")
    lines.append("")
    for ch in CHANNELS:
        lb_late, lb_early, late, early = kept_floor(eyes[ch], envelope[ch])
        best_kept = min(figs[w][ch]["kept_log10"] for w in ranked)
        lines.append(
            f"  {ch}: envelope {envelope[ch][0] * DT * 1e12:+.1f} to {envelope[ch][1] * DT * 1e12:+.1f} ps; "
            f"at {late:+.1f} ps log10 BER {lb_late:.1f}, at {early:+.1f} ps {lb_early:.1f}; floor "
            f"{max(lb_late, lb_early):.1f}; best scanned word {best_kept:.2f}, the choice "
            f"{figs[best][ch]['kept_log10']:.2f}.")
    lines.append("")
    for ch in CHANNELS:
        floor = max(kept_floor(eyes[ch], envelope[ch])[:2])
        best_kept = min(figs[w][ch]["kept_log10"] for w in ranked)
        if floor > -12:
            lines.append(f"On the {ch} channel the floor lies above 1e-12: no word that meets the "
                         "rules brings the kept path's worst step to 1e-12 there, and the figure "
                         "above stands as the estimate for the row that design-review L5 asks for.")
        elif best_kept > -12:
            lines.append(f"On the {ch} channel the floor does not rule 1e-12 out, but no scanned "
                         f"word reached it (best {best_kept:.2f}): the bound is loose, since a "
                         "word's own crossings span less than the envelope of all words.")
    lines.append("")
    out = []
    for line in lines:
        if line.startswith(("0x", "word")) or not line:
            out.append(line)
        elif line.startswith("  "):
            out.append(textwrap.fill(line, 100, subsequent_indent="    "))
        else:
            out.append(textwrap.fill(line, 100))
    REPORT.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
