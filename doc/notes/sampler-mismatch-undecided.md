# sampler: in the mismatch bench, sampler 3 often had not decided when q was read at slow_cold (fixed)

**Seen.** Bench sampler now prints undecided_count, the number of decisions of a sample (trim
steps and residual steps) whose q and qb lie within vdd/2 of each other when they are read, 2.25 ns
into each transient. Through signoff it read 1 and 0 at tt and 7 and 8 at slow_cold for seeds 1
and 2 (`signoff sim signoff/ocapick.toml sampler --corner C --samples 2 -j 1`, runs /tmp/sbench/mm1_tt
and mm1_sc). The offset_residual row still reads 2.2-3.0 mV at both corners.

**Cause.** The samplers' clocks rise 500 ps apart and stay high, and all four are read at the end,
so sampler 3 has 650 ps to decide where samplers 0 to 2 have 1.15 ns or more. At slow_cold the
extracted quad takes 551 ps from clock to q at 5 mV. In seed 1 at slow_cold (by hand,
/tmp/sbench/mmold/und_sc), six of the seven were sampler 3's: q - qb read 1.04 V at code -32, 0.75 V at
code -4, 0.48 V at -2 and 0.02 V at -1 (vdd 1.14 V), and 0.25-0.44 V in the three residual steps.
A q still rising is read by its sign against vdd/2, which is right; one near the keepers'
metastable state (0.49 V) is read as a 0, which the bench cannot know to be right.

**What would mend it.** Reading every sampler the same time after its own edge: with the
transient run to 2.75 ns, sampler 3 would have the 1.15 ns that sampler 2 has, at about 22 % more
CPU a sample. A decision that has not completed by then should then count as neither sign, as in
bench sampler_fn at full scale. The faster regeneration of the redrawn core
(doc/notes/sampler-drawn-wiring.md) shortens every one of these decisions.

**Fix.** Each q is read 1 ns after its own clock pin's rising edge (measured in each transient),
and the transient runs to 2.75 ns, so that sampler 3 has the same time as the others. A read that
would fall past the transient's end leaves residual_offset_mv without a value. A decision whose q
and qb lie less than vdd/2 apart at its read still counts in undecided_count.

On the extracted compact quad, with each clock phase loaded as in rx_afe (doc/notes/
sampler-bench-clock-load.md), undecided_count reads 0 in every sample at both corners (`signoff sim
signoff/ocapick.toml sampler --corner C --samples 4 -j 1`, runs /tmp/sb2/mm_tt and mm_sc). The
following table gives the row's figure, residual_offset_mv, for each sample.

| sample (seed) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| tt | 1.4 | 2.6 | 3.0 | 1.4 |
| slow_cold | 2.2 | 2.2 | 3.0 | 2.6 |

cal_fail_count reads 0 in every sample. Sampler 3's clock pin crosses vdd/2 at 1.687 ns at tt, so
it is read at 2.687 ns. The cost is given in doc/notes/sampler-mismatch-cost.md.
