# Lane: slow_cold ran 3.5 times slower than the other corners

Run: `signoff sim signoff/ocapick.toml lane_long --corner slow_cold` reached 34 ns of 124 in 22
minutes; the deser bench at slow_cold took 24 minutes against 5 at the other corners.

Cause, from `rusage all` on 2 ns of the lane deck at slow_cold: the iteration and time-point
counts were those of the slow corner, but the matrix factor time was 72 s of 107 (2 s at tt). At
-40 C the junction leakages and off-device conductances are so small that some nodes (dynamic
flop nodes, the termination's centre tap behind its cap) are nearly floating, the pivots fall
below the sparse solver's threshold, and it re-orders and factors from scratch at every
iteration. A larger pivot threshold (pivrel 1e-2) did not help; KLU did (42 s).

Fix: `.option rshunt=1e12` in the lane deck: 1 Tohm from every node to ground, 1 pA at 1 V, far
below any current the design relies on (the dynamic nodes hold for under 4 ns). The same 2 ns
then took 30 s, factor time 2 s.
