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

## Each transient stops at its last decision: 12-16 % less, 41 and 33 s a sample (open)

**Change.** Each of the ten transients a sample stops as soon as samplers 2 and 3 have both
decided, in place of running on to 2.75 ns for sampler 3's read 1 ns after its edge. A sampler has
decided when its rp and rn and then its q and qb lie within a quarter of the supply of opposite
rails (four `stop when` conditions, one for each pair of outcomes). Samplers 0 and 1 are read 1 ns
after their edges as before, which always falls before sampler 3 can decide, and samplers 2 and 3
are read at the stop when it comes first, where each holds its decision. A sampler read undecided
at a stop leaves residual_offset_mv without a value. The time points up to the stop are those of
the transient run to its end, so every decision is the same. The deck also saves only the sixteen
vectors that the reads and stops use.

A first version stopped on q and qb alone, and fast sample 4 stopped before sampler 3's edge: its
operating point had left sampler 3's keeper in a stable state rather than the metastable one (run
/tmp/smis/run_fast4). The conditions on rp and rn were added for that reason.

**Cost.** By hand on seed 1 (the deck that signoff wrote, run with its .spiceinit, ngspice
`rusage`), a sample takes 6,391 Newton iterations and 1,438 time points at tt against 7,142 and
1,722 for the deck before, and 6,079 and 1,444 at slow_cold against 6,718 and 1,665. The ten
operating points take the same 1,324 and 1,040 iterations in both decks. Through signoff, the two
decks were run side by side on the same shared machine (load about 8 on 8 cores), 4 samples each
with `-j 1`, the deck before through a scratch copy of signoff/ocapick.toml that names it. The
following table gives the user CPU time a sample (/usr/bin/time on signoff, its ngspice runs
included).

| corner | deck before (s) | this deck (s) | change | runs |
|---|---|---|---|---|
| tt | 46.3 | 40.6 | -12 % | /tmp/smis/s2_old_tt, s2_new_tt |
| slow_cold | 39.6 | 33.4 | -16 % | /tmp/smis/s2_old_sc, s2_new_sc |

The 8-sample checks below took 37.8 s (tt) and 32.7 s (slow_cold) a sample beside one other
simulation. For the row's 120 samples, about 5,300 CPU s in the clean-clone CI run of commit
c0c1bb6, that is about 700 CPU s less.

**Checks.** Against the clean-clone CI run of commit c0c1bb6 (its run.log of each sample), the
deck gives the same code, residual, cal_fail_count and undecided_count for every sampler of
samples 1-8 at tt and slow_cold and samples 1-4 at slow and fast (`signoff sim
signoff/ocapick.toml sampler --corner C --samples N -j 1`, runs /tmp/smis/v_tt8, v_sc8, v_slow4,
v_fast4). That includes the undecided reads of slow_cold sample 4 and slow sample 4, and no figure
differs.

**Tried and dropped.** Each was run by hand on seed 1 at tt, the nodeset also at slow_cold.

| change | effect |
|---|---|
| one transient a sample: 2 ns a step, each clock falling 1.3 ns after it rises, a `stop when time` every 500 ps for the reads, the trim alters and the input level, then `resume` | 2,030 time points and 7,449 iterations against 1,722 and 7,142 for the deck before: a clock fall and its reset took about 15 time points and a trim alter about 10, more than an operating point and its lead shared by four evaluations (about 170 iterations); and samplers 1 and 3, whose code went from 0 to -32 (sign bit set) 700 ps before their next evaluation, decided as at code 0 there and in every later step, so that their codes ran to -60 against -13 and -12, most likely because the sign's unit gate nets, each with its capacitor, had not settled |
| `.nodeset` of every q and qb at the keepers' metastable level, with the direct Newton attempt (no noopiter) | the same figures at tt, with 890 operating-point iterations against 1,324 (the steps at codes 32 and 16 fell back to gmin stepping); at slow_cold every attempt fell back, 204 iterations each against 104 |
| source stepping, gminfactor 30 or 100, or gminsteps 5 or 20 for the operating point | the keepers settled in a stable state (0.74 V from the gmin-stepping solution), or more iterations (300 and 178 against 151 at code 0) |
| maximum step 40 or 50 ps (deck before the stop) | residuals moved by up to 0.8 mV at 40 ps and 0.4 mV at 50 ps, for 6,618 and 6,042 iterations against 7,142 |

**Found on the way.** The trim's sign takes far longer to act than its magnitude bits. In one
transient at tt (seed 1, every clock rising once each 2 ns), sampler 1's code went from 0 to -32
at 1.9 ns by its bit sources (an ideal step on t15 and t16). Its decisions at zero input read as at
code 0 (q = 0) in the evaluations 0.7 to 14.7 ns after the change, and as at -32 (q = 1) from the
one 16.7 ns after it (run /tmp/smis/sgn). At slow_cold (seed 1, whose sampler 1 also reads 1 at
-32 in the bench) the decisions still read as at code 0 36.7 ns after the change with the clocks
each 2 ns (sgn_sc), and with the clocks each 10 ns and a 100 ps maximum step they read as at code
0 up to 48.7 ns and as at -32 from 58.7 ns (sgn_sc2). The logic waits TRIM_SETTLE = 4 ck250
cycles (16 ns) after a code change before it counts votes (rtl/ocapick_pkg.sv): about the time seen
at tt, and a quarter of that at slow_cold. The bench does not see it, because each transient
starts from an operating point with the code already set.

**Still open.** The 20 s a sample is not reached. A sample now costs ten operating points (about a
fifth of its Newton iterations) and about 143 time points a transient: the lead to the first edge,
four evaluations 500 ps apart at the 25 ps maximum step, and two breakpoints at each clock edge
(and at each input step in the residual transients) that add about six points each. Closer
evaluations and a longer maximum step each moved codes or residuals, and one transient a sample
costs more than ten, so a further large cut needs a different measurement.
