# sampler: a bit switch's capacitance alone was larger than the LSB (fixed)

Cause: with the PMOS units, closing bit k's switch on one side only adds the switch channel and the
node behind it (at vdd, like dip) to that side's integration node, which slows it as a current would.
With the units turned off (gate at vdd) the 0.15/0.13 um bit-0 switch alone moved the threshold
3.4 mV, more than the 2.5 mV LSB, so no unit current could make a 2.5 mV step
(build/work/sampler2/cA, cB: thr.sp at vsg = 0, tt). Bit 0 read 4.7 mV and bit 1 (same switch, two
units) only 1.8 mV more.

Fix: bit k closes its switch on both dip and din (the gate is trb_k, shared); the sign picks which
side's units conduct by their gate voltage. Both nodes take the same switch capacitance at every
code, and only the unit current differs. Code 0 (all switches open) stays the untrimmed comparator.
Run: build/work/sampler2/cC (ideal bias): code +1 / -1 = +2.3 / -2.3 mV, symmetric.
Cost: at large codes both nodes carry up to 4.8 um of switch, which slows the core there: the fn
bench prints clk_to_q_c63_ps beside clk_to_q_ps.
