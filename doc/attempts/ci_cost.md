# ci_cost: the clean-clone CI within 160 CPU minutes and 30 minutes on 8 cores

Budget: the plan's, for `.ci/run` on a clean clone with an empty HOME on 8 cores. The clean-clone
run of commit 252e519 took 232 CPU minutes and 37.8 minutes of wall time.

## Attempt 1: the sampler benches
What was tried: bench sampler's residual bisection starts over 0-3.2 mV (10 transients a sample
in place of 12), and bench sampler_fn starts the output keepers' operating point at its
metastable state (doc/notes/sampler-mismatch-cost.md, sampler-fn-cost.md). KLU, the same nodeset
in the mismatch bench, and evaluations closer than 500 ps were tried and dropped.
Figure: 27-34 CPU s a mismatch sample against 32-35 s, and 556-565 s a sampler_fn corner against
589 s, on the first drawing. Reading each q 1 ns after its own clock edge, which the compact
core's slow_cold decisions need, then took a sample to 42-45 s.

## Attempt 2: the Python-driven benches
What was tried: scipy.signal imported only for the lane's eye, PRBS7 from one cached period,
the eye centre passed to the lane's rounds and the model's sweeps, d written at once in cocotb,
and the block measurements' runs stopped once the sampler has decided (doc/notes/
bringup-cpu-cost.md, lane-chain-cpu-cost.md, model-sweep-cpu-cost.md, logic-bench-cpu-cost.md,
blocks-quad-cpu-cost.md). Every figure stayed the same.
Figure: about 4 to 7 CPU minutes over the CI's model, lane and logic runs. Icarus evaluating
rx_logic takes about 65 % of the bring-up simulations, and the extracted quad's decisions most of
the block measurements.

## Attempt 3: the clock and deserialiser benches
What was tried: bench deser's hold and setup searches in four runs in place of six from narrower
brackets, each run from zero (doc/notes/deser-bench-cost.md); for bench clkbuf, KLU and a quad
replaced by capacitors (doc/notes/clkbuf-sample-cost.md), the second not a true load.
Figure: deser 342-390 CPU s a corner against 472-515 s with the div4 dummies; clkbuf unchanged at
about 10 s a sample (KLU saved 5 %).

## Status (before attempt 4)
The clean-clone run of commit 2de2bf7 took 46.5 minutes and 302 CPU minutes (README, section 5):
the compact core's mismatch reads, the new clkbuf and deser benches (about 45 CPU minutes) and
larger clock buffers in every lane. The budget stays in signoff/pending. What is left to try: a
mismatch bench that decides all trim steps in fewer transients, sampler_fn's analyses merged into
fewer transients, and the extracted quad's static trim devices reduced where the benches hold no
trim change.

## Attempt 4: the sampler, sampler_fn, deser and clkbuf benches again
What was tried: bench sampler's transients stop once the last two samplers have decided
(rp, rn, q and qb at opposite rails), with its other reads unchanged; bench sampler_fn on KLU
for its transients, its single-sampler runs started 0.4 ns earlier and its sensitivity search by
a secant on the same bisection grid; bench deser's hold and setup searches staggered over the
four phases' flops (two runs in place of four) with its gate sources rewritten by alter and only
the read vectors saved; bench clkbuf with only its read vectors saved and a transient 30 ps
shorter (doc/notes/sampler-mismatch-cost.md, sampler-fn-cost.md, deser-bench-cost.md,
clkbuf-sample-cost.md). One transient a sample for the mismatch bench (stop, alter and resume
inside one transient) and KLU there were tried and dropped: the former cost more time points and
read wrong codes, the latter was 4 % slower (seed 1 at tt, 29.4 against 28.1 CPU s).
Figure: about 35 CPU minutes off, every figure unchanged (sampler, clkbuf, sampler_fn but one
kickback reading 25 nV off) or moved within its old search grid (deser). The clean-clone run of
commit 8a7c737 took 334 CPU minutes and 62.4 minutes of wall time, since bench flow (63 CPU
minutes, 40 minutes of wall time from a late start) and the two-burst deck (8.6 CPU minutes) came
in. The budget stays unmet; the flow's cost is its own row, `flow`.

