# sampler_quad: the drawn quad's wiring makes the clock to q miss 400 ps (superseded by the compact core)

Seen: bench/sampler_quad.sp on the extracted quad (`signoff sim signoff/sampler_quad.toml
sampler_quad`, tt and slow then fast and slow_cold, two at a time). The runs of the present
drawing are kept in build/work/quad_core/sim_final_tt_slow and sim_final_fast_sc; the earlier
drawing's figures are those of this note's first version. The following table compares them.

| corner | clk_to_q_ps, earlier / now | slowest rise / fall now, ps | code-0 thresholds now, mV |
|---|---|---|---|
| tt | 482 / 439 | 439 / 409 | -1.7 to -1.9 |
| slow | 818 / 1000 | 1000 / 568 | -1.7 |
| fast | 361 / 334 | 334 / 309 | -1.5 to -2.1 |
| slow_cold | 691 / 626 | 626 / 566 | -0.9 to -1.3 |

A reading of 1000 ps at slow means that q did not rise within the bench's 1 ns window. A
transient of sampler 0 at slow (build/work/quad_core/slowdbg, on the drawing before the 1.2 um
unit fingers) shows q changing only after the clock's falling edge, when it changes at all, so
the fall figure there lies past the 470 ps high phase as well. The earlier drawing's 818 ps at
slow was of the same kind.

Cause: the regenerating nodes still carry 11 to 12 fF of wiring each. The next table gives the
wiring of one extracted sampler, earlier (build/signoff/scratch_one) and now
(build/work/quad_core/one.out), in fF.

| net | rp | rn | dip | din | q | qb |
|---|---|---|---|---|---|---|
| earlier | 16.0 | 15.5 | 15.3 | 15.5 | 15.1 | 16.8 |
| now | 12.4 | 12.4 | 11.5 | 11.5 | 9.4 | 11.5 |

Of rp's 12.4 fF, 3.2 fF lie between rp and rn, which move apart during regeneration, so that
part counts about twice. Each cross-coupled device's gate column stub runs through the channel
beside its own drain stub, which is on the partner net. A further 2.7 fF is coupling to dip, and
1.4 fF to sp. Each regenerating node still has seven or eight contacts, each with its own stub
through the eight-track channel (3.2 um), and rp spans 14 um from XMI1's gate to XM6's. The
trim switches' bus for dip starts past the output stage, 16 um from the centre.

This drawing changed the following (cells/sampler_quad.tcl). The core channel holds only the
switching nets, in mirror order about a shared dip/din track: eight tracks instead of twelve,
with the two vss shields left out and vbp taken under the NMOS row. The input pair is no longer
interleaved, so that dip and din stay on their own halves. The cross-coupled NMOS stand next to
the tail, so that rp and rn cross the centre only as far as their partners' gates. XM9 and XM10
stand beside the reset devices. The trim units, the latch bias, the bias diode and the two widest
trim switches are drawn as fingers of 1.2 um. The extraction holds 576 devices instead of 868,
sampler_quad.area_um2 went from 21524 to 15224 and sampler_quad.wiring_fF from 2027 to 1597.

The code-0 threshold moved from -2.4 mV to the values above and is still one-sided. Part of it
is the clock's coupling to qb (2.4 fF, against 0.06 fF to q), because qb's track lies next to the
clock's. Setting it to q's value in a copy of the tt netlist moved the thresholds from -1.5 mV to
-1.1 to -1.3 mV (build/work/quad_core/offs, on the drawing before the 1.2 um unit fingers). In one
sampler inp also carries 1.0 fF more than inn to vbp, whose track lies next to inp's. The rest of
the offset is not found.

What would mend it: a core drawn for capacitance rather than by channel, which the generator
cannot draw as it stands. The cross-coupled pairs, the reset devices and the latch bias of each
side would share diffusion and contacts in one row, with rp and rn crossing once at the centre
and each gate taken on local metal 1 rather than on a stub through the channel. The trim
switches would sit at the core's side with their drains on a short bus. From the earlier study
(build/work/quad_layout/c2q), about a quarter of the earlier wiring gave 321 ps at tt, so the
regenerating nodes need about 4 fF each to meet 400 ps at slow. Until then the sampler's own
design must leave room for about 12 fF on each regenerating node.

**Since.** The core is now drawn compact and sized against that drawing; its wiring and figures
are in doc/notes/sampler_quad-compact-core.md and doc/attempts/quad_clk_to_q.md (attempts 5 to 8).
