# Channel: a plain RLGC ladder cost most of the lane's CPU budget

Run: bench/channel.py (first form of model.channel.write_spice), then the written chan_long alone
in ngspice with 50 ohm ends and 200 fF pads, `set num_threads=1`.

Cause: the first written channel was a plain RLGC ladder, 10 ps sections (171 a leg for the long
line's 1.71 ns) with R_dc, skin R||L and dielectric R-C branches in every section: 4626 elements a
leg with 6 branches each (6002 with 8). A 20 ns pulse took 157 CPU s at a 1 ps step and 30 CPU s at
5 ps: about 165 CPU s for a 110 ns lane at 5 ps, most of the lane's 4-5 CPU minutes, before any
transistor.

Fix: each leg is cut into segments of a lossless T line (ngspice T, rel=10, carrying L and the
dielectric's high-frequency C) with one lumped loss section at its middle (the same R_dc, skin
and dielectric branches). With at most 0.6 dB of loss a segment at 1 GHz the long line has 24
segments, 817 elements a leg: 1.67 CPU s for 20 ns at 5 ps, 11.7 CPU s for 110 ns. Its pulse stays
within 1.05 % of the model's (0.51 % with 32 segments, at twice the CPU time). Timed on this machine
with bench/channel.py's deck; figures from ngspice on the model's channel (no transistors).
