# ctle: tail headroom at a 0.7 V pad CM (plan's NMOS pair is short of it)

**Seen.** The plan's stage (NMOS pair with its gates on the pad, two tails of I/2 = 0.75 mA) cannot
keep the tails' Vds at 0.15 V with a 0.7 V input CM at slow_cold. With the sources held at 0.15 V,
an sg13_lv_nmos at L 0.13 um needs a gate of 0.824 V at W 40 um, 0.753 V at W 80, 0.694 V at W 160
and 0.645 V at W 320 (slow_cold; tt 0.738 / 0.662 / 0.599 / 0.546 V). Longer L lowers it a little
(reverse short-channel effect: 0.734 V at W 40, L 0.35) but no size reaches 0.7 - 0.15 V.
Runs: build/work/ctle/dev2.sp and dev3.sp, by hand, four corner headers.

**Cause.** Vth plus body effect of the lv NMOS at the cold slow corner; the tail needs its own
0.15 V below that. The 0.7 V CM is a specification limit and the 0.15 V a plan limit: neither eases.

**Fix.** Each ctle_stage lifts its input CM with a compensated divider to vdd: R1 = 14 k (input to
gate) with C1 = 186 fF across it, R2 = 26 k (gate to vdd) with C2 = 30 fF plus the gate, so
gate = vin + 0.35 (vdd - vin) flat in frequency (C1 / (C1 + C2 + Cgate) = R2 / (R1 + R2)). A 0.7 V
pad then sits at 0.85 V on the gate at slow_cold. The bias's replica input device takes its gate
from a divider tap at the same lifted level (0.783 vdd). Result (bench/ctle.sp): tail_vds_min_v
0.173 V at slow_cold, 0.244 V slow, 0.256 V tt, 0.281 V fast.

**Cost.** 3.7 dB of attenuation a stage (the DC gain is -10.8 dB at tt for the two stages, and the
boost codes still reach 14 dB); each pad leg draws 10 uA from vdd through the 40 k; each pad sees
about 65 fF (estimated) instead of the 15 fF the term cell assumes for the CTLE gate. The
shifter's match depends on the gate capacitance, which is not a kit cap: it varies with corner
(the boost at code 0 is +0.2 dB at fast and +1.5 dB at slow).
