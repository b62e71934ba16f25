# sampler_quad: top plates of mirrored neighbours' caps 1.60 um apart (fixed)

Seen: the first quad failed TM1.b (1.64 um) four times, where a sampler meets its mirrored
neighbour over the trim caps XCGP and XCGN (build/signoff/sampler_quad, --only drc).

Cause: each cap_cmim's bottom plate ended at the sampler's edge; its TopMetal1 stands 0.8 um
inside the plate, so the two samplers' top plates (each its own vgp or vgn) were 1.60 um apart.

Fix: the caps stand 0.05 um off the edge (top plates 1.70 um apart); the merged bottom plate still
reaches the edge and the supply rail. DRC clean.
