# Lane: a transistor lane run cost 12-14 CPU minutes, against a budget of 5

Run: `signoff sim signoff/ocapick.toml lane_long --corner tt` (247 UI, about 124 ns):
12.6 minutes; lane_short 14.0 minutes.

Cause, from ngspice's `rusage all` on 3 ns of the same deck: 16 ms a Newton iteration, almost all
of it device load (PSP evaluation), for about 1,370 transistors (deser4 184 x 4, div4 130,
sampler 110 x 4, CTLE, term and clocks about 60), at about 4.3 iterations a time point and
55-75 time points a ns. A forced 5 ps maximum step in the first deck made it worse (230 time
points a ns); looser tolerances (reltol 2e-3 or 3e-3, gear) changed nothing measurable, and the
channel's T lines cost nothing (the same time with the channel shorted). KLU was slower.

Fix: no forced step (the deck gives tmax = 50 ps and writes the simulator's own points), and the
transistor count of the flops and the sampler's trim brought down (deser4 and div4 with fewer
devices a flop, the sampler's trim units merged by multiplier), since the cost scales with it.
