# sampler: output latch loading gave the StrongARM a memory of the last decision

Cause: the first cut fed rp/rn straight into a NAND SR latch. The NAND NMOS on the side that
last went low has an inverted channel (its source is held at 0 by the latched state), the other
side's does not, so rp and rn carried unequal gate capacitance set by the previous decision.
A 6 mV input (tt, code 0, 10 fF on q/qb) was decided wrong after a q = 0 decision: rp and rn fell at the
wrong relative rates although dip fell faster than din.
Run: build/work/sampler/dbg.sp (one transient, tt), vin = +6 mV, q stayed 0.
Fix: inverters on rp and rn (their state is the same at every evaluation start: inputs high,
outputs low), then a NOR SR latch. The same run then gives q = 1.

Later: the NOR SR latch itself was replaced by q/qb drivers on the inverter outputs with a weak
keeper, for speed (sampler-clk-to-q.md). The inverters on rp/rn stay, and with them the fix:
bench/sampler_fn.sp prints hysteresis_mv (threshold after a 1 less that after a 0): 0.04 mV at tt.
