# logic cocotb: the model's eye height read away from the eye centre

**Failure.** The training trace compares the RTL's margin at each CTLE code with the model's
vertical opening at the kept path's phase. Read with the model's own StatEye.height_v at a fixed
phase, the long channel at code 7 gave 108.8 mV at the eye centre but 280 mV both a quarter UI
after it and on the crossing, where the eye is shut. 280 mV is the whole span of the decision
values: every threshold appeared to pass at 1e-12.

**Run that showed it.** By hand at tt with the block parameters that bench logic measures, long
channel, code 7, phases q = 2246 (the centre), 2374 and 2502 grid points.

**Cause.** model/stateye.py sums the error probability only over decision values whose z lies
within Z_SKIP (12) of the smallest z. That holds for an open eye, where every z is positive and
the terms dropped are below e^-70 of the largest. Where z is negative the dropped terms are those
near probability 1. On the crossing, _log_err kept 5 % of the ones' mass while 25 % lies beyond
the threshold (log10 BER -1.29 against -0.60 summed in full). In height_v, whose RJ mixture
spreads the values further, the band kept held only the rarest patterns, and the BER read
10^-17.6 at every threshold. At the centre both ways agree.

**Fix.** model/stateye.py keeps z < max(z_min, 0) + Z_SKIP in both sums, so a shut eye counts
every likely error, and height_v takes a phase. bench/bringup.py, which first computed the trace's
opening with a threshold search of its own, now reads StatEye.height_v at the kept path's phase;
the training trace's openings are unchanged (0 to 108.8 mV at tt, long channel).

**Covered by.** tests/test_model_stateye.py: test_shut_eye_counts_every_likely_error (three cursors
where the worst pattern used to crowd out a wrong one; fails with the old band) and
test_height_at_a_phase_off_the_centre.
