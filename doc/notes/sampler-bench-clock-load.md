# sampler: the benches' clock load past the quad did not match rx_afe (fixed)

**Seen.** Benches sampler, sampler_fn and sampler_quad loaded each clock phase past the quad with
20 fF, described as the deserialiser's clock pin and wire, and bench/blocks.py with 10 fF for the
div4 or its dummy. In cells/rx_afe.spice each phase k0-k270 now carries 25 fF of wire, its deser4's
clock pin, and div4 on k0 or a div4 held in reset on k90-k270, and cells/clkbuf.sch was resized for
that load (about 26 ps edges at tt).

**Cause.** The benches were written before the clock network took its present form.

**Fix.** Benches sampler, sampler_fn and sampler_quad place 25 fF of wire (cparasitic, which
follows the cap corner) and 15 fF (an ideal capacitor) for the two cells on each phase. The 15 fF
is the cells' charge-equivalent capacitance at the clock's vdd/2 crossing. A scratch deck
(/tmp/sb2/ceq) drives a clkbuf from 50 ohm with 30 ps edges into 25 fF of wire, a deser4 (d and ld
at ground) and a div4 held in reset, and integrates the current into the two clock pins. A second
clkbuf in the same deck drives 25 fF and an ideal capacitor in their place. The following table
gives the charge into the two pins over the clock's vdd/2 (up to the crossing) and over vdd (the
whole edge), and the shift of the second buffer's output crossing with 15 fF in place of the cells
(positive: later).

| corner | rise to vdd/2 (fF) | fall to vdd/2 (fF) | whole edge (fF) | shift with 15 fF, rise / fall (ps) |
|---|---|---|---|---|
| tt | 15.1 | 14.0 | 20.9 | -0.04 / +0.13 |
| slow | 14.5 | 13.4 | 20.0 | +0.09 / +0.35 |
| fast | 15.9 | 14.7 | 22.0 | -0.13 / 0.00 |
| slow_cold | 14.5 | 13.2 | 20.1 | +0.08 / +0.35 |

With 20 fF (the whole edge's charge) in place of the cells the crossing came 0.5 to 1.5 ps late,
so 15 fF is kept: it places the clock edge at the quad within 0.35 ps of the real cells at every
corner, at no cost in simulation. The deser4 and div4 themselves would add 504 transistors to the
316 of the extracted quad in each bench.

Bench/blocks.py keeps the real cells. Its clock run (the deck that already held the phase's deser4
behind a probe) now has a div4 in reset on the same probe, so the charge-equivalent capacitance it
hands the decision run covers both pins. The 10 fF became 25 fF of wire.

Bench sampler_quad's output load (dload) follows deser4's new data input: two minimum inverters
(0.3 / 0.6 um) in place of a transmission gate and the master's inverter, with the same 10 fF of
wire as rx_afe. In rx_afe the qb outputs end at the quad, but the bench loads qb as q, so that the
latch stays balanced and both edges are timed.
