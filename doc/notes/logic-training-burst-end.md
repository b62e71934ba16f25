# logic: the end of a training burst

**Failure.** During training the kept path's thresholds move by up to 62 trim LSBs, so that path
reads long runs of zeros (or ones) by design. Ending the burst on its zero run would cut the
training short, so a training burst's end is taken on the other path, whose samplers keep their
trimmed codes. Two failures followed at RUNMAX 8.

1. The other path may sample on the crossings, where a zero run of PRBS7 reads as up to two
   zeros longer: 8 inside the payload, and 9 to 11 where the delimiter's last three zeros (0x1AEF)
   meet the payload's first six. The training burst ended 1 to 45 cycles after the pick at every
   one of the 8 alignments, before code 0's margin was measured.
2. With a floor of 16 zeros for that path applied from the pick on, the burst still ended in its
   first cycle at one alignment: the `run_end` that the first burst cycle reads was registered in
   the cycle before, under the live RUNMAX of 8, on the run at the delimiter's end.

**Run that showed it.** bench/logic_tb.sv, case train_min_burst at RUNMAX 8, in a copy of the
bench under /tmp that sweeps the 8 delimiter alignments: TRAIN read BURST_ENDED with every MARGINn
at FFh, for every payload length up to 40,000 bits.

**Fix.** rx_picker gives both searches a zero run of at least TRAIN_RUNMAX (16) from the window
of a training burst's delimiter until the burst ends, and the aligner ends a training burst's
words with the picker's end. PRBS7's longest zero run with the delimiter's last zeros, read on
the crossings, stays below 16.

**Covered by.** train_min_burst_even and train_min_burst_odd (RUNMAX 8, exactly the least payload
of doc/registers.rst, section 6, at the alignment that needs the most), train_burst_ends (the
burst ends after 12,000 bits: BURST_ENDED) and train_burst_ends_other (the burst ends while the
path not kept is under test, so the kept path watches for the end).
