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

## Status
The clean-clone run of commit 2de2bf7 took 46.5 minutes and 302 CPU minutes (README, section 5):
the compact core's mismatch reads, the new clkbuf and deser benches (about 45 CPU minutes) and
larger clock buffers in every lane. The budget stays in signoff/pending. What is left to try: a
mismatch bench that decides all trim steps in fewer transients, sampler_fn's analyses merged into
fewer transients, and the extracted quad's static trim devices reduced where the benches hold no
trim change.
