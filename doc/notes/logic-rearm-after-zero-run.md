# logic: re-arming after a burst that ends on RUNMAX zeros

**Failure.** With burst_len = 0 the picker left the burst one cycle after the kept path's zero run
reached RUNMAX (run_end is registered), and a search arms only while the picker is idle and the
zero run is still alive in the samples entering the history. So the run that ended the burst did
not arm the search itself: arming needed 8 to 15 more zeros after the RUNMAX-th. At the
interface's shortest gap (RUNMAX + 16 UI) that left one bit of margin; with a gap of RUNMAX the next
delimiter was missed.

**Run that showed it.** bench/logic_tb.sv, case gap32_runmax32_zero_run (RUNMAX 32, gap 32 UI):
without the fix the second burst is never picked (picks 1, expected 2). Found while tracing why a
planted slip (burst_len mode ending on a zero run) went uncaught by the first version of the
bench, which had only the two-zero-word payload.

**Fix.** rx_picker drives arm_set_e/arm_set_o when the burst ends on the zero run: each path whose
own run has reached RUNMAX is armed with the end. After a burst of burst_len words arming still
waits for RUNMAX zeros, and the burst's end is now taken on the newest samples (the payload bits
counted into the history), not on the aligner's last word, which lags by up to 4 cycles.

**Covered by.** gap48/gap32 cases at RUNMAX 32, gap32 at RUNMAX 16, gap24 at RUNMAX 8, both end
modes; zero_run_48_burst_len (48 zeros then the delimiter's bits inside a burst_len payload: no
new burst) and zero_words_burst_len (a gap of 8 zeros after the burst: not re-armed).
