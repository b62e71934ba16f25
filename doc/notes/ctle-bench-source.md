# ctle: the block bench drove the pads from 0 ohm

**Seen.** bench/ctle.sp put ideal voltage sources on the CTLE's inputs (doc/design_review.rst,
Q14), while the lane (cells/rx_afe.spice, bench/lane.py) and bench/blocks.py drive the pads from
50 ohm a side with the term cell and its pad capacitance in place. The bench's DC figures feed the
rows ctle_out_cm, ctle_out_cm_supply_temp, ctle_tail_vds and ctle_tail_vds_idle.

**Cause.** With 0 ohm on the pads, neither the source impedance nor the termination's loading
entered any figure. The idle's 0.39 V was forced onto the pads whatever the termination's
resistance, and the pad CM was the source's by construction, so the floating centre tap was never
checked.

**Fix.** The pads are driven as in the lane. The TX is a Thevenin source of EMF cm +- vid a leg
behind 50 ohm a side, so vid is the differential that a matched 100 ohm load would see. The term
cell sits on the pads with its centre tap on its own 2 pF, on a supply of its own so that idd_ma
stays the CTLE's. At every run the deck picks the trim code closest to 100 ohm at a 0.8 V CM and
1 kHz (the lower code on a tie), which is the rule by which bench/blocks.py sets the lane's code.
The output-pole probe has its own TX and term. New figures are term_code, term_rdiff_ohm,
term_rdiff_c0_ohm to term_rdiff_c7_ohm, pad_cm_v, pad_cm_lo_v, pad_cm_hi_v, pad_vid_idle_mv,
pad_gain_dc_db and pad_gain_1g_db. Every earlier figure name is kept.

Three groups of figures change their meaning:
- cm (0.7, 0.8 and 1.0 V) is now the TX's CM. The pads sit 0.3 to 0.6 mV above it, because the
  lift draws about 7.8 uA a leg from vdd through the 50 ohm source. The centre tap therefore
  floats, and the pads' CM is the TX's.
- The idle and the linearity points (vid 0.39, 0.02 and 0.4 V) are set on a matched load, and the
  pads see what the term's resistance makes of them: 388 to 399 mV in the idle (pad_vid_idle_mv).
- dc_gain_cN_db, boost_cN_db, peak_cN_db and bw_ghz are taken from the matched load's voltage
  (half the TX's differential EMF) to the CTLE's differential output, where they were taken from
  the pads. They now include the divider of the source into the term, the pad capacitance and
  the CTLE's input. pad_gain_dc_db and pad_gain_1g_db give that divider alone (TX to pads, code 0).

The rows read the same nodes as before: the output CM, and the tails' source nodes inside both
stages.

The following table gives the figures before and after the fix. Runs: `signoff sim
signoff/ocapick.toml ctle --corner C -j 1` at each corner, schematic. The before runs used the
committed deck at the same cells.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| term code (R_diff, ohm) | 3 (101.4) | 7 (98.5) | 1 (98.7) | 6 (100.2) |
| output CM (V), before / after | 0.7999 / 0.7999 | 0.7610 / 0.7610 | 0.8397 / 0.8397 | 0.7624 / 0.7624 |
| pad CM at TX CM 0.7 / 0.8 / 1.0 V (V), after | 0.7005 / 0.8004 / 1.0002 | 0.7004 / 0.8003 / 1.0001 | 0.7006 / 0.8005 / 1.0003 | 0.7004 / 0.8003 / 1.0001 |
| lowest tail Vds, CM 0.7 V (V), before / after | 0.3105 / 0.3105 | 0.2718 / 0.2718 | 0.3502 / 0.3505 | 0.2035 / 0.2034 |
| lowest tail Vds, idle (V), before / after | 0.2531 / 0.2525 | 0.2347 / 0.2345 | 0.2863 / 0.2869 | 0.1614 / 0.1601 |
| pads' differential in the idle (mV), after | 395 | 393 | 388 | 399 |
| output's DC differential in the idle (mV), before / after | 86.4 / 87.6 | 89.7 / 90.3 | 87.5 / 87.1 | 107.4 / 110.0 |
| DC gain, code 0 (dB), before / after | -13.20 / -13.14 | -13.03 / -13.10 | -13.03 / -13.08 | -11.52 / -11.51 |
| boost at 1 GHz, code 7 (dB), before / after | 14.82 / 14.82 | 14.60 / 14.59 | 13.62 / 13.62 | 15.74 / 15.74 |
| bandwidth, code 0 (GHz), before / after | 12.48 / 11.51 | 9.99 / 9.59 | 13.96 / 12.55 | 11.07 / 10.50 |
| output pole, stage 1 / stage 2 (GHz), after | 2.91 / 2.69 | 2.53 / 2.32 | 3.33 / 3.16 | 2.57 / 2.34 |

Over the supply and temperature mixes (1.14 and 1.26 V, -40 and 125 C) at tt, slow and fast the
output CM reads 0.7588 to 0.8407 V, as before (0.7588 to 0.8407 V). Every row still holds at the
four corners. The idle's tail headroom at slow_cold falls by 1.2 mV to 0.160 V, because the term
at code 6 reads about 105 ohm in the idle at a 0.7 V CM and puts 399 mV on the pads. The bandwidth
falls by 0.4 to 1.4 GHz, because the source and term (25 ohm a leg) with the pad node's
capacitance form a pole near 30 GHz. The pad divider reads -0.07 to +0.06 dB at DC and moves by
less than 0.01 dB from DC to 1 GHz, so the boost per code is unchanged within 0.01 dB.

**Cost.** One ngspice run at tt takes 40 CPU s against 26 s before: the term cell's devices are in
every analysis, and the code search adds one operating point and eight 1 kHz points. The probe's
own term is 5.5 s of this, and it moves the stage-1 pole by 10 MHz.
