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
