# sampler: one mismatch sample stopped on too small a step at the clock source

**Seen.** In the clean-clone CI run of commit 2de2bf7, bench sampler gave no value for one of its
120 samples (fast, sample 30): one transient stopped with `Timestep too small; time = 6.72985e-10
... trouble with node "ckin0"`, and signoff voids a run on any ngspice error, so the row
offset_residual ended in error.

**Cause.** Each clock came from a 50 ohm source into the clock buffer's input. The buffer was
resized for rx_afe's clock loads (doc/notes/clkbuf-edge-rate.md), and its input now takes about
24 fF, so the source's node has a 1.2 ps time constant beside the bench's 25 ps maximum step. In
that sample the step control failed on it near ck90's edge.

**Fix.** The four sources drive the clock buffers' inputs directly with their 30 ps edges, the
edge that the clock interface gives at the pins. The deck of sample 30 at fast, run by hand with
the direct sources, ran with no error and read the same codes (-7, -2, 2, 2) and residual
(5.8 mV) as the failed run had printed, now with no undecided reads (4 before, from the stopped
transient). Samples 1 and 2 at fast read the same codes and residuals (1.8 and 2.2 mV) as in the
CI run. The other benches keep their 50 ohm sources; none has stopped there.
