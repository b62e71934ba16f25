# term: half-width base fault is not caught at the fast corner

**Seen.** signoff/faults/term_half_width.patch (leg p's base rppd at w = 10 um instead of 20 um)
applied to a copy in build/work/term/copy, `make netlist` there, bench/term.sp by hand with
signoff's corner headers: rdiff_best_ohm 115.5 (tt), 129.8 (slow), 128.1 (slow_cold), all at
code 7, and 102.4 ohm at fast, inside the 90..110 ohm row.

**Cause.** Each leg is the base in parallel with the trim branches; at code 7 the trim adds
about 30 % of the base conductance (the +-14 % range). Halving the base's width halves its
conductance, and the trim cannot win it back: R_diff rises by about 30 % at code 7. At fast the
sheet is 11 % low and code 7 reads 78.5 ohm without the fault, so the faulty figure lands at
102 ohm. A parallel trim of the specified range can't push it past 110 ohm at fast: even with the
base at the top of what the fast corner allows (55 ohm a leg at code 0) it reads about 107 ohm.

**Fix.** None in the design: narrowing the trim or moving the base into series with the trim
(which needs switches of a few ohm) would weaken the termination to suit the fault. The fault is
caught at tt, slow and slow_cold, which is enough for the faults check (one failing row).
