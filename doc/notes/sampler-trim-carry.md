# sampler: trim not monotonic at the 31/32 carry (fixed)

Cause: switch widths were not proportional to the current behind them (bits 0-2 all 0.15 um, then
0.075 um a unit). Bits 0 and 1 saw a smaller switch drop per unit than bit 5, so their units gave
more current each, and code 31 read above code 32: 47.5 against 47.1 mV (ideal bias Vsg 0.6 V) and
70.8 against 67.5 mV (0.7 V) (build/work/sampler2/cC, tt).

Fix: the same switch width per unit for every bit, 0.075 um (bit 1 0.15 um, bit 5 2.4 um); bit 0,
one unit, has a 0.15/0.18 um switch, longer, for about the same drop. Code 31 / 32 now read
78.8 / 81.9 mV (tt) and 80.0 / 83.3 mV (slow) (bench/sampler_fn.sp, carry_step_mv). The trim is
expansive at large codes (the unit current takes a growing share of the side's discharge), so the
step grows from about 2.9 mV near 0 to about 3 mV near 63; monotonic.
