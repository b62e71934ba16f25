Design review findings
======================

The plan was reviewed before design work (findings R1-R11, folded into the plan's revision 2), and
a second reading of the plan and the specification raised four more cases (S1-S4; nothing was
simulated in that reading). Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. A part that is not built yet says so, and where it
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 16 idle + 16 delimiter + 127 payload in about 170 UI: the last 10-15 payload bits never
       reach the deserialiser outputs before the run ends, so fewer than 127 are compared.
     - blocks PRBS rows
     - The lane runs 48 idle + 16 delimiter + 127 payload + 26 UI of flush (channel flight,
       front end, deserialiser, retime, capture and one cycle): 217 UI; words that lean on
       cycles after the transient are not counted.
     - ``lane_long.bits`` and ``lane_short.bits`` (rows ``prbs_long_bits``,
       ``prbs_short_bits``), every lane run.
   * - R2
     - A self-synchronising PRBS7 checker predicts bit n from bits n-6 and n-7, so payload bits
       0-6 are checked against delimiter bits and payload bit 0 is never checked.
     - blocks PRBS rows
     - The lane bench compares the delivered words with the sent bits, all 127 from payload
       bit 0 (``model/measure.py: compare_words``); the RTL checker is not built yet.
     - ``tests/test_measure.py``: a known word stream with payload bit 0 flipped, and with the
       last bit flipped.
   * - R3
     - Picker counts read at the window's end from a 23-sample history: the delimiter's
       transitions are gone and payload bits are counted, so even a full tie can pick odd.
     - blocks logic bench
     - Each path's counts are taken at its own match (the odd path's one cycle later) and latched
       with its offset; the decision at the window's end reads the latched counts.
     - ``bench/logic_tb.sv``: a match at each of the 8 alignments on each path, both paths
       matching (tie to even), one path on the edge; the lane run prints the kept path.
   * - R4
     - Both paths matching always ties and keeps even; with 3 ps RJ the first payload bit near
       even's crossing is wrong with a mean of about 2.6e-4 over the 128 steps.
     - blocks burst first-bit rows
     - The picker rule stays; the delimiter is to be chosen by the model so that its crossing
       times bracket the crossing into payload bit 0 by 4 sigma of RJ on both channels at slow.
     - Not built: the model's burst bench (``signoff/pending``: ``model_bench``, the
       ``burst_*`` rows).
   * - R5
     - Under a constant-gm bias the CTLE's load drop moves x1.76 at slow and x0.5 at the cold
       corners, so the output CM leaves 0.75-0.9 V and stage 2 and the samplers lose headroom.
     - blocks eye and PRBS at slow
     - Tail currents of V_REF / R_B with R_B an rppd matched to R_L and V_REF a fixed fraction of
       vdd: the drop is the same at every corner.
     - ``ctle`` bench at all four corners: project rows ``ctle_out_cm`` and ``ctle_tail_vds``.
   * - R6
     - Eye rows met exactly at their minima leave 6 mV at the picker's worst step: about 1.6e-5,
       not 1e-12.
     - blocks burst path-BER rows
     - Design targets at slow on the long channel: 0.75 UI, 60 mVppd, 17 mVppd open at +-130 ps.
     - Not built: the model bench's printed opening (``signoff/pending``: ``model_bench``).
   * - R7
     - A 6-bit trim leaves too little range for the training's threshold scan on the short
       channel: every code ties and about 7 dB of boost is picked for a 4 dB channel.
     - degrades margin
     - 7-bit signed trim (LSB 2.5 mV, +-157 mV), scan in 2-LSB steps, ties to the smallest
       boost.
     - The sampler has the 7-bit trim: ``sampler_fn`` prints 2.93 mV a code and +-172 mV at tt
       (schematic); training not built (``signoff/pending``: ``ctle_training``).
   * - R8
     - A planted termination fault that swaps a trim leg leaves R_p + R_n unchanged: the best
       code still lands near 100 ohm and the fault is uncaught.
     - blocks the faults check
     - The planted slip is one leg's base rppd at half width, beyond the trim's reach.
     - ``[[fault]]`` ``signoff/faults/term_half_width.patch``, fails ``spec:termination``; shown
       failing by a run before it was listed.
   * - R9
     - With data on the line the offset trim's final check passes half the time, so cal_fail is
       almost never set and the offset lands anywhere.
     - blocks logic bench
     - 15/15 one way at c-2 and 15/15 the other way at c+2; a final code within 2 of a rail fails.
     - Not built: offset trim (``signoff/pending``: ``offset_trim``).
   * - R10
     - A 250 ps strobe hop misses at slow, where the kit's flops take 240-340 ps: the odd pairs
       swap at slow and not at fast.
     - blocks PRBS at slow
     - Strobe hops of 500 ps or more (ck0 to ck0/ck180/ck270, ck180 to the next ck90).
     - ``deser`` bench at all four corners: project row ``deser_order`` (the delivered order is
       the same code at every corner).
   * - R11
     - A burst end on any run of 32 equal bits cuts a payload with two zero words; a gap under
       32 UI never re-arms.
     - loses data in use
     - End on the burst-length input or on RUNMAX zeros (the idle value); the interface states
       zero runs below RUNMAX and gaps of RUNMAX + 16 UI or more.
     - ``bench/logic_tb.sv``: two zero words under a burst length, and the shortest gap.
   * - S1
     - Both paths match, the counts tie and even is kept while it samples 130-187 ps from the eye
       centre: its payload fails at about 6e-3 while every row passes.
     - blocks burst rows (in use: corrupted bursts)
     - The model's burst bench must compute the kept path's payload error rate at every step and
       the delimiter's crossings must bracket every payload crossing; rule written into the
       pending row.
     - Not built: ``signoff/pending``: ``model_bench`` (kept-path payload BER at every step).
   * - S2
     - A burst ending during CTLE training leaves an all-zero idle that a self-synchronising PRBS7
       checker passes: a false margin wins and train_fail stays clear.
     - degrades margin
     - Train with the delimiter-seeded checker; a burst end during training sets train_fail and
       restores the register code; the interface states the minimum training burst length.
     - Not built: ``signoff/pending``: ``ctle_training``.
   * - S3
     - After offset trim the samplers sit at threshold in electrical idle and their noise can
       match the delimiter, starting training on noise.
     - degrades margin
     - The delimiter search is armed only after RUNMAX consecutive zeros (built); training that
       finds no code passing at k = 0 sets train_fail and keeps the register code (not built).
     - ``bench/logic_tb.sv``: a delimiter in idle noise before RUNMAX zeros is ignored;
       training: ``signoff/pending``: ``ctle_training``.
   * - S4
     - The capture edge between deserialiser and logic is undefined; with 0.6 ns of clock-tree
       delay in the routed logic, words are torn while Icarus (no tree delay) passes.
     - blocks PRBS rows in silicon
     - ck250's rising edge is placed near the middle of the deserialisers' common valid window;
       the lane prints the 16 bits' setup and hold at the edge with 0 and 0.6 ns of tree delay.
       The flow's input constraints for d[15:0] from the deser bench are not built.
     - ``lane_long`` figures ``capture_setup_ns``, ``capture_hold_ns``, ``capture_setup_tree_ns``,
       ``capture_hold_tree_ns`` and their worst, project row ``capture_margin`` (0.98 ns or more
       at the four corners, schematic); the deser bench prints the same; flow:
       ``signoff/pending``: ``flow``.
