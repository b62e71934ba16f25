# burst_short_kept_ber: the kept path's payload error rate at the worst step, short channel

Row: model.short_kept_worst_ber at most 1e-12 (project row, doc/design_review.rst S1 and L5). Model
estimates with 3 ps rms RJ, 1 mV rms noise at the sampler input and a threshold offset of half an LSB.

## Analysis
When both paths match exactly, each one's samples are consistent, the counts tie and even is kept
(the specification's rule). A path that matched lies beyond every delimiter crossing, so its payload
margin is the delimiter's extreme crossing against the payload's extreme crossing. On the short
channel all crossings after the idle lie within -11.0 to +8.9 ps of the nominal one for every word
that meets the rules, and the stat eye 4 sigma of RJ outside that envelope reads 10^-6.3: no 16-bit
delimiter can bring the kept path below about 10^-6.3 (doc/delimiter_search.txt, "Kept path's floor").

## Attempt 1: the delimiter chosen for it
What was tried: bench/delimiter_search.py, 385 full burst scans at slow (doc/delimiter_search.txt).
Figure: best scanned word 10^-2.24; the chosen 0x1AEF 10^-2.02.

## Attempt 2: the CTLE code
What was tried: the scan for 0x1AEF at each code at slow.
Figure: 10^-1.89 to 10^-2.13 over codes 0 to 7 (best code 2).

## Attempt 3: the CTLE's shape
What was tried: stage 2 without its switched C_S (as in burst_long_kept_ber.md, attempt 3).
Figure: 6.5e-3 (10^-2.19).

## Status
Out of reach with a 16-bit delimiter under the specification's tie rule, by the analysis above; best
figure 10^-2.02 at slow with the design as built (10^-2.24 for the best scanned word). Printed as unmet
and listed in signoff/pending.
