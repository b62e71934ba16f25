# burst_long_kept_ber: the kept path's payload error rate at the worst step, long channel

Row: model.long_kept_worst_ber at most 1e-12 (project row, doc/design_review.rst S1 and L5). Model
estimates with 3 ps rms RJ, 1 mV rms noise at the sampler input (the front end's own is 0.5-0.7 mV
there) and a threshold offset of half a trim LSB; blocks measured on the schematic at slow.

## Attempt 1: the delimiter chosen for it
What was tried: bench/delimiter_search.py over the 10,382 words that keep bit 0 at 1, no false match
and a distance of 3 or more from every other window; 385 full burst scans at slow, long at code 7 and
short at code 3 (doc/delimiter_search.txt).
Figure: best scanned word 10^-8.17; the chosen 0x1AEF 10^-7.66 (chosen for the short channel's
first-bit mean, a locked row); the first word 0x8AAD 10^-1.56.

## Attempt 2: the CTLE code
What was tried: the same scan for 0x1AEF at each of the eight codes, slow
(`model.chain.ChannelModel.burst(word, code=c)` on the slow blocks of a model bench run).
Figure: codes 3 to 7 give 10^-7.20, -7.87, -8.19, -8.30, -7.66; codes 0 to 2 shut the eye. Best
10^-8.30 at code 6.

## Attempt 3: the CTLE's shape (stage 2 without its switched C_S)
What was tried: a scratch copy with stage 2's code pins held low (stage 1 at the code, stage 2 at its
fixed C_S only), `signoff sim signoff/ocapick.toml model --corner slow` (doc/notes/ctle-cs-fault-choice.md).
Figure: 1.5e-13 at code 7 (meets the row), short channel 6.5e-3. The long channel's kept rate falls
when the two stages' zeros differ, because the delimiter's crossings after the idle then spread wider
than the payload's. Using it needs a code for each stage (six bits) and a training over the pairs,
which changes the plan's one-code CTLE and its training burst length; not built here.

## Status
Unmet at 10^-7.66 at slow with the design as built (bench model, 0x1AEF at the model's code 7). Stays
in signoff/pending. The direction of attempt 3 is reachable on the model and goes to the next review
of the plan.
