# clkbuf bench: where a sample's 13 CPU s go

**Seen:** bench/clkbuf.sp takes about 10 CPU s a mismatch sample through signoff (120 samples,
about 20 CPU minutes of CI), against 5 s wanted.

**Measured** (one tt mismatch sample, seed 1, the deck signoff wrote for
`signoff sim signoff/ocapick.toml clkbuf --corner tt --samples 2 -j 1`, run again by hand with
ngspice at a load of about 9 on 8 cores), in CPU s (user):

| variant | CPU s | skew_ps |
|---|---|---|
| the bench as it is | 13.1 | 1.2373 |
| the same, stopped at 10 ps (reading the PDK and cells, expanding, setting up) | 3.6 | none |
| the same with `.option klu` | 12.5 | 1.2373 |
| the extracted quad replaced by 47 fF on each clock pin (not a true load) | 6.9 | 1.2417 |

**Cause:** about 3.6 s of each sample is fixed cost, and the extracted quad's 316 devices and
2340 capacitors take about 6 s of the transient. The rest is the clock network's 820 devices
(div4 and its three dummies, the four deser4 and the buffers) over 1.55 ns at 10 ps steps. The
KLU solver saves 0.6 s (5 %), within the spread of the load, since the device evaluations and not
the matrix set the time. Longer steps move the edges (20 ps steps read 0.3 ps of skew at slow,
doc/notes/clkbuf-bench-start.md).

**Not done:** a reduced netlist of the quad's clock pins. The devices on the clock nets are the
samplers' tails and reset switches, and what their drains see (the tail node, rp, rn, dip and
din) moves with the whole core and its trim array during evaluation, so the reduction would keep
most of the core and would have to be shown within 0.05 ps of skew and 0.05 % of duty over the
samples at two corners. That comparison was not run. The bench is unchanged, at about 10 CPU s a
sample through signoff.
