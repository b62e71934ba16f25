# sampler: SR-latch output made q slow, 567 ps at slow (improved, 4 ps over at slow)

Cause: q came from a NOR SR latch after the rp/rn inverters. After sp rises, qb falls (one gate)
and only then q rises through the latch's stacked PMOS into 10 fF: 180 ps from sp to q at tt.
Clock-to-q at 5 mV overdrive was 394 ps at tt and 567 ps at slow, against the plan's 400 ps at slow
(bench/sampler_fn.sp by hand, build/work/sampler2/fn_tt, fn_slow; the original cell gave 434 ps at
tt in the same deck, build/work/sampler2/dbg0).

Fix: q and qb driven straight from the inverter outputs (sp pulls qb down, NOT sp pulls q up, and
the same from sn) and held through reset by a weak long-channel keeper. In reset sp = sn = 0 and
every driver is off. The loads on rp/rn are the same inverters as before (hysteresis
0.04 mV at tt, 0.4 mV at slow). Clock-to-q 287 ps at tt, 404 ps at slow, 207 ps at fast, 474 ps at
slow_cold.

Open: 404 ps at slow, 4 ps over the 400 ps budget (474 ps at slow_cold, which the plan does not
budget). What is left is the StrongARM's own
regeneration (rp and rn sit near 0.6 V together for about 100 ps before they part), which this
change leaves alone so the lane's code-0 runs keep the core. Larger q drivers and spb/snb
inverters gave 403 ps (build/work/sampler2/oC): the output stage is no longer the limit. The
core's regeneration was mended later (a latch bias on rp/rn, a wider input pair and tail, skewed
sp and spb gates): 332 ps at slow and slow_cold (sampler-regeneration.md).
