# sampler: the kick of a decision reaches the next samplers' apertures (open)

**Seen.** Bench sampler_fn now prints the data-dependent residual of the kick on the shared input
at the next samplers' apertures (row sampler_kickback, at most 0.5 mV). With vd = v(inp) - v(inn)
at a time tau after sampler 0's clock edge, the residual is r(tau) = (vd after a 1 - vd after a 0)/2
less the overdrive. The source (500 ohm into 50 fF a leg) has settled to within 5 uV at every tau
used, so r is the kick alone. The figure is the largest |r| over 25 ps before to 100 ps after the
next samplers' edges (tau = 225-350 ps and 475-600 ps), for decisions at 5 mV (slow) and 50 mV
(about the eye's half-height, fast) about the threshold. The following table gives the figures on
the extracted quad (`signoff sim signoff/ocapick.toml sampler_fn --corner CORNER -j 1`, runs
/tmp/sbench/fn4_CORNER).

| residual, mV | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| +250 ps, 5 mV | 0.37 | 0.37 | 1.07 | 0.58 |
| +500 ps, 5 mV | 3.13 | 1.47 | 4.49 | 1.90 |
| +250 ps, 50 mV | 1.11 | 1.32 | 1.27 | 3.04 |
| +500 ps, 50 mV | 3.22 | 1.42 | 4.59 | 1.87 |
| kickback_mv | 3.22 | 1.47 | 4.59 | 3.04 |

At the instants themselves (+250 and +500 ps) the residual reads 0.35 and -0.41 mV at tt for the
5 mV decisions (scratch run at 1 ps, /tmp/sbench/w/kick_tt), but it peaks at 3.2 mV 600 ps after the edge, 100 ps after the +500 ps sampler's
edge and 100 ps after the deciding sampler's own reset, which restores its drain nodes from
unequal states. At 50 mV the decision comes earlier, and its kick reaches the +250 ps sampler's
aperture (1.1 mV at tt, 3.0 mV at slow_cold, where it peaks at 4.2 mV 194 ps after the edge).

The settle-time figure (kick_settle_ps, the last time the input is more than 1 mV from its value
at the end of the window) stays printed: it reads the same transient at no cost, and the crossed
corners' row sampler_kick_settle reads it. It reads the time of the decision, not what the next
samplers see (139 ps at tt, where the residual reaches 3.2 mV at +600 ps), so the kickback budget
is held by the row sampler_kickback alone, and signoff/pending no longer carries
sampler_kick_settle.

**Cause.** The input pair's gate-drain capacitance and its channel charge, which both change as dip
and din part in the regeneration and again as the reset restores them. The extraction adds 0.20 fF
from each input to its own drain node and 0.88 fF from inp (0.13 fF from inn) to the trim bias.

**Neutralisation, by simulation on a scratch copy of the extracted netlist.** A capacitor from
each input to the opposite drain node (inp to din, inn to dip) in all four samplers, or an NMOS
with its gate on the input and drain and source on that node, residual as above at a 2 ps
largest step, worst of the four windows in mV (scratch runs in /tmp/sbench/w, k_*, m_* and cm_*):

| neutraliser, each side of each sampler | tt | slow_cold |
|---|---|---|
| none | 3.31 | 2.80 |
| 1 fF | 2.33 | 2.26 |
| 2 fF | 1.40 | 1.43 |
| 3 fF | 0.66 | 0.46 |
| 3.5 fF | 0.60 | 0.45 |
| 4 fF | 0.78 | 0.87 |
| 5 fF | 1.61 | 2.11 |
| NMOS 3 um / 0.13 um, drain and source joined | 0.63 | 1.58 |
| 2.5 fF and NMOS 1 um | 0.50 | 0.93 |
| 2 fF and NMOS 1.5 um | 0.51 | 1.25 |
| 3 fF and NMOS 0.5 um | 0.55 | 0.60 |

About 3-3.5 fF, more than the pair's 6 um of gate-drain overlap, brings slow_cold within 0.5 mV
and leaves 0.60-0.66 mV at tt (the 50 mV decision at +250 ps), so neutralisation alone does not
reach the row on today's extraction. At 4 fF the 5 mV decision at +500 ps overshoots (0.78 mV at
tt), while the 50 mV one at +250 ps still reads 0.56 mV. The MOS neutraliser's channel forms only
while its drain node is low, so it tracks the pair at tt and overshoots at slow_cold, alone or
beside a capacitor. No neutraliser tried meets 0.5 mV at both corners.

**Input capacitance.** With all four clocks high, bench sampler_fn's input capacitance (one
sampler's share) reads 13.30 fF at tt and 13.05 fF at slow_cold as drawn, and 16.30 and 15.95 fF
with 3 fF neutralisers (16.80 and 16.43 fF with 3.5 fF; scratch ac runs in /tmp/sbench/w,
c_CORNER_SIZE). Each neutraliser adds its own value, since the drain node it meets sits at a rail
in both states. Against the 15 fF budget, a 3 fF neutraliser therefore needs about 1.3 fF less
input capacitance elsewhere, for example from the input wiring, which carries 4.6 fF to vss and
1.4 fF to vdd over the quad as drawn.

**What would mend it.** A linear neutraliser of about 3-3.5 fF a side (MIM or metal finger
capacitor) with about 1.5 fF less input wiring, together with the redrawn core, whose regenerating
nodes swing faster with less wiring, and a re-run of the row on the redrawn quad. The size needs
re-checking there, since the overlap part stays and the wiring part goes.

## On the compact core

The following table gives the figures on the extracted compact quad (doc/notes/
sampler_quad-compact-core.md), with each clock phase loaded as in rx_afe (doc/notes/
sampler-bench-clock-load.md), from `signoff sim signoff/ocapick.toml sampler_fn --corner CORNER -j
1` (runs /tmp/sb2/fn_CORNER).

| residual, mV | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| +250 ps, 5 mV | 0.70 | 0.47 | 0.51 | 0.51 |
| +500 ps, 5 mV | 2.16 | 1.53 | 2.92 | 1.70 |
| +250 ps, 50 mV | 0.37 | 0.36 | 0.26 | 0.45 |
| +500 ps, 50 mV | 2.05 | 1.51 | 2.66 | 1.58 |
| kickback_mv | 2.16 | 1.53 | 2.92 | 1.70 |

Against the old drawing (first table, with the old clock load) the worst residual is 33 %, 36 %
and 44 % lower at tt, fast and slow_cold and 4 % higher at slow. The kick at +250 ps now lies
within 0.2 mV of the row at every corner, and what remains
is the reset's kick at +500 ps, 100 ps after the deciding sampler's own reset. The neutraliser of
doc/attempts/sampler_kickback.md was sized on the old drawing and has not been tried on this one.
