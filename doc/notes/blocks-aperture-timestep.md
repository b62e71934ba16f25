# blocks: the sampler aperture's 10 and 90 points moved 4 ps with the time step

**Seen.** The step times at which the decision flips (source-referred, about the clk pin's vdd/2
crossing, tt) were -22.0 / 23.5 / 55.0 ps for the 10 / 50 / 90 points with a 10 ps largest step,
and -17.0 / 22.5 / 58.0 ps with 30 ps, at ngspice's default reltol (1e-3). With 5 ps they were
-21.5 / 24.5 / 55.5 ps and with 20 ps -20.5 / 22.5 / 54.5 ps (build/blocks_dev/apt.py by hand on
the decision deck, 5-step bisections, 1 ps resolution).

**Cause.** At the flip the decision rests on a small difference between two large discharges of
the StrongARM's internal nodes. The truncation-error control at reltol 1e-3 accepts steps whose
error in that difference equals a few ps of a 2 mV input; the 10 and 90 points, where the small
side of the step is 2 mV, show it most.

**Fix.** The decision deck runs at reltol 3e-4: -21.5 / 23.5 / 55.5 ps with a 30 ps largest step,
within 1 ps of the 5 ps run, at 218 transient iterations a decision against 237 for 20 ps steps
at the default. The clock pin's edge, which every aperture figure is taken about, comes from the
10 ps waveform runs (clock to q), not from a decision run: at 30 ps it read 2 ps late.
