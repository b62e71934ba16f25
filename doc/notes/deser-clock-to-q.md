# deser4: clock-to-q too close to 400 ps at slow in the first cut

**Seen:** bench/deser.sp at slow (by hand, first cut): deser outputs 365 ps from the ck pin to
q0..q3 (10 fF load), the retimed strobe ldo 363 ps. The plan asks for well under 400 ps (the plan, section "Blocks, ports and budgets": deser4 and div4 timing at slow).
A one-deser4 deck (ck pin to internal nodes, slow) split it: ck -> cb 100 ps, cb -> c 81 ps,
c -> slave node 61 ps, slave node -> q 114 ps.

**Cause:** the local clock inverters (1/2 um and 1.5/3 um) drove about 25 fF each (nine
flip-flops, the second inverter and a 5 fF wire estimate); the master inverter (0.3 um) drove the
slave through a 0.3 um transmission gate; the output inverter (0.6 um) drove 10 fF.

**Fix:** clock inverters 2/4 um, master inverter 0.5/1 um, slave gate 0.5/0.75 um, output
inverter 0.8/1.6 um. One-deser4 deck at slow: 274 ps. Bench at slow: q 284 ps, ldo 280 ps
(tt 202 ps, fast 144 ps, slow_cold 272 ps; signoff sim, schematic). The ck pin now loads the clock buffer with 12 fF (charge per edge at tt, one deser4; div4: 9 fF).
