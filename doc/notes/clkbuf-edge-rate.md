# clkbuf: 80-130 ps clock edges at the quad with the wire estimates

**Seen:** bench/clkbuf.sp with the first clock buffer (stage 1 0.6/1.5 um, stage 2 2.4/6 um)
and rx_afe's loads as now (div4 or its dummy, 25 fF of wire, the deserialiser, the extracted
quad) read 20-80 % edges of 82 / 88 ps (rise / fall) at tt and 116 / 129 ps at slow at the
quad's clock pins, with 124-181 ps of delay (dev runs, nominal devices, 2 ps steps). The
buffer was sized for about 30 ps into 50 fF. Even before the wire estimates (10 fF dummies) its
10-90 % edges read 104 ps at tt (the first bench, 5 ps steps), since the extracted quad's clock
pin takes more than was assumed.

**Cause:** the load is about 95 fF a phase, not 50: the extracted quad's pin 44-46 fF (tail
8 um, precharge 4.8 um and its wiring; charge on one edge at tt), the wire estimate 25 fF,
deser4's pin 12 fF and div4's or its dummy's 9 fF. Slow edges also turn device mismatch and
supply noise into more skew and jitter.

**Fix:** stage 2 at 16/40 um (eight and sixteen fingers), stage 1 at 4/10 um for a fanout of
four, P/N 2.5 in both stages. Edges at 1 ps steps, nominal devices: 25.6 / 24.8 ps at tt and
35.7 / 35.0 ps at slow, delays 72-74 ps at tt and 99 ps at slow. The duty cycle stays within
0.2 % of 50 %. The input takes 24 fF from the 50 ohm source (1.2 ps). The four buffers add
about 0.5 pJ/bit at tt: lane_long reads 3.74 pJ/bit for the front end (3.22 before), against
13 pJ/bit with the logic.

With mismatch (bench clkbuf, 30 samples a corner, `signoff sim signoff/ocapick.toml clkbuf
--corner C -j 1`, extracted quad) the skew reads at most 3.24 ps at tt, 3.70 ps at slow, 2.59 ps
at fast and 3.59 ps at slow_cold against 5 ps, and the duty 49.56-50.53 % over the four corners
against 50 +- 3 %.
