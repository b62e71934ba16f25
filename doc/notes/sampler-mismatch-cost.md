# sampler: the mismatch bench cost 43 s a sample, against a budget of 20

**Seen.** bench/sampler.sp took 43 CPU s a sample in the clean-clone CI run (120 samples, 86 of
its 142 CPU minutes), and 53.6 s a sample on the shared machine (`signoff sim signoff/ocapick.toml
sampler --corner tt --samples 2`).

**Cause.** From ngspice's `rusage` on the same deck, tt: each of the 25 transients a sample
computes its own operating point, and almost all of the time is device load (PSP evaluation,
about 330 transistors). An operating point took 226 Newton iterations: the direct attempt fails
after 100 because the output keepers sit at their metastable state (q and qb near 0.47 V), and
dynamic gmin stepping then converges in about 125. The transient (0.75 ns, tstep 10 ps, so a
maximum step of 10 ps) took 96 time points and 296 iterations. Only 12 of the 25 transients fed
the row: 8 were the code-0 offset bisection, which fed printed figures only, and 5 bisected the
threshold at code c - 1, which the logic does not keep.

**Fix.** Dropped the code-0 offset bisection and the c - 1 bisection, so a sample runs 12
transients (7 trim steps, 5 residual steps). `.option noopiter` skips the failing direct attempt
and reaches the same metastable solution in 125 iterations. The maximum step is 25 ps, which
gives 52 time points and 171 iterations a transient. A sample now costs about 3,550 Newton
iterations against 13,050, and 14.9 CPU s against 53.6 on the same machine (8 samples at tt and
slow_cold).

**Checks.** A 50 ps maximum step moved the kept codes by up to 2 (several mV of threshold), and
one transient stopped on too small a step (build/work/sampler_mm, tt sample 1). Against a 10 ps
maximum step on 8 samples (32 samplers, build/work/sampler_val), 25 ps kept 29 codes the same;
the other 3 differ by one code where the threshold lies within 0.3 mV of zero, and the residuals
differ by one bisection step (0.4 mV) either way. A 10 ps against a 5 ps step differs by the
same 0.4 mV.

**Also mended.** The old bench reported the smaller of |thr(c)| and |thr(c - 1)|, each bisected
over 8 mV, and kept code 63 when no code reached a threshold above zero: a sampler whose offset
lies beyond the trim's range read below 1 mV. The bench now keeps what the logic keeps (a code
within 2 of a rail is cal_fail, and the logic keeps code 0) and bisects |thr(c)| over 12.8 mV on
its known side, past the row's 10 mV. With 0.2 V added to one sampler's input and -0.2 V to
another's, both read 12.6 mV and cal_fail_count 2 (build/work/sampler_val/railtest.sp, tt).

## On the extracted quad: 41 s a sample against 20 (improved, still open)

**Seen.** With the four samplers of the extracted quad on one input, a sample took about 41 CPU s
(8 samples at tt in 325 CPU s, doc/notes/sampler_quad-extraction-cost.md), and 35.6 and 34.6 s by
hand at tt for seeds 1 and 2 (/tmp/sbench/mmold/tt_s1, tt_s2). Each of its 12 transients simulates
four evaluations 500 ps apart (2.25 ns) and its own operating point; in one sample, 22 % of the
Newton iterations went to the operating points (gmin stepping, about 129 each) and the rest to
1,323 time points at 3.5 iterations each (ngspice `rusage`, /tmp/sbench/mmold/prof_tt_s1).

**Fix.** The residual bisection starts over 0..3.2 mV on its known side in place of 0..12.8 mV,
because a trimmed threshold lies within about one LSB of zero. Its levels below 3.2 mV are those
of the old bisection, so its grid (0.4 mV) and its readings there stay. A sampler left at the top
of that range gets a step at 3.2 mV, and one beyond it five more over 3.2..16 mV. A sample now runs
10 transients in place of 12, at 5,916 Newton iterations (seed 1, tt). While all four samplers lie
within 3.2 mV, its three transients are the old bench's last three, level for level, and so the
readings are the same: seeds 1 and 2 keep every code and residual at tt, and seed 1 at slow_cold
(/tmp/sbench/mmold/sbs_*, and signoff's runs /tmp/sbench/mm1_tt and mm1_sc against tt_s1, tt_s2).
With a sampler beyond 3.2 mV (seed 1 at tt with the kept codes of samplers 0 and 1 raised by 3 and
1, /tmp/sbench/mmold/top_old and top_new), sampler 0 read 7.0 mV in both benches, and samplers 1 and
2 read 1.4 and 2.2 mV against 2.2 and 2.6 mV: their neighbour's levels differ, and the old bench
had sampler 0 decide 1 mV from its threshold, slowly, just before sampler 1. The following table
gives the CPU seconds a sample.

| run | tt | slow_cold |
|---|---|---|
| old bench by hand, seed 1, beside the new (sbs_old_*) | 31.7 | 34.9 |
| new bench by hand, seed 1, beside the old (sbs_new_*) | 28.0 | 27.1 |
| new bench through signoff, 2 samples (`signoff sim signoff/ocapick.toml sampler --corner C --samples 2 -j 1`, mm1_* and mm2_*) | 32.4, 33.9 | 27.2, 30.2 |

The machine was shared, and the same deck took 25.8 to 29.9 s a sample at different times, so
only runs made side by side compare well: 12 % less at tt and 22 % less at slow_cold. A sample
with a sampler beyond 3.2 mV runs 16 transients (40 s by hand in top_new).

**Tried and dropped.** Each was run on seed 1 at tt, and where it kept the figures, on seed 2.

| change | effect |
|---|---|
| `.option klu` | 30.9 s against 25.8 s in the same chain: slower |
| `.nodeset` of q and qb at the keepers' metastable state, direct Newton | 46 iterations in place of 127 without mismatch, but with mismatch 4 of 10 operating points still fell back to gmin stepping after 100 iterations: 29.6 s |
| q and qb held off at mid-supply through 5 kohm, so that the operating point has no metastable keepers | 34.9 s, and all four residuals of seed 1 rose by one 0.4 mV step |
| evaluations 450 or 400 ps apart in place of 500 (transient 2.10 or 1.95 ns) | seed 3 kept code 3 in place of 4 on sampler 1 at 450 ps, and residuals moved by 0.4-0.8 mV on seeds 1, 2 and 4 |

**Still open.** The 20 s a sample is not reached: about 27-28 s by hand and 27-34 s through signoff.
What remains is four evaluations and an operating point a transient, which the measurement needs as
long as the samplers share one input and must not feel each other's kick
(doc/notes/sampler-quad-mismatch-bench.md).

## On the compact core, with each q read 1 ns after its own edge: 42-45 s a sample (open)

**Seen.** With each q read 1 ns after its own clock edge (doc/notes/sampler-mismatch-undecided.md),
each transient runs to 2.75 ns in place of 2.25 ns, and each clock phase carries its load in rx_afe
(40 fF in place of 20 fF, doc/notes/sampler-bench-clock-load.md). On the extracted compact quad a
sample took 44.8 s at tt and 41.7 s at slow_cold through signoff (4 samples each, user and system
time of `signoff sim signoff/ocapick.toml sampler --corner C --samples 4 -j 1`, runs /tmp/sb2/mm_tt
and mm_sc, with two other simulations on the machine). By hand, seed 1 at tt, the deck before the
change took 32.4 s and the new deck 43.8 s, one after the other on the same shared machine
(/tmp/sb2/cost/old and new), with the same codes and residuals.

**Still open.** The 20 s a sample is missed by a factor of about 2.2. The longer transient alone
accounts for about 22 % of the 35 % rise. Shorter reads (for example 0.8 ns, which the compact
core's 412 ps clock to q at 5 mV at slow_cold would allow for all but decisions within a
few uV of the threshold) and closer evaluations were not tried on this drawing.
