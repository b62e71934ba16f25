# lane: clock delays rounded apart cost 45 % more CPU at some phases (fixed)

Seen. After the quad became a listed leaf, `signoff sim signoff/ocapick.toml lane_long --corner
tt` took 535 CPU s against 364 s before, and its transient 14,730 time points against 7,880
(build/work/quad_lane/baseline, build/work/quad_lane/after_noest/lane_long_tt). The model's
hardest phase had moved from step 51 to 76, so the clocks started at 324 ps in place of 227 ps.
By hand, the same deck took 7,898 points with the clocks at 227 ps (lane_noest_t227) and 14,420 at
324 ps with the quad's wire estimates put back (lane_est_t324), all in
build/work/quad_lane/hand/lane. The quad and its estimates were not the cause.

Cause. bench/lane.py wrote each clock's delay with four significant digits, so ck90 started at
573.99 ps (5.7399e-10) and ck270 at 1074.0 ps (1.0740e-09). ck90's falling edge and ck270's
rising edge were then two breakpoints 10 fs apart. ngspice stepped onto each, then restarted from
a 1 fs step and doubled it, which gave 5,161 steps under 0.2 ps, all at 74, 104, 574 and 604 ps
into the clock period. At 227 ps the four delays happened to round alike.

Fix. The delays are written in ps on one 10 fs grid (the clock start rounded to 0.01 ps, plus
250 ps a phase), so the two edges make one breakpoint. The same deck at 324 ps then took 7,829
points and 329 s of analysis (lane_noest_t324_fixed), as at 227 ps.
