# blocks: the sampler's decisions on the extracted quad cost 68 to 86 CPU s a corner (open)

**Seen.** bench/blocks.py took 81 to 104 CPU s at tt in every bench that runs it (model, lane_long,
lane_short and logic; `signoff sim signoff/ocapick.toml model --corner tt -j 1`, blocks.json,
cpu_s, commit 8029f59), against 28.9 s when doc/notes/blocks-cpu-cost.md was written. The
sampler's decisions took 68 to 86 s of it, the term deck 2 to 3 s, the front end 5 to 8 s and the
clock run 4 to 7 s. CI runs the measurement 18 times (model and its ctle_cs_switch_off fault at
four corners, both lanes at four corners, logic and its picker_tie_odd fault), about 27 CPU
minutes.

**Cause.** The decision deck simulates the extracted quad (316 devices with merged fingers and
2,166 capacitors, 1,124 equations) where it simulated the schematic quad before. One decision
by hand on the deck of that run, with ngspice's `rusage all`: 302 Newton iterations (45 for the
operating point, 257 over 81 time points), 1.23 CPU s of analysis, 0.94 s of it device load
(4.1 ms an iteration). The 52 runs (48 decisions of the bisections and 4 waveforms) make the
rest.

**Fix, in part.** A decision of 1 is final once q has risen past 90 % of vdd and qb has fallen
below 10 %: the regenerated latch holds it while its clock stays high, to 1.63 ns at the source,
past the runs' 1.5 ns. Sampler.decide sets `stop when v(q) > 0.9 vdd when v(qb) < 0.1 vdd` for
the decision runs, accepts a run that ends early only at that state, and clears the stop after
each run. A decision of 0 leaves q and qb as they start, so it runs to the end as before. At
+20 mV one decision took 190 iterations against 270, and the run after a stopped one gave the
same dq to 15 digits and the same time points as in a fresh process. The four clock-to-q
waveforms stop in the same way once q has risen (or, from a high start, fallen) past 90 % of its
swing: their time points up to the stop are those of the whole run (checked row for row at
+1 mV), and clock to q is read at q's vdd/2 crossing before it.

**Result.** The measurement by hand (blocks.measure with the header and netlist of the signoff runs
of bench model), the old and the new tree side by side:

| corner | run | decisions (CPU s) | whole measurement (CPU s) | runs stopped early |
|---|---|---|---|---|
| tt | commit 8029f59 | 69.9 | 85.3 | none |
| tt | this change | 59.1 | 75.2 | 25 of 52 |
| slow_cold | commit 8029f59 | 98.6 | 113.2 | none |
| slow_cold | this change | 93.3 | 108.7 | 25 of 52 |

The decisions' column holds the waveforms too (cpu_s, sampler_decisions). A first pair of runs
with the stop on the decisions alone read 73.6 against 67.8 s at tt and 79.3 against 76.8 s at
slow_cold. blocks.json is identical in both trees at both corners (cpu_s aside).

**Tried, not taken.**
- Decisions at a constant input carry the input step's two PWL breakpoints at 1 ns. A plain DC
  source gave 269 iterations against 302, but other time points, so a bisection could end
  elsewhere.
- A decision of 0 shows only on the latch's own nodes, whose names in the extraction follow the
  layout.
- Every sampler evaluates in the same deck and each needs its own reset history
  (doc/notes/sampler-fn-cost.md), so decisions can't share a transient.

**Open.** The figures need the same decisions on the same deck, so the rest of the cost stays. It
follows the quad's device count and each decision's iterations.
