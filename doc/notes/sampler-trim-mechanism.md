# sampler: offset trim bias kicked by the tail (fixed)

Cause: the first trim hung NMOS current units (gate vb, source on the StrongARM tail) behind bit
switches on dip/din. The tail falls from its reset level (0.71 V) to 0 at each evaluation and pulled
vb from 0.70 to 0.54 V through the Cgs of the 126 units, during the integration the trim acts in.
Range +30 / -15 mV, uneven steps (build/work/sampler/cal.sp, tt). With an ideal vb the same cell
gave a monotonic trim (build/work/sampler/thr5.sp), so the bias, not the idea, failed.

Fix: PMOS current units with their sources on vdd, behind PMOS bit switches on dip/din. Nothing on
the bias swings with the tail. No clock is needed: in reset dip = din = vdd, so a unit has Vsd = 0
and no current; it conducts only as its node falls, and slows that fall (threshold up on dip).
The sign sets the unit gates (vbp on one side, vdd on the other) through static transmission
gates; each unit gate net and vbp have a cap_cmim to vdd. Bias: a PMOS diode of 4 units and an
rppd R_B to vss (Vsg 0.68 V at tt).
Run that shows it: bench/sampler_fn.sp by hand (build/work/sampler2/final_tt, final_slow):
LSB 2.9 mV, range +-172 mV at tt, monotonic at the 31/32 carry. Two more failures met on the way
have their own notes: sampler-trim-switch-cap.md, sampler-trim-carry.md, and one of gate drive,
sampler-trim-gate-drive.md.
