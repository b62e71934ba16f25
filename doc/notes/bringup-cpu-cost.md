# bring-up: each cocotb simulation paid for work outside its cycle loop (fixed in part)

**Seen.** The simulations of bench/bringup.py (bench model's two sweeps of 12 trainings, each of
bench lane's two or three rounds, and bench logic's cases) cost more than their cycles explain. A
lane round at tt took 11.9 and 13.6 CPU s (`signoff sim signoff/ocapick.toml lane_long --corner
tt`, commit 8029f59, bringup_0 and bringup_1), of which about 3 s came before the first cycle.

**Cause.** Four pieces of work did not depend on the cycles.
- Importing model.link brought in scipy.signal for Link.waveform, which only bench lane's eye
  calls: 1.5 of the 2.5 CPU s the import took (`python -X importtime`), in every process that
  imports the model.
- A lane round searched again for the fine eye centre of the model's own code, which the lane
  had already found on the same blocks and channel (about 2 CPU s at tt). The sweeps of bench
  model did the same.
- A lane round worked out the model's opening at each code on both paths for its training trace
  (2.35 CPU s at tt), which no figure of the lane reads.
- prbs7 built every training burst's 64,816 payload bits one at a time (0.05 CPU s a burst).

**Fix.**
- model/link.py imports scipy.signal inside Link.waveform.
- bringup.run and bringup.sweep take the caller's fine centre (centre_q) with its code, and the
  cocotb test gives it to the eye (StatEye.keep_centre). bench/lane.py and bench/model.py pass
  the centre they found.
- bench/lane.py runs its rounds with the openings left out, as bench model's sweeps already were.
  The round's training_trace.json keeps the RTL's margin and path for each code.
- model/prbs.py builds one period of 127 bits for each seed and repeats it.
- bench/logic_cocotb.py writes d at once (cocotb's Immediate) rather than in the ReadWrite phase,
  which spares a simulator callback a cycle. d reaches only rx_capture's flops, on the rising
  edge, so no signal read at the falling edge sees the change.

**Result.** The following table gives the CPU seconds of the bring-up's simulations at tt, the
old and the new tree run side by side on the shared machine (`signoff sim signoff/ocapick.toml
lane_long --corner tt -j 1`, and likewise bench model).

| simulation | commit 8029f59 | this change |
|---|---|---|
| lane_long, round 0 | 11.9 | 8.3 |
| lane_long, round 1 | 13.6 | 9.2 |
| model, sweep of the long channel | 48.4 | 41.8 |
| model, sweep of the short channel | 65.0 | 60.9 |

Every record is unchanged: the sweeps' records and the rounds' registers, codes and cycles are
identical, and so are the figures of both benches.

**Open.** The cycles themselves dominate. In a sweep of the long channel at tt (23,646 samples of
`perf record -e cpu-clock`), Icarus took 65 % (vvp 38.7 %, libstdc++ 16.3 %, libc 10.3 %), and
a third of that is C++ dynamic casts in of_LOAD_VEC4 under function calls of rx_logic. Python
took 15.4 % and numpy with OpenBLAS 14.3 %. Two changes to the Icarus side gave nothing within
the machine's noise, run side by side: static in place of automatic functions in a copy of rtl/
(bench/logic_tb.sv, 62.4 against 63.1 CPU s) and in bench/logic_tb.sv's stand-in front end,
with each sampler's threshold worked out once a cycle (64.8 against 64.3 CPU s).
