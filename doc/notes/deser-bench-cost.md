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
