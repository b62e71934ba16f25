# deser bench: 470-515 CPU s a corner after the div4 dummies

**Seen:** with rx_afe's div4 dummies on k90-k270 (doc/notes/deser-rx-afe-loads.md) bench/deser.sp
took 476 CPU s at slow and 489 s at tt (commit 44e9ae6), against 120 s wanted. A run is an
operating point and a transient: six search runs of 8.8 ns and the sweep run of 43 ns.

**Cause:** the time is spent in the transients, about 3 CPU s a simulated nanosecond for the
bench's 650 devices, with no step the accuracy can spare. A search run of 8.8 ns took 44 CPU s at
tt by hand, and the same run at 20 ps steps in place of 10 ps took 42 s and moved q's crossings
by up to 2.3 ps, so longer steps were not kept. Stopped at 0.5 ns, the same run took 18.8 s
(reading, expanding, the operating point through gmin stepping and 0.5 ns).

**Fix:** two changes, neither of which changes what is measured.

1. The search needs four runs in place of six. Its brackets start at -80 to +20 ps (hold) and
   800 to 1000 ps (setup), about the limits found at the four corners (-55 to -18 and 865 to
   928 ps), where they started at -60 to +140 and 700 to 1100 ps. Run 0, which only set the
   offsets from bench edge to arrival, now also searches: every run moves a bracket's end to
   the arrival measured at the pin, so run 0's probes count though its offsets are a guess. The
   resolution stays 6 ps (hold) and 13 ps (setup). A limit outside its bracket ends the search
   at the passing end (the margin then reads low) or at the failing end, where the sweep run's
   check voids the margins, so it is never read as a pass.
2. Every run starts from zero (uic) with the supplies ramped in 50 ps, before the first clock
   edge at 1 ns, in place of the operating point. Crossings are counted from 0.5 ns, since the
   nodes move while the supplies ramp (the deserialisers' di nodes did, and the ld slacks read
   -3.7 ns until the counts started there).

**Figures** (`signoff sim signoff/ocapick.toml deser --corner C -j 1`, schematic of clkbuf, div4
and deser4, at a load of 5 to 9 on 8 cores) are given in ps unless marked. The first column of
each corner is commit 44e9ae6, the second the four search runs alone, the third both changes
(commit 17564fd).

| figure | tt before | tt 4 runs | tt both | slow before | slow 4 runs | slow both |
|---|---|---|---|---|---|---|
| CPU s (user) | 489 | 424 | 388 | 476 | 406 | 376 |
| hold_margin_ps | 136.5 | 133.0 | 133.0 | 148.7 | 154.8 | 154.8 |
| setup_margin_ps | 301.8 | 302.1 | 302.1 | 264.1 | 267.7 | 267.7 |
| ld_ck180_slack_ps | 292.3 | 279.5 | 279.5 | 192.4 | 196.2 | 196.2 |
| order_code | 3210321043214321 | same | same | same | same | same |
| hold requirement | -36.0 | -32.6 | -32.6 | -48.7 | -55.4 | -55.4 |
| setup limit | 902.5 | 902.7 | 902.7 | 865.0 | 868.6 | 868.6 |
| d[15:0] earliest / latest change (ns) | 2.030 / 2.905 | same | same | 2.036 / 2.930 | same | same |

The start from zero changes no figure by more than 0.02 ps. The four-run search lands at other
points within its resolution, so the hold requirement moves by 3.4 ps at tt and 6.7 ps at slow,
and ld_ck180_slack (which takes the ck180 flop's setup limit at di) by 12.8 ps at tt. The bench
now takes 342-390 CPU s a corner at the four corners, 20-28 % less; the 120 s wanted is not met, since the sweep run
alone (43 ns, eight ck250 words for the order and the flow's figures) costs about 130-150 s.

At slow_cold the bench as committed reads hold_margin 155.1 ps, setup_margin 267.3 ps,
ld_ck180_slack 202.8 ps, the hold requirement -55.1 ps, the order code unchanged and d[15:0]'s
changes at 2.051 / 3.017 ns, in 390 CPU s (149.0, 264.2, 199.7, -48.7 and 2.051 / 3.017 ns in
515 s at commit 44e9ae6).

At fast it reads hold_margin 118.9 ps, setup_margin 338.1 ps, ld_ck180_slack 349.7 ps, the hold
requirement -19.0 ps, the order code unchanged and d[15:0]'s changes at 2.021 / 2.855 ns, in
342 CPU s (117.7, 327.5, 339.2, -17.9 and 2.021 / 2.855 ns in 472 s at commit 44e9ae6).

## Second cut: 224-240 CPU s a corner

**Measured** (commit c0c1bb6, the deck signoff wrote for `signoff sim signoff/ocapick.toml deser
--corner tt -j 1`, run again by hand with `rusage all` after each analysis, load 3 to 7 on 8
cores): 339 CPU s in all. Each of the four search runs took 33 s of transient (1320 time points,
4583 iterations) and 3 s of reading and expanding the deck again, since `alterparam` needs a
`reset`. The sweep run took 170 s of transient (6591 time points, 23237 iterations). The
figures after it took 24 s, nearly all in the per-bit margins and order check: with every node
kept (about 2000 vectors in the plot) each `let` took about 4 ms, whatever its length. The
device evaluations were 89 % of each transient, the sparse solver and the rest 10 %.

**Changes**, in the order they were measured:

1. The q stages' gate sources are written by the .control script with `alter @vgp0[pwl]` from
   the patterns and the launch order, in place of the 44-point PWL lines with `.param` arrivals,
   so the deck is read and expanded once. The sources it writes equal the old ones within
   2e-16 (checked for every source at run 0's arrivals). Only the 37 vectors that the script reads
   are saved, and the search runs end at 8.6 ns (the last read is at 8.55 ns at slow).
2. The search spreads its probes over the four phases' first flops, the same deser4 on the same
   clock buffer and loads (k0's div4 counts, the other phases' dummies are held in reset). The
   limits that the four-run search found differed by at most 0.6 ps between phases at any corner
   (each phase's passing and failing ends, for instance -43.7 to -43.8 and -37.5 to -37.7 ps for a
   rising q's hold at tt). In each of two runs phase i probes at (i + 1)/5 of the shared bracket, so
   each run leaves a fifth of it where a halving left a half. The final bracket is 4.0 to 4.4 ps
   (hold) and 8.1 to 8.3 ps (setup) wide at tt, against 6.25 and 12.5 ps before. The sweep run still
   checks every phase at its own probes, so a phase whose limit differs from the others' by more
   than the 5 ps (hold) or 10 ps (setup) inset is voided, never passed.
3. KLU in place of the sparse solver: the same steps and iterations, and no figure moved at tt or
   slow_cold against the same bench on the sparse solver. It saved 10 % of a 4 ns transient.

**CPU** (user s through `signoff sim ... -j 1`; the load on the 8 cores is given, since it moves
the figure by 10 % or more):

| bench | tt | slow_cold | slow | fast |
|---|---|---|---|---|
| commit c0c1bb6 | 344 (load 2 to 5) | 335, ngspice alone (load 7 to 10) | | |
| change 1 | 315 (load 6 to 8) | | | |
| changes 1 and 2 | 247 (load 6 to 8) | 234 (load 6 to 8) | | |
| changes 1 to 3 (commit f69adef) | 224 (load 6 to 8) | 240 (load 7 to 10) | 226 (load 9 to 10) | 226 (load 9 to 10) |

With change 1 alone every figure at tt printed the same as in the clean-clone run of commit
c0c1bb6, and change 3 moved none against changes 1 and 2.

The 180 s wanted is not met. The sweep run alone is about 155-170 s: 43 ns of the whole bench at
about 150 time points a nanosecond, with every figure reading it to its end (q's changes for the
margins run to 42.9 ns and the eighth capture is at 41.3 ns). A search run costs 7 clock edges of
the whole bench, and two runs are the fewest that leave the resolution no coarser.

**Comparison.** The table gives every figure the bench prints, from the clean-clone CI run of
commit c0c1bb6 (before) and from `signoff sim signoff/ocapick.toml deser --corner C -j 1` at
commit f69adef (after), schematic of clkbuf, div4 and deser4; "same" is the same to every printed
digit. Times are in ns and ps as named, ck250_duty a fraction, power_mw in mW.

| figure | tt before | tt after | slow_cold before | slow_cold after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|---|
| order_ok | 1 | same | 1 | same | 1 | same | 1 | same |
| order_code | 3210321043214321 | same | 3210321043214321 | same | 3210321043214321 | same | 3210321043214321 | same |
| setup_ns | 1.0913 | 1.0883 | 0.97606 | 0.97607 | 1.0631 | same | 1.1382 | 1.1375 |
| hold_ns | 2.0259 | same | 2.0483 | same | 2.0325 | same | 2.0165 | 2.014 |
| window_ns | 3.14 | same | 3.0686 | 3.0687 | 3.1472 | 3.1471 | 3.1784 | 3.1759 |
| setup_tree_ns | 1.6913 | 1.6883 | 1.5761 | same | 1.6631 | same | 1.7382 | 1.7375 |
| hold_tree_ns | 1.4259 | same | 1.4483 | same | 1.4325 | same | 1.4165 | 1.414 |
| capture_margin_ns | 1.0913 | 1.0883 | 0.97606 | 0.97607 | 1.0631 | same | 1.1382 | 1.1375 |
| tcq_q_ns | 0.35497 | 0.35492 | 0.5423 | same | 0.46359 | 0.46355 | 0.24707 | 0.24787 |
| tcq_ld_ns | 0.1918 | 0.19183 | 0.26738 | same | 0.27998 | 0.28009 | 0.14261 | 0.14325 |
| tcq_ldo_ns | 0.1768 | same | 0.24774 | 0.25011 | 0.25954 | 0.25959 | 0.13265 | 0.13269 |
| tcq_ck250_ns | 0.1988 | 0.19883 | 0.2773 | 0.27637 | 0.29004 | 0.29012 | 0.146 | 0.14663 |
| ck250_duty | 0.50142 | 0.50143 | 0.50204 | same | 0.50159 | same | 0.50075 | 0.50076 |
| power_mw | 0.58515 | 0.58514 | 0.53442 | same | 0.52795 | same | 0.6475 | 0.64749 |
| tbuf_ps | 73.2 | 73.172 | 96.166 | 96.165 | 100.69 | same | 56.641 | 56.487 |
| k_rise_ps | 27.1 | same | 32.725 | same | 37.241 | same | 21.343 | 21.37 |
| q_rise_ps | 31.755 | same | 41.473 | 41.472 | 46.669 | 46.67 | 21.773 | same |
| q_fall_ps | 40.11 | 39.95 | 53.17 | 53.24 | 60.25 | 60.36 | 28.72 | 28.86 |
| q_arrival_min_ps | 100.24 | 99.91 | 99.64 | 99.753 | 99.437 | 99.446 | 99.75 | 99.51 |
| q_arrival_max_ps | 600.63 | 600.57 | 600.59 | 600.69 | 600.93 | 600.9 | 600.2 | 600.72 |
| probes_ok | 1 | same | 1 | same | 1 | same | 1 | same |
| hold_req_ps | -32.6 | -36.26 | -55.11 | -59.96 | -55.38 | -55.71 | -19.02 | -23.1 |
| setup_limit_ps | 902.71 | 910.16 | 867.64 | 874.13 | 868.64 | 874.6 | 938.05 | 938.48 |
| hold_margin_ps | 132.99 | 136.84 | 155.05 | 160.02 | 154.85 | 155.4 | 118.85 | 123.56 |
| setup_margin_ps | 302.08 | 309.58 | 267.31 | 273.45 | 267.71 | 273.76 | 338.1 | 338.28 |
| ld_ck180_slack_ps | 279.51 | 287.38 | 202.81 | 209.38 | 196.18 | 202.2 | 349.67 | 350.45 |
| ld_ck270_slack_ps | 529.5 | 537.14 | 452.88 | 459.07 | 446.34 | 452.05 | 599.69 | 600.06 |
| ldo_ck90_slack_ps | 542.56 | 550.32 | 467.28 | 473.66 | 459.49 | 465.48 | 610.15 | 610.4 |
| ld_ck0_hold_ps | 157.78 | 160.96 | 229.36 | 233.31 | 235.68 | 235.93 | 108.08 | 112.12 |
| d_change_min_ns | 2.0296 | same | 2.051 | same | 2.0356 | same | 2.0213 | 2.0214 |
| d_change_max_ns | 2.9049 | 2.9048 | 3.0172 | same | 2.9296 | same | 2.8548 | same |

The differences have three sources, and each stays within the grid its figure is measured on.

- The search's figures (hold_req, setup_limit, the hold and setup margins, the ld slacks and ld's
  hold at ck0) move by up to 4.9 ps (hold) and 7.9 ps (setup), within the old search's
  resolution of 6.25 and 12.5 ps. The new search ends closer to each limit, and its passing ends
  lie inside the intervals the old search left at every corner (rising q's hold at tt, for
  instance, passes at -41.6 ps and fails at -46.0 ps, inside the old -37.5 and -43.7 ps).
- setup_ns, hold_ns, window_ns, capture_margin_ns and the tcq figures take the first or last
  time point beside each change, not an interpolated crossing, so they move with the steps (at
  most 10 ps) when the probe bits move: by up to 3.0 ps (setup_ns at tt) and 2.5 ps (hold_ns at
  fast).
- Run 0 now measures each phase's offset from bench edge to arrival at its own probe, from -62
  to -1 ps after the edge at tt where all four were at -32 ps, and the offset moves a little with
  the probe's place. The sweep bits land up to 0.52 ps from where they did (q_arrival_max at
  fast). q's 20-80 % edges move by up to 0.16 ps, the clock buffer's delay by up to 0.15 ps
  (fast) and d[15:0]'s earliest and latest changes, which the logic's flow takes, by 0.1 ps.

Every row holds at every corner: hold margin 136.8, 155.4, 123.6 and 160.0 ps (at least 40),
setup margin 309.6, 273.8, 338.3 and 273.5 ps (positive), ld to ck180 slack 287.4, 202.2, 350.5
and 209.4 ps (at least 150) at tt, slow, fast and slow_cold, and the order code unchanged.
