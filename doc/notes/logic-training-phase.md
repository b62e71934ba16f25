# logic: the training measured the path on the crossings (fixed)

**Failure.** rx_train measured each CTLE code's margin on the path that the picker kept at the
training burst's pick. Where both paths match the delimiter exactly, every in-between sample is
the other path's delimiter bit, so the picker's counts tie and even is kept whatever the phase.
With the even samples 0.35 to 0.45 UI from the eye centre the training then measured the path
near the crossings. There the least boost reads the widest opening, and the short channel
trained to codes 0 to 2, which lose the first payload bit after the idle. The training trace hid
it at other phases: when odd was kept, bench/logic_cocotb.py read the model's openings half a UI
beyond the even phase without wrapping it into the UI, so at 0.45 to 0.5 UI every opening read
0.0 mV and the shortfall check could not fail.

**Run that showed it.** The cocotb part of bench/logic.py by hand (`--blocks`, the block
parameters of a bench model run at tt), once on the RTL of commit eff3c90 in a copy of the tree
under /tmp and once on the fix. Case model_train_phase_misled trains the short channel at 0.35, 0.40
and 0.45 UI after one trim. The table below gives the model's estimates. The first-bit figure is
the model's first-payload-bit error mean at the trained code over the burst scan's steps; the
shortfall is the better path's half-opening at the model's best code less that at the trained
code.

| phase (UI) | eff3c90: code | eff3c90: margins, codes 0-7 (kept path) | eff3c90: first bit | eff3c90: shortfall | fix: code | fix: first bit | fix: shortfall |
|------------|---------------|-----------------------------------------|--------------------|--------------------|-----------|----------------|----------------|
| 0.35       | 2             | 26 30 30 30 28 28 28 28                 | 3.4e-4             | 1.85 LSB           | 5         | 2.5e-6         | 0.68 LSB       |
| 0.40       | 1             | 24 24 24 20 20 18 20 18                 | 9.8e-4             | 2.47 LSB           | 5         | 2.5e-6         | 0.66 LSB       |
| 0.45       | 0             | 18 14 10 8 4 4 2 0                      | 2.0e-3             | 8.94 LSB           | 5         | 2.5e-6         | 0.10 LSB       |

On eff3c90 the case fails at all three phases (the locked first-bit row is 1e-4) with cal_fail and
train_fail clear. With the fix the odd path gave the margins of codes 1 to 7 at 0.35 UI and of
every code at 0.40 and 0.45 UI (MARGIN_PATH FEh, FFh, FFh), and every trained code holds the
first bit. The whole logic bench through signoff at tt, on its own block measurements, read the
same figures for the fix (failures = 0 over 81 cases).

**Fix.** rx_train measures every code on both paths: the kept path as before, then the other
path from the kept path's margin + 2 upward, and MARGINn is the better path's margin, with its
path in the new register MARGIN_PATH (18h). TRAIN bit 3 now gives the path of the kept code's
margin. Both paths are checked alike by a self-synchronising PRBS7 check on their raw samples,
which needs no delimiter alignment; a run of seven zeros fails it, so an idle line never passes
(doc/design_review.rst, S2). The burst's end is watched on the path not under test
(doc/notes/logic-training-watch-hold.md). The longest training grows from 3,872 to 8,096 cycles
after the pick, and the training burst's least payload from 31,040 to 64,816 bits
(doc/registers.rst, section 6). bench/logic_cocotb.py reads the model at both paths' phases, each
wrapped into [-0.5, 0.5) UI of the eye centre, and compares the RTL's margins with the better
path's half-opening.

**Covered by.** bench/logic_tb.sv: train_other_path_even_kept and train_other_path_odd_kept (the
better path changes with the code; the kept path alone gives another code). The cocotb part:
model_train_phase_misled (the three phases above) and model_train_odd_kept (short channel at
0.5 UI, where the picker keeps odd: better-path half-openings of 24.7 to 33.3 LSB, trained code 4
against the model's 5, shortfall 0.63 LSB).
