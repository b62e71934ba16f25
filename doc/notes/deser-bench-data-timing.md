# deser: order lost at slow when d was timed from the bench clock edge

**Seen:** bench/deser.sp at slow (by hand, schematic netlists, first cut): `order_ok = 0`; 11 of the
16 data bits matched no sample offset. tt and fast were correct.

**Cause:** the d sources changed 200 ps after the bench's clock source edge, but the deser samples
on the buffered clock. At slow the stand-in clock buffer delays the clock by 120 ps, so d changed
only 80 ps after the deser's ck pin. The first cut's local clock (1 um inverters, 25 fF) closed the
master latch's PMOS 180 ps after the ck pin, so a rising d still passed into the first flip-flop.

**Fix:** (1) the bench now passes each d through a copy of the stand-in buffer with the same load,
so d changes 200 ps after its buffered sampler edge at every corner, as the bench intends;
(2) the local clock inverters are 2/4 um (ck pin to c: 181 -> 139 ps at slow). Measured hold of
the first flip-flop after the fix (one deser4, d swept after its ck pin): a rising d 30 ps after
ck is taken wrongly at slow, 50 ps is taken correctly; at fast 20 ps fails and 40 ps passes. The
sampler's q changes 100 ps or more after ck, so the margin is 50 ps or more. After the fix:
`order_ok = 1` at slow and fast (by-hand runs of bench/deser.sp).
