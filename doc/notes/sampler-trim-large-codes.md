# sampler: large trim codes slow the comparator; at slow_cold they stall it (open)

Seen: clock-to-q at code +63 (10 mV about its threshold) is 436 ps at fast against 207 ps at code 0
(bench/sampler_fn.sp, build/work/sampler2/final_fast). At slow_cold the code +-63 thresholds read
+244 / -141 mV and the 31/32 carry -3.5 mV (final_slow_cold): q had not resolved 760 ps after the
clock near those thresholds, so the bisection's reading there is not a threshold.
The code +63 threshold also depends on the last decision (hysteresis_c63_mv): 4.2 mV at tt, 13.6 mV
at slow, 6.8 mV at slow_cold, 1.1 mV at fast (build/work/sampler2/final2_tt, final2_slow, h63); at
slow, clock-to-q at code +63 with 10 mV about its threshold gave no q transition.

Cause: at full scale the PMOS units source about 190 uA into the node that is to fall, for the whole
evaluation, which is a large share of what the input pair and tail pull at slow_cold; and both
integration nodes carry 4.8 um of closed switch. The off side's node is also 12 mV short of vdd at
the next edge (build/work/sampler2/m63), by 2.7 mV more or less with the last decision.

Effect: the power-up trim works near zero (offset codes within about +-10); the training's threshold
scan at large codes sees slower decisions and a few mV of memory. Ways out, not run: cut the trim
current off once the comparator has decided (units gated by rp/rn), or a wider input pair and tail
so that the full-scale trim current is a smaller share of the core current (more input cap).
