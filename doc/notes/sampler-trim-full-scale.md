# sampler: full-scale thresholds counted decisions that had not completed (fixed in the bench; the trim stays open)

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
