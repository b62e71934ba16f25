# deser bench: the probe search and the order check on the swept bench

The deser bench clocks div4 and the four deser4 through the clock buffers with rx_afe's clock
loads and sweeps q's arrival from 100 to 600 ps after the buffered edge. Each deserialiser's
first flop is probed with four bits (hold and setup, rising and falling q) in six short runs and
checked again in the sweep run. Three faults of the bench were met while building it.

**Order check, two matching offsets:** with the captures moved to the first ck250 edge after
11 ns (past the probe bits), d[4] matched the ck90 pattern at two offsets (-6 and -1) in all eight
words, and `order_ok` read 0 at tt with every bit taken correctly. Fix: bits 5-41 of each phase
are the seeded sequence from its bit 1; an offline check of the four patterns over the eight
captures finds one matching offset for every bit, and the bench prints one at every corner.

**In-between levels near the limit:** the master of each deser4 flop is dynamic, so a q that
changes while it closes is kept as a level in between. At tt the flop's output read 0.30 to
0.85 V 700 ps after the edge for a rising q 42 ps after it, and the search took some of these as
passes. Fix: a capture counts only within 20 % of the right rail.

**Final check at the limit itself:** the sweep run first set the probe bits exactly at the ends
the search found passing; at slow the falling-q hold probe (5 ps after the edge) then read 0.04 V
where the search had read a pass, since the level turns on a picosecond. Fix: the offsets from
bench edge to arrival are held after run 0, so that each run of the search sets the arrivals it
measures, and the sweep run sets the probes 5 ps (hold) and 10 ps (setup) inside the passing ends.

**Probes reading each other:** at slow_cold the sweep run then still failed its setup probe for a
falling q at 915 ps (0.87 V read, where the search had passed 925 ps): the first probe bits
followed each other edge to edge, so a probe's capture started from the previous probe's outcome,
which differed between the search's runs and the sweep run. Fix: bits 1, 4 and 6 repeat the bit
before, so every probe's capture follows a clean one; the short runs grow from 6.8 to 8.8 ns.

**Figures after the fixes** (`signoff sim signoff/ocapick.toml deser --corner C -j 1`, schematic
of clkbuf, div4 and deser4, the quad's clock pin as the 50 fF estimate from its extraction), in
ps unless marked. The hold requirement is the latest of the four phases and both edges, at the
pin, 5 ps inside the passing end; the setup limit is the earliest arrival after the edge that the
next edge still takes. d[15:0]'s changes are given after ck250's rising edge at div4's output.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| hold_margin_ps (row, 40 or more) | 117.3 | 123.4 | 105.0 | 117.3 |
| setup_margin_ps (row, positive) | 327.2 | 289.3 | 339.6 | 289.4 |
| ld_ck180_slack_ps (row, 150 or more) | 276.0 | 178.1 | 333.3 | 179.6 |
| order_code (row) | 3210321043214321 | same | same | same |
| hold requirement | -17.5 | -23.5 | -4.7 | -17.3 |
| setup limit | 927.7 | 890.2 | 939.8 | 890.2 |
| q arrival, min to max | 99.8-600.5 | 99.9-601.0 | 100.2-600.4 | 100.0-600.9 |
| q rise / fall, 20-80 % | 40.4 / 35.6 | 60.0 / 55.7 | 26.4 / 25.2 | 53.5 / 48.4 |
| k0 rise, 20-80 % | 84.7 | 119.9 | 59.5 | 106.9 |
| ld_ck270 / ldo_ck90 slack | 526 / 538 | 428 / 438 | 583 / 593 | 430 / 441 |
| ld hold at ck0 | 169.3 | 242.6 | 111.7 | 235.3 |
| d[15:0] earliest / latest change (ns) | 2.035 / 2.912 | 2.052 / 2.949 | 2.026 / 2.861 | 2.064 / 3.034 |

The q stage's edges compare with the extracted quad's own q0 (driving the deserialiser input as it
was before its buffer, and 10 fF): 36.8 / 40.1 ps at tt, 53.3 / 58.0 at slow, 24.6 / 29.5 at fast
and 47.8 / 51.3 at slow_cold. Each corner took 275 to 325 CPU seconds.
