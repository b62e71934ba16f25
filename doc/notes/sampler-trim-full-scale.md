# sampler: full-scale thresholds counted decisions that had not completed (fixed in the bench; the trim stays open at tt, slow and slow_cold)

**Seen.** Bench sampler_fn read the trim's range as +210 / -111 mV at slow_cold on the extracted
quad (+160 / -157 mV at tt), against +-157 mV, while clock to q at code +63 gave no decision within
the window at slow and slow_cold (signoff/pending, sampler_full_scale_trim).

**Cause.** A threshold is bisected on q after the second of two evaluations, and the keepers hold
q through the reset. At +-63 the trim units' current slows the regeneration so much that near the
threshold the latch has not decided when the clock falls, and the reset then parts nothing: q
keeps what the first evaluation or the operating point left in it, and the bisection took that
for a decision. In one extracted sampler at slow_cold (sampler 0, q and qb held off at mid-supply,
scratch runs in /tmp/sbench/w, h_sc_m63 and h_sc_p63b) neither code +63 at +200 mV nor code -63
at -200 mV moved q or qb by more than 60 mV in either evaluation, that is, 93 mV from the old
-63 reading. At tt, code -63 at -200 mV (42 mV of overdrive) parted q and qb about 450 ps after
the clock's rise, 50 ps before its fall.

**Fix in the bench.** At +-63 a decision counts only if it completes before the reset. For those
two samplers the bench holds q and qb off at mid-supply through 5 kohm, which overpowers the
keepers, so that they part only while the drivers carry this evaluation's decision. A decision
counts if q and qb lie more than vdd/2 apart when the clock falls through vdd/2 after the second
evaluation. One that does not complete counts as neither sign and ends the bisection, and the
bench then prints no thr_cp63_mv, range_pos_mv (or thr_cm63_mv, range_neg_mv) and lsb_avg_mv, but a
line naming the level met, and full_scale_complete = 0. A sampler that has met one keeps its slot
and level, because at slow_cold the other samplers' thresholds moved by up to 0.9 mV when their
places in the transient moved. The later sections centre on that level (memory at +63, clock to q
at +63).

The following table gives the full-scale figures before and after on the extracted quad
(`signoff sim signoff/ocapick.toml sampler_fn --corner CORNER -j 1`, runs /tmp/sbench/base_fn_*
before, /tmp/sbench/fn4_* after; slow and fast were not run before, and their old readings are
those of signoff/pending).

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| thr_cp63_mv before | 160.4 | | | 211.6 |
| thr_cm63_mv before | -157.9 | | | -106.9 |
| range before (pos / neg) | 160.0 / -156.9 | 157 / -157 | 176 / -168 | 209.6 / -110.6 |
| first +63 level not decided before the reset (mV) | 162.5 | 150 | 175 | 200 |
| first -63 level not decided before the reset (mV) | -162.5 | -150 | -168.75 | -200 |
| clk_to_q_c63_ps before / after | 473 / 487 | | / 445 | 1000 / 1000 |

At slow_cold the first level of each bisection (+-200 mV) did not decide, 93 mV beyond the old
-63 reading, so there the old figures were not thresholds. At slow (+-150 mV, about 12 and 2 mV
from the old readings) the band in which a decision outlasts the clock's high phase is over 10 mV
wide, as clock to q at +63 and 10 mV shows. At tt the levels lie 2.1 and 4.6 mV beyond the old
readings, and at fast within about 0.5 mV: there the band is narrow, but the bisection's last
steps (0.195 mV apart) reach it at every corner. The bench counts any such decision as a failure,
so it fails every corner. A rule that tolerates a narrow band, for example one that ends the
bisection at a level that does not decide and requires decisions of the right sign 1 mV either
side of it, would measure fast and perhaps tt.

Against the run before, the other thresholds read the same at tt and slow_cold, but at slow_cold
thr_cp31_mv reads 72.61 mV against 72.41 mV (two steps of its grid), so carry_step_mv reads 0.78
against 0.98 mV: sampler 2 shares its transient with the sampler at -63, whose level and outputs
now differ.

**Still open.** The trim's range at full scale cannot be measured on this extraction at any
corner, because the comparator does not decide near the +-63 thresholds within the clock's high
phase. The mend lies in the core (doc/notes/sampler-trim-large-codes.md, the compact core of
doc/attempts/quad_clk_to_q.md); signoff/pending keeps sampler_full_scale_trim.

## The band rule, on the compact core

**Rule.** Under the rule above a bisection always ends at the comparator's own metastable level,
so any threshold read "not measurable". Bench sampler_fn now applies the rule that a SerDes
design expects. An incomplete decision steers the bisection by the sign that q - qb has reached
when the clock falls. The threshold is the bisection's end, and it is reported only if every
incomplete decision of the bisection lies within 2 mV of it (about one trim LSB) and two more
evaluations, 2 mV above and 2 mV below it, complete before the clock falls with the right signs.
Incomplete decisions inside that band are the comparator's ordinary metastability and count as
neither sign. Otherwise the threshold is not measurable: the bench prints no value but a line
naming the decision that failed, with q - qb as the clock fell for a check. The checks keep the
sampler's place in the transient from its last bisection step, since the thresholds move by up to
0.9 mV with that place.

**Figures.** The following table gives the full-scale figures on the extracted compact quad, each
clock phase loaded as in rx_afe (doc/notes/sampler-bench-clock-load.md), from `signoff sim
signoff/ocapick.toml sampler_fn --corner CORNER -j 1` (runs /tmp/sb2/fn_CORNER and fn2_CORNER). The
band is counted over the 11 bisection steps.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| thr_cp63_mv | 158.50 | not measurable (end 166.90) | 169.63 | not measurable (end 136.62) |
| thr_cm63_mv | not measurable (end -155.76) | not measurable (end -168.46) | -164.94 | not measurable (end -167.48) |
| incomplete decisions in the band, +63 / -63 | 5 / 5 | 8 / 7 | 3 / 3 | 9 / 9 |
| failed decision, +63 | | 162.5 mV incomplete (4.4 mV from the end) | | 125 mV incomplete (11.6 mV from the end) |
| failed decision, -63 | check at -153.76 mV, q - qb +0.57 V (right sign, short of vdd/2) | -162.5 mV incomplete (6.0 mV from the end) | | -175 mV incomplete (7.5 mV from the end) |
| lsb_avg_mv | | | 2.655 | |
| clk_to_q_c63_ps | 401.5 | 486.3 | 374.2 | no decision (1000) |

At fast both full-scale thresholds are measured, and the range (+169.6 / -165.0 mV) exceeds
+-157 mV. At tt the +63 threshold is measured at +158.5 mV, but 2 mV inside the -63 threshold the
decision does not complete: q - qb reaches 0.57 V of the 0.6 V needed as the clock falls. At slow
and slow_cold incomplete decisions lie 4.4 to 11.6 mV from the bisection's end, so there the band
of metastability at full scale is several times the trim LSB. At slow_cold the +63 bisection,
steered by partial decisions, ends 22 mV below tt's threshold, so it is no estimate of it.

The first runs (fn_CORNER) had a fault in the bench's report of a failed decision: ngspice took the
`<` in one `let` for a redirection, so an incomplete decision more than 2 mV from the end was named
by the level of the failed check. The verdicts and every printed figure are the same in the
re-runs at tt, slow and slow_cold (fn2_CORNER) with `lt` in its place.

**Still open.** The trim reaches the full-scale thresholds with complete decisions at fast only.
Clock to q at +63 and 10 mV reads 401.5 ps at tt and 486.3 ps at slow, against 264 and 378 ps at
code 0 and 5 mV: the trim units' current still slows the regeneration near full scale, as in
doc/notes/sampler-trim-large-codes.md. signoff/pending keeps sampler_full_scale_trim.
