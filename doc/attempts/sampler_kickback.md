# sampler_kickback: the kick's data-dependent residual at the next samplers' apertures

Row: sampler_fn.kickback_mv at most 0.5 mV at every corner (signoff/ocapick.toml), on the
extracted quad: the largest |r| over 25 ps before to 100 ps after the edges of the samplers at
+250 and +500 ps, for decisions at 5 and 50 mV about the threshold (doc/notes/sampler-kickback.md).
As drawn it reads 3.22 mV at tt and 3.04 mV at slow_cold (runs /tmp/sbench/fn3_tt, fn3_sc).

## Attempt 1: linear neutralising capacitors on a scratch copy of the extraction
What was tried: an ideal capacitor from each input to the opposite drain node (inp to din, inn to
dip) in all four samplers of a copy of the extracted netlist, 1 to 5 fF a side, sampler 0 clocked
at 1 GHz as in bench sampler_fn, 2 ps largest step (scratch runs in /tmp/sbench/w, k_CORNER_SIZE).
Figure: 3.31, 2.33, 1.40, 0.66, 0.60, 0.78 and 1.61 mV at tt for none, 1, 2, 3, 3.5, 4 and 5 fF;
2.80, 2.26, 1.43, 0.46, 0.45, 0.87 and 2.11 mV at slow_cold. At 3-3.5 fF the 50 mV decision leaves
0.60-0.66 mV at +250 ps at tt. The input capacitance rises by the neutraliser's value: 16.30 fF at
tt with 3 fF against 15 fF.

## Attempt 2: NMOS neutralisers with drain and source joined
What was tried: an sg13_lv_nmos of 3 um by 0.13 um in place of each capacitor of attempt 1, gate on
the input, drain and source on the opposite drain node.
Figure: 0.63 mV at tt, 1.58 mV at slow_cold (the 50 mV decision at +250 ps overshoots, since the
device's channel forms only while its drain node is low).

## Attempt 3: a capacitor and a small NMOS together
What was tried: the capacitors of attempt 1 with the NMOS of attempt 2 beside them: 2.5 fF and
1 um, 2 fF and 1.5 um, 3 fF and 0.5 um.
Figure: 0.50, 0.51 and 0.55 mV at tt; 0.93, 1.25 and 0.60 mV at slow_cold. The best linear
capacitor (3.5 fF: 0.60 and 0.45 mV) remains the best compromise found.

## On the compact core (no change to the schematic)
What was run: the compact core as drawn (doc/notes/sampler_quad-compact-core.md), each clock phase
loaded as in rx_afe, `signoff sim signoff/ocapick.toml sampler_fn --corner CORNER -j 1` (runs
/tmp/sb2/fn_CORNER).
Figure: 2.16, 1.53, 2.92 and 1.70 mV at tt, slow, fast and slow_cold against 0.5 mV, each at the
+500 ps sampler's aperture after the reset (5 mV decisions). Attempts 1 to 3 were made on the old
drawing and are not repeated here.
