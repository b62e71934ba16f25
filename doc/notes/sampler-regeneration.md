# sampler: regeneration missed 400 ps at slow and slow_cold (fixed)

**Seen.** bench/sampler_fn.sp's clk_to_q_ps read 288 ps at tt, 405 ps at slow, 208 ps at fast and
474 ps at slow_cold against 400 ps (by hand, build/work/sampler_mend/base_fn2_CORNER). The quad's
locked row holds the extracted netlist to the same 400 ps, so the schematic must leave about 15 %
for the wiring: 340 ps or less at slow and slow_cold.

**Cause.** A transient at slow_cold, 5 mV, code 0 (build/work/sampler_mend/base_c2q_slow_cold,
times from the clock's mid-swing) shows where the time went. The input pair pulls dip and din to
0.4 V within 80 ps with 29 mV between them. The cross-coupled NMOS turn on only then, and their
gate-source capacitance couples the faster fall of dip into rn, so rp - rn starts with the wrong
sign (+2 mV at 60 ps). By 120 ps dip and din are below 0.1 V, the input pair is in triode and
its gain is gone. rp and rn reach the latch's CMOS midpoint with 47 mV between them at 140 ps.

That midpoint is 0.55 V at slow_cold, where Vdd - Vtn - |Vtp| leaves about 0.1 V for both latch
devices. With the clock held high, the operating point gives 3.1 uA in each latch device, gm
69 uS (NMOS) and 55 uS (PMOS) (op_slow_cold). The differential admittance of rp/rn at that
point is 11.5 fF against -109 uS, a time constant of 105 ps (cp_orig_sc). Of the 11.5 fF, the
rp/rn inverters take 2.5 fF, the reset PMOS 0.5 fF, the 1.5 um NMOS 3.3 fF and the 1.0 um PMOS
2.3 fF. rp - rn took 170 ps to grow from 47 to 300 mV (308 ps). After that, sp crossed
vdd/2 at 340 ps, qb at 431 ps and q at 474 ps. The same nodes held at a common level of 0.75 V
give -222 uS against 9.0 fF, or 41 ps (cp_orig_sc_0.75).

Latch sizes alone do not mend it, because the devices add about as much capacitance as gm at the
midpoint. A 3 um or 4 um NMOS pair gave 501 and 534 ps (c2q_v1_sc, c2q_v2_sc), since it also
couples more of the wrong sign, and a 3 um PMOS pair gave 520 ps (c2q_v5_sc). Larger output
stages did not help either (sampler-clk-to-q.md).

**Fix.** Three changes, and a trim rescaled to match. The run folders named here are under
build/work/sampler_mend.

1. Latch bias, two new devices (MLp, MLn). Each is 4 trim units (0.6/0.5 um, gate vbp) from vdd
   into rp and rn, 23 uA at tt and 17 uA at slow_cold (bias_final_CORNER). They hold the common
   level of rp and rn at 0.6 to 0.7 V while the latch regenerates, where the NMOS has gm. They
   carry no current in reset (rp = rn = vdd). The bias alone (then as 8 units of 0.3/0.5 um)
   gave 460 ps at slow_cold (c2q_v6_sc).
2. Input pair 3 to 6 um and tail 4 to 8 um. This gives more current through integration, and after
   it a lower resistance from the latch NMOS sources to vss. With the bias, a 6 um pair on a
   10 um tail gave 380 ps at slow_cold (s/c4_slow_cold).
3. Skewed gates after the core, sized for the edge that is timed. MI goes from 1.0/0.5 to
   1.5/0.3 um (P/N), with a trip of 0.61 to 0.71 V over the corners (trip/), below the biased
   common level. MJ goes from 0.6/0.3 to 0.3/0.8 um. The cross-coupled PMOS go from 1.0 to
   0.3 um, since with the bias they only restore the loser. With these, slow_cold gave 332 ps.

The doubled input gm cut the LSB to 1.8 mV at tt with the old units (fn_e1_tt). The trim units go
from 0.3/0.5 to 0.6/0.5 um (about 6 uA each). The bias diode becomes 2 of the same 0.6/0.5
device instead of 4 x 0.3/0.5, so diode and units share one geometry, and R_B goes from 85 to
90 um for an LSB of 3.0 mV at tt. Switch widths and the trim's meaning are unchanged.

The following table gives bench/sampler_fn.sp by hand, each cell before / after: before from
base_fn2_CORNER, after from fn_final_CORNER (the netlist that xschem writes from the final
cells/sampler.sch).

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| clk_to_q_ps | 288 / 233 | 405 / 332 | 208 / 169 | 474 / 332 |
| clk_to_q_c63_ps | 501 / 339 | 1000 / 417 | 436 / 310 | 1000 / 521 |
| thr_c0_mv | 0.05 / 0.05 | 0.05 / 0.05 | 0.05 / 0.05 | 0.73 / 0.05 |
| lsb_mv | 2.93 / 2.98 | 2.78 / 2.59 | 3.27 / 3.37 | 2.34 / 2.59 |
| carry_step_mv | 3.13 / 2.15 | 3.22 / 2.34 | 3.22 / 2.64 | -3.52 / 2.05 |
| range_pos_mv / range_neg_mv, after | 155 / -155 | 160 / -161 | 175 / -175 | 150 / -150 |
| hysteresis_mv | 0.04 / 0.04 | 0.39 / 0.37 | 0.04 / 0.04 | 2.36 / 0.08 |
| kick_peak_mv | 1.06 / 1.29 | 0.69 / 1.14 | 1.72 / 1.74 | 1.08 / 1.94 |
| kick_settle_ps | 225 / 125 | 0 / 111 | 231 / 153 | 383 / 114 |
| min_input_mv | 0.13 / 0.10 | 5.49 / 1.38 | 0.08 / 0.07 | 12.7 / 1.35 |
| cin_ff | 5.25 / 9.85 | 4.95 / 9.29 | 5.46 / 10.32 | 5.09 / 9.68 |

Before the fix, the slow_cold readings at codes 31, 32 and 63 were not thresholds, because q had
not resolved near them (sampler-trim-large-codes.md). Its carry step is given as read and its range
is left out.

The bench has since taken the quad form (sampler 0 of sampler_quad measured, the other three in
reset on the same input). The run for the record, `signoff sim signoff/ocapick.toml sampler_fn
--corner tt,slow,fast,slow_cold -j 4` (build/signoff/ocapick.sim.sampler_fn/spec/sampler_fn),
gave the following figures after the fix. The quad form by hand gave 287 and 474 ps before at tt
and slow_cold (fnq_base_CORNER) and the same figures as below after (fnq_final_CORNER).

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| clk_to_q_ps | 233 | 331 | 168 | 332 |
| clk_to_q_c63_ps | 339 | 417 | 312 | 521 |
| lsb_mv / carry_step_mv | 2.98 / 2.25 | 2.59 / 2.34 | 3.37 / 2.64 | 2.54 / 2.15 |
| range_pos_mv / range_neg_mv | 155 / -155 | 161 / -161 | 176 / -176 | 151 / -151 |
| hysteresis_mv | 0.06 | 0.41 | 0.08 | 0.12 |
| kick_peak_mv / kick_settle_ps | 1.24 / 79 | 0.95 / 0 | 1.36 / 152 | 1.68 / 112 |
| cin_ff | 9.85 | 9.30 | 10.41 | 9.68 |

**Cost.** The input capacitance is nearly doubled, within the 15 fF that bench/ctle.sp budgets for
each sampler on the CTLE output. The larger input pair kicks harder (kick_peak_mv). The kick settles
sooner because the decision comes sooner. In the single-sampler bench at slow it passed 1 mV (1.14
mV, 111 ps where it read 0), but in the quad form it stays under (0.95 mV). The sampler's supply
current at 1 GHz at tt (5 mV input, alternating decisions) rises from 79 to 102 uA (123 uW, so 0.49
mW for the four against the 1.0 mW budget). The 8 um tail gate raises the clkbuf's current from 67
to 74 uA (pw_base_tt, pw_final_tt). vbp now carries a 21 mV ripple at tt from the latch bias, the
same at every decision. The unit gate nets behind the sign gates see 0.7 mV (gl_final_tt).

**Checks.** Glitch runs with the same 5 mV input at every edge (gl_final_CORNER): q stays above
1.10 V and qb below 23 mV at every corner, and the losing side's sp or sn peaks at 118 mV
at fast (0.14 V before).
