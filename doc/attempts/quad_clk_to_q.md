# quad_clk_to_q: the drawn quad's slowest clock to q at 5 mV

Row: sampler_quad.clk_to_q_ps at most 400 ps at every corner (locked, signoff/sampler_quad.toml),
on the quad's extracted netlist (capacitance only), each sampler about its own code-0 threshold,
each q and qb loaded by a deserialiser input and 10 fF of wire (bench/sampler_quad.sp). On the
schematic the mended sampler reads 233, 331, 168 and 332 ps at tt, slow, fast and slow_cold
(bench sampler_fn, doc/notes/sampler-regeneration.md).

## Attempt 1: the first drawing, one channel a sampler
What was tried: cells/sampler_quad.tcl with each sampler a 210.8 x 25.5 um strip, the core nets
on a 12-track channel between the NMOS and PMOS rows, the trim in a second channel, the mended
sampler's sizes (doc/notes/sampler_quad-core-wiring.md).
Figure: 482, 818, 361 and 691 ps at tt, slow, fast and slow_cold; 15-16 fF of wiring on each of
rp, rn, dip and din against about 11.5 fF of devices.

## Attempt 2: the core redrawn for capacitance
What was tried: an 8-track core channel holding only the switching nets in mirror order, the
cross-coupled NMOS beside the tail, the input pair on its own halves, the trim units, latch bias
and bias diode merged into 1.2 um fingers (576 extracted devices against 868), quad area 15,224
against 21,524 um2 (`signoff sim signoff/sampler_quad.toml sampler_quad`, runs in
build/work/quad_core/sim_final_tt_slow and sim_final_fast_sc).
Figure: 439, 1000 (no rising decision within the clock's high phase), 334 and 626 ps; 11.5-12.4 fF
of wiring on each regenerating node, of which 3.2 fF lies between rp and rn.

## Attempt 3: the core's sizes against the drawn wiring
What was tried: the extracted netlist of attempt 2 at slow, 50 mV alternating input at 1 GHz, with
device widths scaled in place (build/work/coord): the reset PMOS doubled, the cross-coupled NMOS
doubled, both, and both with the latch bias halved; and the same netlist with every capacitor
removed.
Figure: clock to q at 50 mV of 435-465 ps as drawn, 375-445 ps with the scaled devices, and
200-210 ps with no wiring. The reset of rp, rn, dip and din ends within 10 mV of vdd before the
next edge only with the doubled reset devices. The input pair can't grow with the rest, because
the sampler's input capacitance (9.9 fF at tt) is held to 15 fF.

## Attempt 4: the sampler sized against the drawn wiring, and the input spine on metal 5
What was tried: the devices were sized on the extracted netlist with its wiring in place
(doc/notes/sampler-drawn-wiring.md): cross-coupled NMOS 4.5 um, cross-coupled PMOS 0.9 um, reset
PMOS 1.8 um, output inverters and drivers doubled. The quad was redrawn with these sizes, and the
input spine moved to metal 5 (doc/notes/sampler_quad-input-spine.md). The run was
`signoff run signoff/sampler_quad.toml` (build/signoff/sampler_quad, in the clean-clone CI run).
Figure: 345, 434, 259 and 547 ps at tt, slow, fast and slow_cold, so tt and fast now meet the row. The
wiring on each regenerating node is 13.5-14.8 fF. In the scaled netlist, the old sizes with a third
of the wiring read 413 and 427 ps (rise, fall) at slow, and sizes near the new ones (variant E10)
with half of it read 369-378 ps at slow and 408-416 ps at slow_cold.

## Status
Unmet at slow and slow_cold: best figures 434 and 547 ps (attempt 4, installed), against 400 ps.
The wiring, not the devices, sets the time. With the present sizes, less than half of today's wiring
a regenerating node is needed, and that asks for a core drawn as shared-diffusion rows with local
metal-1 gates and the trim switches beside the pair. Magic's device generator draws each device
with its own diffusion, so such a core needs its own drawing procedures. The row stays in
signoff/pending. The lanes simulate this extraction at every corner and carry data there.
