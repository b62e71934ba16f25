# clkbuf bench: a sample cost 40-70 CPU s, and the CTLE was unbiased in a run from zero

**Seen:** the first bench/clkbuf.sp simulated the whole rx_afe from its operating point and read
two cycles from 2 ns on: 40 CPU s a sample at tt with mismatch, 70 s in a run by hand at 5 ps
steps, against 10 s. The operating point alone took 34 CPU s: gmin stepping failed on the
deserialisers' dynamic nodes and source stepping found it. Started from zero instead (uic, the
supplies ramped in 50 ps), the run read the CTLE's bias at 0.05 V after 2 ns, and its outputs sat
at 1.12 V with no differential, so the samplers decided on nothing.

**Cause:** the bias holds vbn on a 750 fF capacitor (cap_cmim, 22 um square) that its amplifier
charges in microseconds. The first clock edges after power-up also read off their later cycles:
ck0's first rise 2.7 ps early and ck90's 0.15 ps, while the circuit still settles.

**Fix:** the bench carries rx_afe's clock network load for load (buffers, div4 and its three
dummies, wire estimates, the quad, the four deserialisers with their strobes) and drives the
quad from a CTLE-like source (500 ohm into 50 fF a leg, CM 0.8 V, 50 mV), so that a run from
zero is valid within a nanosecond. It reads the edges from 0.6 ns on: each phase's first fall and
the first rise that has settled, within 0.02 ps of cycles 2 and 3 at slow_cold (dev run, one
mismatch sample), which ends the run at 1.55 ns. At 10 ps steps the skew and the duty read within
0.01 ps and 0.01 % of runs at 1 ps steps (slow_cold and slow, one mismatch sample each, the latter
the worst at slow), and the 20-80 % edges about 1 ps high. At 20 ps the four edges took different
steps and read 0.3 ps of skew at slow with nominal devices, and at 25 ps the worst slow sample
read 0.27 ps low. Breakpoints every 10 ps over the measured edges alone cost twice the steps,
since each restarts the step small. One slow sample takes 8.9 CPU s by hand at a load average of
7.5 on 8 cores (11.5 s at 10), of which 3-4 s is ngspice's expansion of the netlist. The 120
samples took 1229 CPU s through signoff at loads of 8-11, 10.2 s each with signoff's own share.

The window was checked for this buffer. With the first buffer's 120 ps edges the first fall of
ck0 was not settled (0.70 ps of skew in the window against 0.19 ps two cycles later, slow, 2 ps
steps), so the window must be checked again when the buffer or its loads change.
