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

## Changes kept: KLU, fewer saved nodes, a shorter run

**Measured again** (commit c0c1bb6, `ngspice -b` with `rusage all` on the deck signoff wrote for
tt sample 1, load 3 to 4 on 8 cores): 12.6 CPU s. Reading and expanding the deck took 4 s, nearly
all of it ngspice expanding the kit's device subcircuits once an instance (109,061 lines for the
880 transistors of the clock network and the quad). The transient took 9.2 s for 206 time points
and 755 iterations, of which 7.5 s was device evaluation, about 10 ms an iteration.

**Changes** (commit f69adef):

1. KLU in place of the sparse solver. It takes the same steps and iterations, and every figure
   of tt samples 1 and 2 printed the same. By hand, back to back at a load of about 9, sample 1
   took 10.4 CPU s against 12.3 s, and sample 2 11.0 s against 11.5 s.
2. Only k0-k270 and vdda are saved, and the run ends at 1.52 ns in place of 1.55 ns. The last
   crossing read is ck90's second rise at 80 %, at 1.488 ns at slow at the latest over the 120
   samples of the clean-clone run of commit c0c1bb6. Every figure of tt sample 1 printed the same
   (743 iterations against 755).

**Figures.** Every `name = value` line of tt samples 1-4 and slow_cold samples 1-4 (`signoff sim
signoff/ocapick.toml clkbuf --corner C --samples 4 -j 1`, extracted quad) is the same as in the
clean-clone run of commit c0c1bb6, to every printed digit. The table gives CPU s for the four
samples, signoff's own share included, and the load on the 8 cores at the time.

| run | commit c0c1bb6 | commit f69adef |
|---|---|---|
| tt, samples 1-4, through signoff | 52.9 (load 2 to 5) | 50.3 (load 9 to 10) |
| slow_cold, samples 1-4, through signoff | | 45.6 (load 9 to 10) |
| slow_cold, samples 1-4, ngspice alone, the two decks by turns | 48.8 (load about 10) | 42.2 (load about 10) |

A sample now takes about 11 CPU s through signoff at a load of 9 to 10, against 12 to 13 s, and
10.5 s against 12.2 s by hand at slow_cold.

The 5 s a sample wanted is not met, and no fair cut is left that reaches it. The 4 s of expansion
is the kit's and the cells'. The window read is already the shortest: four phases read on a rising
and a falling edge take four instants 250 ps apart, and the first that has settled after power-up
is at 0.6 ns (doc/notes/clkbuf-bench-start.md). Longer steps move the skew (20 ps steps read
0.3 ps at slow), and the extracted quad and the clock network's loads are kept whole.
