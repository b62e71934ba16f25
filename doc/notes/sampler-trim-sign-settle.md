# sampler: a change of the trim's sign bit settles in 15 to 60 ns, the trim waits 16 ns

**Seen.** In hand runs of bench sampler's deck (seed 1, extracted compact quad, ideal bit
sources), sampler 1's code was changed from 0 to -32 with the clocks running. Its decisions read
as at code 0 until 14.7 ns after the change and as at -32 from 16.7 ns at tt. At slow_cold with
the clock at 10 ns they read as at code 0 at 48.7 ns and as at -32 from 58.7 ns. The magnitude
bits act within one clock cycle. The logic waits TRIM_SETTLE = 4 ck250 cycles (16 ns) after each
code change of the power-up trim (rtl/ocapick_pkg.sv, rtl/rx_trim.sv).

**Cause (from the netlist, not simulated apart).** The sign bit moves the unit gates' common
node vgp or vgn between vdd and vbp through a 0.3/0.13 um transmission gate. Each of those nodes
carries a 100 um2 MIM capacitor and 63 unit gates, and vbp is the diode-connected PMOS bias with
a 90 um rppd and its own 100 um2 MIM capacitor. A sign change dumps the charge of the node that
leaves vdd onto vbp, which then recovers through the bias's own high impedance. The schematic
treats the sign as static ("settled long before use"), while the power-up trim's successive
approximation changes it at its second step when a sampler's offset is negative.

**Effect.** A step decided before the sign has acted reads the previous code's decision, so the
search can leave the half of the range that holds the right code. No bench sees it: bench sampler
and the lanes start each transient from an operating point with the code set, and the trim on
the model has no settling.

**Fix (not built).** Either the logic waits for the sign (a settle of 64 or more cycles after a
step that changes the sign bit, at power-up only), or the cell holds vbp stiff against the
transfer (a larger capacitor on vbp than on vgp and vgn together, or the unit gates' nodes kept
at vbp and the sign steered on the units' drains). Listed in signoff/pending as
sampler_trim_sign_settle.
