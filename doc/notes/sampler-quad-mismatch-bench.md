# sampler: the quad's mismatch bench read its neighbours at 250 ps clock spacing (fixed)

Seen. bench/sampler.sp now drives the four samplers of the quad from one CTLE-like input (500 ohm
into 50 fF a leg), so each sampler's bisection level must be on that input at its own clock. With
the clocks 250 ps apart (the quad's own spacing) and the level stepped 230 ps after each clock, the
thresholds differed from those of the same sampler clocked alone (the other three clocks held low)
by up to 0.45 mV at tt and 1.05 mV at slow_cold. The runs are by hand in build/work/quad_lane/hand
(ref_*, exp_x230 at tt with trims +3, -3, +2, -2; mm4_iso_*, mm4_s250r at tt and sc4_iso_*,
sc4_s250r at slow_cold, mismatch seed 4, trims +2, -3, +6, -3). Through signoff at tt with 4
samples, sampler 3 of sample 4 kept code -2 where the four-pair bench kept -3.

Cause. Near its threshold a sampler regenerates for 300 to 600 ps, and its input pair draws
unequal charge from the shared input for all that time. At 250 ps that kick reaches the next
sampler's aperture, and the next level's step reaches the tail of the sampler that is still
deciding. The old bench had no such coupling, because each sampler had its own input.

Fix. Each clock rises once, 500 ps after the one before, and stays high, so no reset edge kicks the
input. The level steps 300 ps after each clock, about 9 time constants of the source before the
next aperture. In the same runs the thresholds then lie within 0.15 mV of the lone sampler's at tt
and 0.25 mV at slow_cold (mm4_s500, sc4_s500), under the bisection's 0.4 mV step. Through signoff
at tt (`signoff sim signoff/ocapick.toml sampler --corner tt --samples 4`, the quad without its wire
estimates, build/work/quad_lane/final/sampler_spec), the 16 codes equal the four-pair bench's
(build/work/quad_lane/before/sampler_spec). Of the 16 residuals, 8 differ by one 0.4 mV step and
one by two, and the largest of each sample reads 2.2, 1.8, 2.2 and 1.4 mV against 2.6, 1.4, 2.2
and 1.8 mV.

Cost. A transient is 2.25 ns long in place of 0.75 ns, with four evaluations in place of one: a
sample takes 7,064 Newton iterations against 3,530, and 21 CPU s against 14 s by hand, one after
the other on the same machine (build/work/quad_lane/hand/s500, old1). That is over the 20 s a
sample the bench was held to (sampler-mismatch-cost.md). All four clocks at once on the shared
input would cost as little as before, but there each sampler's kick moved the others' thresholds
by up to 1.55 mV at tt (mm4_simul), and so it is not used.
