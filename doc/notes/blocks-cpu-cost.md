# blocks: the block measurements cost 49 CPU seconds a corner, against about 45

**Seen.** The first complete cut of bench/blocks.py took 49 CPU s at tt (term 1.4 s, front end
22.5 s, sampler 25.4 s; build/blocks_dev/run/tt by hand with the tt header), and the chain ahead
of a lane has one CPU minute for the blocks, the model and the training together.

**Cause.** Two operating points dominated, both in decks that must carry slow cells.
- Front end: every `ac` and `noise` solves its own OP, and the bias's OTA has no direct Newton
  solution from a cold start. Each OP took dynamic gmin stepping, 327 iterations at 4 ms on the
  440 PSP devices of the sampler quad: 1.3 s an OP, 16 OPs. Each DC sweep on that deck took 4 s.
- Sampler: with the deser4 on clk and q, each decision's OP took 368 iterations (the flops'
  dynamic nodes), and every iteration cost 1.6 times the sampler's own: 1.1 to 1.5 s a decision,
  about 50 decisions. A 10 ps largest step then doubled the transient's iterations.

**Fix.**
- The term deck, which has the CTLE but not the quad, takes the CTLE's DC sweeps (the quad in
  reset draws no DC current) and its OP gives the bias line's voltage, which the front-end deck
  sets as a `.nodeset`: 45 iterations an OP, 0.25 s. The DC sweeps cost 0.35 s each there.
- The deser4 sits only in the one clock run, through zero-volt probes. The decision deck carries
  its ck and d pins as charge-equivalent capacitors (7.2 fF and 0.7 fF at tt). The ck pin's charge
  is taken up to the clk pin's vdd/2 crossing: over the whole swing (12 fF) the decision deck's
  crossing came 2 ps later than the real one's; now it comes 1.1 ps earlier. The aperture is taken
  about the decision deck's own crossing.
- Decisions at a 30 ps largest step with reltol 3e-4 (blocks-aperture-timestep.md): 0.26 s each.

Result (`signoff sim build/cfg/blocks.toml blocks --corner tt,slow,fast,slow_cold -j 2`, a
throw-away configuration with the bench alone): 28.9 CPU s at tt, 25.2 at slow, 28.4 at fast and
33.2 at slow_cold (blocks.json, cpu_s), of which the sampler's decisions take 16 to 22 s. The
previous run of the same corners read 1 to 1.5 s less each (the machine is shared).
