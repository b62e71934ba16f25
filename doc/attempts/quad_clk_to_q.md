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

## Attempt 5: the core redrawn compact
What was tried: cells/sampler_quad.tcl draws the core itself as shared-diffusion strips
(doc/notes/sampler_quad-compact-core.md): input pair and cross-coupled NMOS in series on one
diffusion a side, reset, cross-coupled PMOS and latch bias on one diffusion a side 3.0 um above,
the trim switches beside them, rp and rn crossing once on metal 2. The rp/rn inverters were made
near-minimum (0.75/0.15 um) and the q drivers 1.6/0.8 um, as for the deserialiser's input alone.
Figure: 588.6 ps at slow_cold (`signoff sim signoff/sampler_quad.toml sampler_quad --corner
slow_cold`, build/work/compact_core/run1), with 4.93 and 4.91 fF on rp and rn and 3.27 fF on dip.
rp and rn parted from 20 to 200 mV with a 54 ps time constant, but sp and sn rose only as rn or rp reached
0.1 V: they carried 7.8 fF of wire to the output stage outside the core, which a 0.75 um PMOS
could not lift in time.

## Attempt 6: one cut a contact, the output stage's NMOS raised under its channel
What was tried: rp, dip and vdd contacts of the wide fingers with one cut at the end their wire
leaves from, and the NMOS row beside the core raised right under the core channel, so that the
output stage's gates and drains reach their tracks in a step.
Figure: rp and rn 4.30 and 4.31 fF, dip 2.80 fF, sp 5.6 fF (from 7.8) and q 8.3 fF (from 10.9).
One decision of sampler 0 at slow_cold (build/work/compact_core, one.sp) read 525 ps falling and
544 ps rising with the near-minimum inverters, and 425 and 446 ps with the first drawing's output
sizes (rp/rn inverters 3.0/0.6, spb/snb 0.6/1.6, q drivers 3.2/1.6 um).

## Attempt 7: the core sized against its compact drawing
What was tried: device widths scaled in the extracted netlist (build/work/compact_core, scale*.py),
then drawn: cross-coupled NMOS 3.0 um (4.5 um read about 11 ps slower), cross-coupled PMOS
0.45 um, reset PMOS 1.2 um, rp/rn inverters 3.0/0.6 um, spb/snb inverters 0.6/2.4 um, q drivers
4.0/1.6 um. A wider tail gained 10-20 ps in the netlist but was not taken, because it shrinks the
trim's range, already at its plan's edge. Bit 5's switch gate next to the clock's trim track made
code 32 read 13 mV below code 31 at tt; a vss shield between them was added (`make layout`,
single-decision thresholds +4.5 mV from code 31 to 32 at tt, build/work/compact_core/thr.py).
Figure: 277, 390, 207 and 428 ps at tt, slow, fast and slow_cold (`signoff run
signoff/sampler_quad.toml -j 2`, build/signoff/sampler_quad, copied to
build/work/compact_core/signoff_run), regeneration time constant 46, 63, 36 and 52 ps, every
sampler deciding before its clock falls; rp and rn 4.64 and 4.53 fF, dip and din 2.86 and 2.80 fF,
0.92 fF between rp and rn. Bench sampler_fn on sampler 0 read 275, 395, 197 and 433 ps at tt,
slow, fast and slow_cold (`signoff sim signoff/ocapick.toml sampler_fn`,
build/work/compact_core/fn2 and fn3).

## Attempt 8: contact cuts on the narrower fingers, no clock wire between rp and rn
What was tried: one cut a contact also on the 0.6-0.75 um fingers (metal 1 0.22 x 0.42 um), and
the tail's clock bar taken to the clock's feed on metal 4 instead of a metal-1 column between the
rp and rn risers (build/work/compact_core/sampler_quad_attempt8.tcl).
Figure: rp and rn 4.44 and 4.34 fF, dip 2.62 fF, 0.94 fF between rp and rn; one decision at
slow_cold read 420 and 425 ps against 422 and 425 ps. Not kept: no gain on the row for a new
verification of the trim.

## Status
Unmet at slow_cold: best figure 428 ps (attempt 7, installed), against 400 ps; tt, slow and fast
meet at 277, 390 and 207 ps. The regeneration time constant is 52 ps at slow_cold, under the 60 ps past which the plan
names the double-tail latch. In the netlist, removing rp and rn's 4.6 fF of wire took 71 ps off one
decision at slow_cold and removing sp, sn, q and qb's took 44 ps (capscale.py): what remains is the
compact core's own wire between the NMOS and PMOS strips (3.0 um apart, the rp and rn lines
between) and the contact-to-gate fringes of the cross-coupled pair. The row stays in
signoff/pending.
