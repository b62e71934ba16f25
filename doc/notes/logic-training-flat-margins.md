# logic: the training's code followed the scan's noise where the margins are flat (fixed)

**Failure.** On the short channel the margins of codes 1 to 7 lie within one scan step of each
other. The training kept the centre of the codes of exactly the largest margin, so a single code
that read one step more than the rest made the window alone, and the kept code wandered over 3 to
7 from phase to phase.

**Run that showed it.** Bench model at slow, the bring-up sweep of 12 clock phases. The table
below gives three of the short channel's trainings.

| phase (UI) | margins, codes 0-7      | code kept |
|------------|-------------------------|-----------|
| 0          | 28 34 34 34 34 34 34 36 | 7         |
| 0.25       | 30 34 36 34 34 34 36 34 | 4         |
| 0.3125     | 28 34 34 36 34 34 34 34 | 3         |

The model's first-payload-bit error mean on the short channel at each code is given below. Code 3
misses the locked row (1e-4) at fast, and code 7 reads 2.5e-5 at slow; codes 4 to 6 hold it at
every corner.

| code | tt     | slow   | fast   | slow_cold |
|------|--------|--------|--------|-----------|
| 3    | 8.8e-6 | 2.1e-6 | 3.3e-4 | 1.4e-6    |
| 4    | 2.3e-6 | 2.8e-6 | 3.3e-5 | 1.2e-6    |
| 5    | 2.5e-6 | 6.2e-6 | 2.7e-6 | 1.7e-6    |
| 6    | 3.8e-6 | 1.4e-5 | 2.5e-6 | 4.7e-6    |
| 7    | 8.1e-6 | 2.5e-5 | 2.9e-6 | 1.2e-5    |

**Cause.** Each margin is found in steps of 2 trim LSBs on 256-bit windows. Where the openings of
several codes differ by less than a step, the code that reads one step more is set by the
windows' noise and by where each opening falls within the step, not by the opening. The rule took
such a reading as a measured difference.

**Fix.** rx_train keeps the centre, rounded up, of the codes whose margin lies within TRAIN_TIE
(2 trim LSBs, one step; rtl/ocapick_pkg.sv) of the largest, counted from the first such code to
the last. The window is taken from the eight margins at the last code's end (the margin register
with that code's margin merged in), not from running registers of the first and last tied code:
a larger margin read later, such as code 7's 36 after six codes at 34, must take in the earlier
codes within a step of it, which a running window restarted at the larger margin has already
dropped. The three trainings above now keep code 4 (window 1 to 7). The rule is stated in
doc/registers.rst, section 6, and followed by bench/bringup.py (trained_code) and
bench/logic_tb.sv (code_expect).

The whole logic bench through signoff at tt (`signoff sim signoff/ocapick.toml logic`) passed 83
cases. In its cocotb part the short channel at phase 0 read 28 34 34 32 34 34 34 34 and kept
code 4 (model's best 5, shortfall 0.63 LSB), and the three phases of model_train_phase_misled kept
4 (first-bit mean 2.3e-6). The long channel read 28 28 30 30 at codes 4 to 7 and now keeps 6
where the old rule kept 7 (model's best 7, shortfall 0.78 LSB).

Bench model through signoff at slow (`signoff sim signoff/ocapick.toml model --corner slow`, on
the working tree's cells) read the same short-channel margins as the failing sweep at the phases
above. The table below gives the codes kept over the 12 phases and the codes that the old rule
gives on the same margins.

| channel (model, slow) | codes kept, fix     | old rule, same margins            | worst first-bit mean, fix |
|-----------------------|---------------------|-----------------------------------|---------------------------|
| short                 | 4 at all 12 phases  | 3 (2 phases), 4 (1), 5 (5), 7 (4) | 2.8e-6                    |
| long                  | 6 (9 phases), 5 (3) | 5 (3 phases), 6 (4), 7 (5)        | 1.2e-30                   |

Rows burst_short_first_bit, its _corners and _phases rows and training_phase_fails were met. Rows
burst_short_first_bit_worst (2.3e-4 against the stretch 1e-9), burst_long_kept_ber (1.4e-9) and
burst_short_kept_ber (1.3e-2) were missed, as they were in the earlier slow run in
build/signoff/ocapick.sim.model and before the tie rule (doc/notes/logic-training-short-tie.md).
The other corners were not run.

**Covered by.** bench/logic_tb.sv: train_tie_window (the phase-0 margins above: window 1 to 7,
code 4, where the largest margin alone gives 7), train_tie_window_reversed (window 0 to 6, code
3), train_tie_dip (10 28 18 18 30 12 6 2: code 1, one step below, opens the window 1 to 4, code 3)
and train_tie_dip_reversed (window 3 to 6, code 5). With TRAIN_TIE at 0 in a copy of the RTL
under /tmp these four cases fail and the other 68 pass. tests/test_bringup.py gives
trained_code() known answers, both orders of two windows, the rail and garbled input.
