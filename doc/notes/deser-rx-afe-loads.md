# deser bench: the clock loads and the q stage had fallen behind rx_afe and the sampler

**Seen:** bench/deser.sp still carried the clock network and the sampler output stage that rx_afe
and the sampler had before the compact core. It put 10 fF capacitors on k90-k270 where rx_afe
now has a div4 held in reset on each, and its q stage drove q straight from ideal gate pulses
through 3.2/1.6 um drivers, where the sampler now drives q from spb and sn through 4.0/1.6 um
drivers, with spb and snb made by 0.6/2.4 um inverters. Its figures (hold requirement -17.5 ps at
tt, k0's 20-80 % rise 84.7 ps) were those of the old clock buffer.

**Cause:** the bench copies rx_afe's loads and the sampler's output stage by hand, and the copies
were not changed with the cells.

**Fix:** the bench now drives k90-k270 into a div4 held in reset each, as rx_afe's xdm90-xdm270
(on vddk, so that power_mw stays the figure of div4 and the four deser4). The 25 fF of wire on
each k, the 10 fF on each s and the clock buffers by their subcircuit were already as in rx_afe.
The q stage is the sampler's output stage from rp and rn on: the sp and sn inverters (3.0/0.6
um), spb and snb (0.6/2.4 um), the q and qb drivers (4.0/1.6 um) and the keeper, with the wiring
that the compact quad's extraction gives sampler 0 on each net (sp 5.56, sn 5.74, spb 3.72, snb
3.54, q 8.67 and qb 9.04 fF). The gate pulses now stand for rp and the complement of rn. The
offset from bench edge to arrival, which run 0 sets, reads +2 to +14 ps (rising) and -4 to
+5 ps (falling) where it was about -110 ps, since the q stage now takes about 85 ps from its pulse
to q and the buffer 57 to 101 ps; the bench's first guess is +10 and 0 ps from commit 17564fd.

The quad's clock pin stays a 50 fF estimate. The charge that the extracted compact quad's clock
pins draw on a rising edge (each pin through a 0 V source, integrated over 450 ps about the edge,
in a copy of bench/clkbuf.sp with nominal devices, `signoff sim` on a scratch configuration,
`--corner C -j 1`) reads as follows, in fF x vdd.

| pin | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| ck0 | 46.47 | 46.47 | 46.81 | 46.12 |
| ck90 | 47.15 | 46.60 | 47.75 | 46.31 |
| ck180 | 46.83 | 46.87 | 47.16 | 46.49 |
| ck270 | 47.60 | 47.11 | 48.25 | 46.73 |

The largest, 48.25 fF at fast, rounded up is 50 fF, so the estimate stands at every corner.

**Figures** (`signoff sim signoff/ocapick.toml deser --corner C -j 1`, schematic of clkbuf, div4
and deser4, commit 44e9ae6) are given in ps unless marked. The hold requirement is the latest of
the four phases and both edges at the pin. d[15:0]'s changes are given after ck250's rising edge
at div4's output, for the flow's input delays.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| hold_margin_ps (row, 40 or more) | 136.5 | 148.7 | 117.7 | 149.0 |
| setup_margin_ps (row, positive) | 301.8 | 264.1 | 327.5 | 264.2 |
| ld_ck180_slack_ps (row, 150 or more) | 292.3 | 192.4 | 339.2 | 199.7 |
| order_code (row) | 3210321043214321 | same | same | same |
| hold requirement | -36.0 | -48.7 | -17.9 | -48.7 |
| setup limit | 902.5 | 865.0 | 927.5 | 864.9 |
| q arrival, min to max | 100.3-600.6 | 99.5-600.9 | 99.8-600.1 | 99.7-600.6 |
| q rise / fall, 20-80 % | 31.8 / 40.1 | 46.7 / 60.1 | 21.8 / 28.8 | 41.5 / 53.2 |
| clock buffer delay / k0 rise, 20-80 % | 73.2 / 27.1 | 100.7 / 37.2 | 56.7 / 21.4 | 96.2 / 32.7 |
| ld_ck270 / ldo_ck90 slack | 542 / 542 | 442 / 456 | 589 / 600 | 450 / 464 |
| ld hold at ck0 | 161.2 | 223.0 | 106.5 | 215.0 |
| d[15:0] earliest / latest change (ns) | 2.030 / 2.905 | 2.036 / 2.930 | 2.021 / 2.855 | 2.051 / 3.017 |
| capture margin (ns) | 1.091 | 1.063 | 1.138 | 0.976 |
| CPU s (user) | 489 | 476 | 472 | 515 |

Every row holds at every corner. The hold requirement moves about 20 ps earlier than with the old
buffer at tt and slow, because the new buffer's clock edge is three times as fast. The three
div4 dummies add 132 devices to the bench, and each corner took 470-515 CPU s at a load of 7 to 9
on 8 cores, against 275-325 s before.
