# model: the sweeps searched again for an eye centre the bench could give them (fixed)

**Seen.** bench model took 233 CPU s at tt and 252 s at slow (figures.json, cpu_s, commit
8029f59, extracted quad), of which the block measurements took 90 and 102 s and the two sweeps of
12 trainings 113 and 117 s.

**Cause.** Each sweep's cocotb simulation found the fine eye centre of the model's own code, the
sweep's phase 0, after the bench had already found that eye's coarse centre for its code choice.
The other costs outside the cycles are those of doc/notes/bringup-cpu-cost.md.

**Fix.** bench/model.py finds the fine centre once, from the coarse one it has, and passes it to
the sweep (bringup.sweep, centre_q). Where the model's code is also a trained code, the bench
needs that centre for its scan anyway.

**Result.** The following table gives the CPU seconds of bench model, the old and the new tree run
side by side (`signoff sim signoff/ocapick.toml model --corner C -j 1`). In these pairs the block
measurements run the same code in both trees and vary with the machine's load, so the total less
the blocks is given as well.

| corner | run | total | blocks | total less blocks | sweep long | sweep short |
|---|---|---|---|---|---|---|
| tt | commit 8029f59 | 232.9 | 90.1 | 142.8 | 48.4 | 65.0 |
| tt | this change | 228.3 | 99.3 | 129.0 | 41.8 | 60.9 |
| slow | commit 8029f59 | 252.0 | 102.4 | 149.6 | 60.6 | 56.3 |
| slow | this change | 248.0 | 110.7 | 137.3 | 52.6 | 50.8 |

A second pair at tt, with the decision runs of doc/notes/blocks-quad-cpu-cost.md stopping once
decided, read 202.7 against 195.3 CPU s in all (blocks 80.1 against 79.9 s, sweeps 47.4 and 51.0
against 42.6 and 47.7 s). The machine was less loaded then, and the same bench varies by 10 % or
more from one pair to the next, so only figures from one pair are compared.

Every figure is unchanged at both corners except cpu_s, wall_s and the sweeps' cpu_s, and so is
blocks.json.
