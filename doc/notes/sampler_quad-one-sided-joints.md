# sampler_quad: metal 1 joints on one half only shifted the threshold (fixed)

Seen: the first quad runs of bench/sampler_quad.sp (build/signoff/sampler_quad.sim.sampler_quad,
on the sampler before its regeneration was mended) put all four code-0 thresholds at -4.5 mV
(-3.0 to -3.7 mV at slow_cold), where the schematic quad reads within 0.1 mV of 0. One sampler
with bench/sampler_fn.sp's clock-to-q section read -3.7 mV at tt (build/work/quad_layout/c2q,
ext_v9); averaging the extraction's capacitances over the two halves had moved an earlier
version from -8.2 to +0.6 mV (ext_v8, ext_sym), so the cause lay in the wiring, not the devices.

Cause: a bug in cells/sampler_quad.tcl. The loop that joins abutting contacts of one net in
metal 1 reused its list variable inside the loop, so it stopped after the first joint of each
row: XM3 to XM1 (dip) and XM7 to XM5 (rp) were joined, their mirror images on the right were
not, and the right half kept two more stubs on din and rn.

Fix: the loop keeps its own list. With the six joints on both halves (dip, din, tail twice, rp,
rn) and the latch bias between rp and rn fed on both sides of the centre, the mended sampler's
threshold reads +0.25 mV at tt in the same deck (ext_m3).
