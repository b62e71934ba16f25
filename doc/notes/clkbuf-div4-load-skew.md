# clkbuf: the div4 load on k0 skews it against the other phases

**Seen:** k0 alone drives div4's clock pin, and k90, k180 and k270 each carried a 10 fF
capacitor in its place. Through the clock buffers k0 arrived early: bench/clkbuf.sp with the
loads rx_afe then had (old clkbuf, 10 fF dummies, no wire estimates) read a skew of 3.93 ps at
slow, nominal devices, with k0's rise 3.7 ps and its fall 5.2 ps ahead of the others (delays 152.2
/ 151.7 ps against 155.8-156.0 / 156.9-157.1 ps; dev run with the window moved 2 ns later).
That is most of the 5 ps budget before any mismatch.

**Cause:** a capacitor is not div4's clock input. The pin drives an inverter (1.5/3 um) whose
Miller charge and its own load (the local clock tree over its four flops) set the charge that the
buffer delivers on each edge, and a fixed 10 fF follows the cap corner, not the devices. The
charge at the pin reads 9 fF at tt (deser4's pin 12 fF, the extracted quad's pin 44-46 fF).

**Fix:** each of k90, k180 and k270 drives a div4 held in reset (rstb on vss, outputs open) in
cells/rx_afe.spice: the same devices as the real one, and it follows any change to div4. Its
count does not move the load: with div4 counting (ck250 toggling, 4 ns into a run of the whole
rx_afe) k0's delays and those of k90-k270 behind the dummies in reset agree within 0.001 ps (tt,
nominal devices).
bench/clkbuf.sp with nominal devices (`signoff sim signoff/ocapick.toml clkbuf --corner C -j 1
--samples 0`, extracted quad) reads a systematic skew of 0.005, 0.005, 0.004 and 0.007 ps at tt,
slow, fast and slow_cold against 1 ps. With the upsized buffer (doc/notes/clkbuf-edge-rate.md)
and a 10 fF capacitor in place of each dummy it would read 0.79 ps at slow (dev run, k0 0.8-1.1
ps early), close to the 1 ps target, so the dummies stay.

The same bench with mismatch (30 samples a corner) is in doc/notes/clkbuf-edge-rate.md and in
the rows clock_skew, clock_duty_min and clock_duty_max.
