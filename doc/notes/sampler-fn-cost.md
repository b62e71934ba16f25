# sampler_fn: the bench cost 1,100 to 1,400 CPU s a corner on the quad (fixed)

**Seen.** Once the sampler was measured inside the quad (sampler 0 of four on one input pair, the
other three held in reset), bench/sampler_fn.sp took 1,083 CPU s at tt and 1,116 s at slow_cold by
hand (build/work/sampler_fn_cost/old_tt, old_slow_cold), and 1,393 s at tt in a later run on the
busier machine (old2_tt). The lone sampler had taken about 300 s. CI runs the bench at four
corners.

**Cause.** Every transient simulates four samplers to measure one. The deck ran 145 analyses, each
with its own operating point after a reset and a failed direct Newton attempt: 91 transients of
2.4 ns at a 5 ps maximum step for the seven threshold bisections, 40 of 3.5 ns at 5 ps for the
memory, 10 of 4.5 ns at 2 ps for the sensitivity and the two clock-to-q runs.

The scheme of bench/sampler.sp, where each clock rises once and stays high and the samplers
evaluate 500 ps apart, does not keep the thresholds' meaning. The bench reads the second of two
evaluations 1 ns apart, and that threshold depends on the reset before it. At tt, code +63 reads
155.3 mV after a 500 ps reset, 149.3 mV for a first evaluation from reset (new1_tt), 149.3 mV
after 750 ps and 147.4 mV after 2 ns (exp_hist/v5_short, v3_blk). Holding the clock high after
the evaluation also lets a slow decision finish that the 500 ps reset would cut: code -63 then
reads -146.5 mV at slow_cold against -150.7 mV (exp_hist/v2_ser_slow_cold_5p). Each sampler
therefore needs two evaluations at 1 GHz with their resets, and no other sampler can evaluate
within them on the shared input.

**Fix.** The changes are listed below. The run folders named here are under
build/work/sampler_fn_cost.

1. Thresholds: the four samplers take turns in one transient, 1.75 ns each, each at its own code
   and level, in two rounds (0, +1, +31, -63, then +63, -1, +32, 0). The level steps 50 ps after a
   sampler's second reset, so no edge or step falls within 250 ps of another sampler's evaluation.
   Codes 0 and +-1 are bisected over +-50 mV in 10 steps, the others over 0 to +-400 mV in 12
   steps (11 at +-63), on the old grid of 0.098 mV (0.195 mV at +-63). A sampler leaves the
   transient when its bisection ends. 24 transients replace 91. A 20 ps maximum step reads within
   0.2 mV of 10 ps (thr20_CORNER), and 10 ps within 0.1 mV of 5 ps (exp_hist/v2_ser_*).
2. Memory: the four runs (code 0 and +63, each after a 1 and after a 0) take turns in one
   transient, 3 ns apart, each the old three evaluations on a sampler fresh from reset. 10
   transients replace 40, at a 20 ps maximum step, which reads within 0.1 mV of 5 ps
   (exp_mem/B20_CORNER, B5_slow_cold). The order matters: with the +63 runs first, the one after
   a 0 read 156.8 mV at slow_cold against 155.7 mV (exp_mem/A_slow_cold, at 5 ps as well).
   Running both histories on one sampler 1 ns apart read up to 3 mV off at +63 (new2_CORNER), so
   each hysteresis is now the difference of two samplers.
3. Sensitivity: a 5 ps maximum step and a stop at 4.05 ns give the same min_input_mv as 2 ps and
   4.5 ns at tt and slow_cold (exp_sens). 10 ps moved it by one bisection step (1 %). The stop
   was later moved to 4.2 ns, because at slow the fourth edge plus 400 ps falls at 4.05 ns.
4. Every run sets its sources by alter instead of alterparam and reset, skips the failing direct
   Newton attempt (noopiter) and leaves the operating points out of the log (noinit).
5. Clock-to-q at code 0 and +63, kickback and the input capacitance keep sampler 0 alone at 1 GHz
   with their old steps. At 2 ps in place of 1 ps, clk_to_q_ps moved by 0.5 ps (exp_c2q).

CPU time varies by up to 1.7 times with the machine's load (the same threshold runs took 117 s in
thr20_tt and 201 s in new4_tt), so old and new are compared in runs made side by side. The
following table gives the CPU seconds (user and system) a corner.

| run | tt | slow_cold |
|---|---|---|
| old deck by hand, old_CORNER | 1,083 | 1,116 |
| new deck by hand, new5_CORNER, beside old2_tt | 455 | 462 |
| old deck by hand, old2_tt, beside new5 | 1,393 | |

Through signoff, in the clean-clone CI of the schematic quad, the bench took about 570 CPU s a
corner. The new deck's figures at the four corners are those of doc/notes/sampler-regeneration.md.

Between the old deck and the new, two figures differ beyond their resolution. thr_c0_mv is zero by symmetry on the schematic, and
the bisection's first step lands on it, so a numerical tie picks -0.049 or +0.049 mV. The
sensitivity is bisected about that value, and at tt it is about as small (min_input_mv 0.075
against 0.096 mV). About the old deck's +0.049 mV the new deck gives 0.096 mV
(exp_sens/sens10_tt, s_5e). With every clock held high the operating point is that of four
latches: the old deck settled on the balanced point at slow_cold and the new deck on a decision,
so cin_clk_high_ff reads 9.53 fF against 9.68 fF (exp_cin/cin_old, cin_with). At tt both settle on
the same decision and agree to six digits. Neither run was made on the extracted quad.

## On the extracted quad, with the kickback and full-scale figures

The following table gives the CPU seconds a corner (user, through `signoff sim
signoff/ocapick.toml sampler_fn --corner C -j 1`, tt and slow_cold side by side each time).

| run | tt | slow_cold |
|---|---|---|
| before (/tmp/sbench/base_fn_*) | 589 | 589 |
| kickback's two more edges at 1 ps, full-scale rule (/tmp/sbench/fn3_*) | 615 | 608 |
| and the keepers' operating point started at its metastable state (/tmp/sbench/fn4_*) | 565 | 556 |

The kickback needs two more evaluations at 50 mV in the clock-to-q transient (6.5 ns in place of
4.5 ns at a 1 ps largest step), about 26 s. The 48 operating points each ended in gmin stepping
(127 Newton iterations at tt) after a skipped direct attempt; with a nodeset of q and qb at 0.39
vdd, the keepers' metastable state, the direct attempt converges in 46 iterations at tt and 59 at
slow_cold, to the same state within 4 uV (scratch op runs in /tmp/sbench/w, op_a to op_e). With
and without it, fn4 and fn3 print the same figures at both corners, but for two kickback figures at
tt that differ by 1 uV in the sixth digit. Against
the run before, every figure that does not rest on the +-63 thresholds reads the same, except
thr_cp31_mv and carry_step_mv at slow_cold (doc/notes/sampler-trim-full-scale.md). In the mismatch
bench the same nodeset did not pay (doc/notes/sampler-mismatch-cost.md).

## On the compact core: 530 CPU s a corner in place of about 750 (target 350 missed)

**Seen.** In the clean-clone CI run of commit c0c1bb6 the bench took about 750 CPU s a corner on
the extracted compact quad, 3,000 s over the four corners, and was CI's longest single run. The
following table gives the cost of each section at slow_cold from ngspice's `rusage` after every
analysis: the CI run's deck and netlist run by hand (/tmp/sfn/prof_sc, 773 CPU s in all), and the
new deck the same way (/tmp/sfn/prof2_sc, 571 CPU s, on a busier machine than the signoff runs
below).

| section | analyses before | Newton iterations before | CPU s before | analyses after | Newton iterations after | CPU s after |
|---|---|---|---|---|---|---|
| thresholds (two rounds of bisection steps, 20 ps step) | 28 | 47,820 | 259 | 28 | 47,220 | 224 |
| clock-to-q and kickback (1 ps step) | 1 | 18,865 | 113 | 1 | 17,386 | 85 |
| sensitivity (5 ps step) | 10 | 28,996 | 162 | 4 | 10,514 | 51 |
| memory (10 bisection steps, 20 ps step) | 10 | 32,165 | 186 | 10 | 31,486 | 152 |
| clock-to-q at +63 (2 ps step) | 1 | 6,910 | 38 | 1 | 6,413 | 26 |
| input capacitance (two ac) | 2 | 388 | 2 | 2 | 388 | 2 |

Device evaluation takes about 70 % of the time and the factorisation of the 1,227 equations about
18 % (Sparse 1.3, one threshold run at tt). The operating points are a small part: about 65 Newton
iterations each at tt, and about 200 at slow_cold, where each of the 52 ends in gmin stepping after
the direct attempt fails (with the keepers' nodeset at 0.39, 0.41, 0.42 or 0.435 vdd alike).
Almost every time point is set by the maximum step: a 1.75 ns slot of a threshold run takes about
127 time points with its four clock edges and 96 with none.

**Fix.** Every analysis keeps its stimulus, its maximum step and its history.

1. The transients are solved with KLU, which factors this matrix in about 30 % of Sparse's time
   (0.56 against 1.90 s in one threshold run at tt) to the same solution (q within 1e-8
   relative); a threshold run's iteration then costs about 12 % less. The two input-capacitance
   operating points stay with Sparse: with the clocks high the four latches have several
   solutions, and KLU settles on another (cin_clk_high_ff 12.0888 against 12.0918 fF at slow_cold,
   scratch runs /tmp/sfn/ac). At slow_cold KLU's direct attempt meets a singular matrix at an
   internal node of the extraction in 19 of the 46 operating points (the log names it); each
   then ends in gmin stepping, as every one does with Sparse there, and the figures are the same.
2. The clock-to-q, kickback, sensitivity and +63 clock-to-q runs rested at their operating point
   for their first 0.5 ns. Their first edge now comes at 0.1 ns and every PWL corner 0.4 ns earlier
   (an idle clock's corner included), so the time steps from that edge on are the same. The
   kickback run stops at 5.9 ns, 85 ps after its last read at slow.
3. The sensitivity keeps the bisection's grid (1024 steps of log10 overdrive between 1 uV and
   50 mV) and its answer, the lowest grid level that passes above one that fails, but finds it by
   the secant of the later decision's time against 400 ps, starting from the bisection's first
   level and clock-to-q at 5 mV. Since a larger overdrive decides sooner, both searches end on the
   same grid level. The search took 5 runs at tt (grid indices 512, 472, 461, 463, 462, ending on
   463) and 4 at slow_cold (512, 768, 819, 820) in place of 10 (scratch runs /tmp/sfn/sens). The
   boundary is close: at tt the decisions at 463 and 462 take 0.27 ps less and 0.13 ps more than
   400 ps.

The following table gives the CPU seconds a corner, user and system time of `signoff sim
signoff/ocapick.toml sampler_fn --corner C -j 1` unless marked. The machine was shared with other
simulations throughout, at a load of about 6 on 8 cores.

| run | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| before, CI's deck (/tmp/sfn/run0_tt; /tmp/sfn/prof_sc by hand) | 714 | | | 775 (by hand) |
| items 1 and 2 (/tmp/sfn/run1_*) | 618 | | | 638 |
| items 1 to 3 (/tmp/sfn/run2_*) | 530 | 531 | 552 | 533 |

**Against the reference.** Every "name = value" line and every "not measurable" line of run2_tt,
run2_slow, run2_fast and run2_slow_cold was compared with the CI run of commit c0c1bb6
(/tmp/ref/signoff/ocapick/spec/sampler_fn/CORNER/run.log). All are the same to every printed digit
but one: kick_res_250_50mv_mv reads 0.366365 against 0.36639 mV at tt, 25 nV apart. That figure is
the largest of 51 differences of samples of v(inp) - v(inn) interpolated linearly between time
points 1 ps apart, and KLU's rounding moved a time point. The interpolation's own error there is
of order (1 ps)^2/8 times the kick's curvature, about 50 nV, so the difference lies within the
measurement's resolution. The same line reads 0.366365 mV with items 1 and 2 only (run1_tt), and
run1 differs from the reference in no other line at tt or slow_cold, except cin_clk_high_ff and
cin_ff at slow_cold, before the input-capacitance operating points went back to Sparse.

**Still open.** The target of 350 CPU s a corner is missed: the threshold and memory sections alone
take 376 s at slow_cold. What remains is set by the measurements, not by work done twice.

- The threshold and memory runs simulate each sampler's evaluations one after another, because
  the samplers share one input and each needs its own level. A sampler's threshold also depends
  on the sampler before it in the transient: the input step 200 ps before its first evaluation has
  settled to about 2 % of the step, and its first decision sets the memory that its second
  evaluation reads. Runs chained with stop and resume, a search other than the bisection, or a
  sampler dropped from a run once its bisection has ended would each change what the next samplers
  see, so the printed thresholds would no longer be those of the reference. Chaining alone would
  save each run's operating point and start, about 10 % of a threshold run.
- Most time points are set by the maximum steps (20, 5, 2 and 1 ps), which the figures need: 10 ps
  against 20 ps moved thresholds by up to 0.2 mV (two grid steps) and 10 ps against 5 ps the
  sensitivity by one step (first section of this note).
- Device evaluation of all four samplers is about 70 % of every iteration, and the three idle
  samplers of the single-sampler runs cost as much there as in the threshold runs.
