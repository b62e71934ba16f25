# sampler_quad: the core's drawn wiring set the clock to q; the core redrawn compact (improved, open at slow_cold)

**Seen.** The quad as first drawn carried 14.81, 14.89, 13.55 and 13.71 fF of wiring on rp, rn,
dip and din of every sampler (2.77 fF of it between rp and rn), and bench sampler_quad read 345,
434, 259 and 547 ps clock to q at tt, slow, fast and slow_cold against 400 ps
(doc/attempts/quad_clk_to_q.md, attempt 4; design review of the drawn quad, Q1).

**Cause.** The script drew one diffusion a device in a row from the centre out and gave every
contact its own metal-2 stub through an eight-track channel between the NMOS row and the band, so
each regenerating node ran about 50 um of metal 1 to 4. Sizing against that wiring (attempts 1 to
4) only traded gm for capacitance.

**Fix.** cells/sampler_quad.tcl now draws the core itself as shared-diffusion strips, its own
diffusion, poly, contacts and metal, in the middle of the NMOS and band rows; the rest of the
sampler keeps the row placer and the channels.

1. NMOS, one strip a side from the centre out: the tail's four fingers, then the input pair and the
   cross-coupled NMOS in series on one diffusion (tail, inp, dip, rn, rp, rn, dip, inp, tail, and
   again), so dip is the diffusion between XM1 and XM3 and needs no wire between them. The pair's
   gates join on a bar below, the latch's on a bar above.
2. PMOS, 3.0 um above the NMOS: reset, cross-coupled PMOS and latch bias share one diffusion a
   side (vdd, clk, rp, clk, vdd, rn, rp, vbp, vdd, vbp, rp); the rp inverter, dip's reset PMOS and
   the trim switches stand on the next strips beside it. dip reaches the switches by one metal-1
   riser and a strap under them.
3. rp and rn cross the centre once, each on one metal-2 line (1.0 and 1.9 um over the NMOS), with
   every drain and gate reaching its line by a metal-1 riser. The cross-coupled gate bars take
   their contacts just inside the innermost gate, so that the lines overlap for 3.7 um only.
4. On wide fingers rp, dip and vdd contacts use one cut at the end their wire leaves from (rp at
   the NMOS top and the PMOS bottom), so that their metal-1 columns do not face each other along a
   finger: rp went from 4.93 to 4.30 fF and dip from 3.27 to 2.80 fF.
5. The core channel (q, sp/snb, spb/sn, qb, clk at 0.92 um pitch) runs over the core's well tie,
   and the NMOS row beside the core stands right under it, so that the output stage reaches its
   tracks in a step: sp went from 7.8 to 5.6 fF and q from 10.9 to 8.3 fF. The input tracks under
   the NMOS row are at 0.92 um too; the trim channel (static switch gates, the sign, the unit
   nets) keeps 0.46 um, where 0.92 um would make the sampler 8.7 um taller.
6. The extracted nets are labelled: in build/layout/sampler_quad_sim.spice sampler i has rp<i>,
   rn<i>, dip<i>, din<i> and tail<i>, and `make layout` prints their wiring.

The sizes were then chosen on the extraction (cells/sampler.sch): cross-coupled NMOS 3.0 um
(4.5 um read 10-17 ps slower at slow_cold), cross-coupled PMOS 0.45 um, reset PMOS 1.2 um, rp/rn
inverters 3.0/0.6 um, spb/snb inverters 0.6/2.4 um and q drivers 4.0/1.6 um. Near-minimum
inverters on rp and rn (0.75/0.15 um) read 525 and 544 ps at slow_cold on one decision, because
sp and sn carry 5.6 fF of wire to the output stage beside the core (deck one.sp, scale*.py and
the variants in build/work/compact_core).

The following table gives the wiring of every sampler, `make layout` (all four samplers alike), in fF.

| net | first drawing | compact core |
|---|---|---|
| rp, rn | 14.81, 14.89 | 4.64, 4.53 |
| dip, din | 13.55, 13.71 | 2.86, 2.80 |
| rp to rn | 2.77 | 0.92 |

The next table gives bench sampler_quad on the extraction, slowest of the four samplers
(`signoff run signoff/sampler_quad.toml -j 2`, build/signoff/sampler_quad, copied to
build/work/compact_core/signoff_run), against the first drawing (attempt 4).

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| clk_to_q_ps, first drawing | 345 | 434 | 259 | 547 |
| clk_to_q_ps, compact core | 277 | 390 | 207 | 428 |
| tau_ps (rp - rn from 20 to 200 mV) | 46 | 63 | 36 | 52 |
| decided (q switched before the clock falls) | 1 | 1 | 1 | 1 |
| code-0 thresholds, mV | -0.1 to -0.5 | -0.3 | -0.1 to -0.3 | -0.3 |

Bench sampler_fn on sampler 0 of the extraction (`signoff sim signoff/ocapick.toml sampler_fn
--corner tt,slow,slow_cold`, build/work/compact_core/fn2, and `--corner fast`, fn3) read the
following. Its hysteresis is the difference of two samplers' thresholds, so on the extraction it
includes their offsets' difference.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| clk_to_q_ps | 275 | 395 | 197 | 433 |
| cin_ff | 12.2 | 11.8 | 12.6 | 12.1 |
| range_pos_mv / range_neg_mv | 162 / -159 | 173 / -171 | 171 / -166 | 176 / -146 |
| carry_step_mv (+31 to +32) | -4.6 | -7.7 | 2.2 | -3.5 |
| hysteresis_mv | -0.1 | -1.3 | -0.1 | -1.3 |
| kick_peak_mv / kick_settle_ps | 2.9 / 128 | 1.4 / 45 | 3.3 / 200 | 1.8 / 64 |
| clk_to_q_c63_ps | 410 | 533 | 381 | 1000 (no decision) |

**Still open.** slow_cold misses 400 ps by 28 ps, and the wiring budgets (4 fF a regenerating
node, 0.5 fF between rp and rn) are missed by 0.6 and 0.4 fF. With rp and rn's wiring removed from
the netlist, one decision at slow_cold read 71 ps faster, and with sp, sn, q and qb's 44 ps
(capscale.py). Of the 0.92 fF between rp and rn about 0.23 fF lies between the two lines and most
of the rest between each drain contact and its neighbouring cross-coupled gates, which is in
every drawing of this pair. The regeneration time constant is 52 ps at slow_cold, under the 60 ps
past which the plan names the double-tail latch; the remaining time is integration (116 ps to
20 mV) and the common-level phase after 200 mV. The row stays in signoff/pending
(doc/attempts/quad_clk_to_q.md). The trim's largest carry reads negative on the extraction
(doc/notes/sampler_quad-trim-clock.md), and the smaller reset PMOS leave -1.3 mV of hysteresis at
slow and slow_cold (0.4 and 0.1 mV before).

**Cost.** The sampler is 31.1 um tall against 25.0 um and the quad's drawn area 20,615 um2 against
15,471 um2, because the core's PMOS and its well tie stand under the core channel. The merged
extraction holds 296 devices, as before.
