# logic: a training burst ended by the zeros of a path just shifted

**Failure.** The training measures each CTLE code on both paths, so the path that watches for the
training burst's end (the one not under test) changes twice a code. A path whose thresholds were
shifted above the eye reads nothing but zeros, and its zero-run count saturates. When the test
moved to the other path, the watch moved onto the path just shifted back, whose newest samples
still came from the shifted threshold: its run had passed 16 zeros, and the picker ended the
burst at once. The training then failed with BURST_ENDED at the first code whose kept path failed
a test in its +k window.

**Run that showed it.** bench/logic_tb.sv in a copy under /tmp with the picker watching the run
from the first cycle of each setting: train_even_path, train_odd_path, both train_other_path
cases, train_tie_window and train_tie_dip read TRAIN_FAIL with BURST_ENDED, with four to eight
codes left unmeasured (MARGINn FFh).

**Fix.** rx_train drives `settling` for the TRAIN_SETTLE (12) cycles after every new setting, and
rx_picker does not take the watched path's run while it is high. A real end is then seen up to 12
cycles late, while its zero run goes on; the tested path's check fails on the idle zeros in the
meantime (doc/registers.rst, section 6).

**Covered by.** The training cases of bench/logic_tb.sv, whose kept paths fail tests in the +k
window at every code, and train_burst_ends_other (the burst ends while the other path is tested).
