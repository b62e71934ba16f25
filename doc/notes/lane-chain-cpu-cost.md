# lane: the chain ahead of the transistor deck repeated the model's work in each round (fixed)

**Seen.** bench lane_long's chain took 125 to 141 CPU s at tt and 157 to 163 s at slow
(figures.json, chain_cpu_s, commit 8029f59), of which the block measurements took 89 to 102 s
(doc/notes/blocks-quad-cpu-cost.md). Each round of scan and bring-up took 11 to 14 CPU s in its
cocotb simulation.

**Cause.** Each round's simulation searched again for the fine eye centre that the chain had
found on the same model, and worked out the model's openings for a training trace that no figure
reads (doc/notes/bringup-cpu-cost.md). A round whose code had already been scanned would have
scanned it again.

**Fix.** bench/lane.py passes its eye centre to each round (bringup.run, centre_q), runs the
rounds without the openings, and keeps each code's scan for the later rounds. The shared parts of
doc/notes/bringup-cpu-cost.md apply as well (scipy.signal left to the eye, PRBS7 by period).

**Deck.** The transistor deck was examined and left as it is. Over its first 8 ns at tt (the deck
of the run, by hand, `rusage all`), its 2,275 Newton iterations (379 for the operating point) over
452 time points took 30.1 CPU s: device load 23.2 s, factoring 3.9 s, solving 1.4 s. Saving only
the 27 vectors the bench reads (`save` before `tran`) gave the same iterations and time points
and 33.5 against 32.9 CPU s, with 81 MB in place of 97 MB. The deck has no forced step (tmax
50 ps) and writes the simulator's own points, so its cost is the devices' evaluation.

**Result.** The following table gives the CPU seconds of lane_long, the old and the new tree run
side by side (`signoff sim signoff/ocapick.toml lane_long --corner C -j 1`, extracted quad). The
chain less the blocks is the part this change acts on; in these pairs the blocks and the deck run
the same code in both trees and vary with the machine's load.

| corner | run | chain | blocks | chain less blocks | deck |
|---|---|---|---|---|---|
| tt | commit 8029f59 | 140.8 | 100.0 | 40.8 | 352.0 |
| tt | this change | 138.4 | 106.7 | 31.7 | 352.4 |
| slow | commit 8029f59 | 157.5 | 101.7 | 55.8 | 314.4 |
| slow | this change | 138.6 | 100.3 | 38.3 | 310.0 |

The rounds took 11.9 and 13.6 CPU s at tt and 13.0, 13.5 and 11.2 s at slow (three rounds)
before, and 8.3 and 9.2 s and 6.0, 6.0 and 7.0 s after.

A second pair at tt, with the decision runs of doc/notes/blocks-quad-cpu-cost.md stopping once
decided, read a chain of 128.4 against 114.3 CPU s (blocks 89.1 against 81.1 s, rounds 13.5 and
11.8 against 9.5 and 7.1 s) and decks of 347.6 and 328.4 s, the same deck in both.

bench lane_short at tt, with every change of this note and of the block measurements, read a
chain of 139.0 against 112.1 CPU s (blocks 95.3 against 78.5 s, rounds 13.3 and 15.0 against 9.7
and 8.8 s) and decks of 388.7 and 387.5 s.

In every pair every figure of figures.json is unchanged except chain_cpu_s and
transistor_cpu_s, and the captured words (capture.hex) are identical.
