# sampler: NAND2 switch-gate drive gave 0.9 mV offset at code 0 (fixed)

Cause: each open bit switch's gate was held high by a NAND2 whose pull-up was one PMOS on one side
and two on the other (set by the sign). The dip/din fall coupled through the switch Cgd and moved
the open gates unequally (1.09 V against 1.14 V on bit 5), so code 0 read -0.9 mV and "-0" +0.9 mV,
where the comparator alone reads 0 (build/work/sampler2/sweep.sp, sweep3.sp, opchk.sp, tt).

Fix: one inverter per bit drives the switch gates of both sides (trb_k = NOT tr_k); an open gate is
held by the same device on both sides. Bits 4 and 5 have x2 and x4 inverters. Code 0 now reads
0.05 mV (bench/sampler_fn.sp, tt and slow).
