Design review findings
======================

The plan was reviewed before design work (findings R1-R11, folded into the plan's revision 2), and
a second reading of the plan and the specification raised four more cases (S1-S4; nothing was
simulated in that reading). The first lane was then reviewed from runs at other clock phases and
from its netlists, decks and results (L1-L9, folded into the plan's revision 3), and the lane on
the drawn quad from its runs at other phases, its netlists, script, decks and records (Q1-Q17,
revision 4). The trim's code steps, run on transistors with the logic in the loop, raised one
more (T1). Each row gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. A part that is not built yet says so, and where it stands in
``signoff/pending``.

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
       bit 0 (``model/measure.py: compare_words``). The RTL checker (``rtl/rx_prbs.sv``) is
       seeded with the state 7Fh at the delimiter, so it predicts every payload bit from bit 0.
     - ``tests/test_measure.py``: a known word stream with payload bit 0 flipped, and with the
       last bit flipped; bench ``logic``: ``prbs_bit0_flipped`` (exactly one error),
       ``prbs_last_bit_flipped``, ``prbs_clean``.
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
     - The picker rule stays. The model computes the burst exactly per step with the delimiter's
       real crossing times after the idle, and the delimiter is chosen by the model's search
       (``bench/delimiter_search.py``, report ``doc/delimiter_search.txt``): 0x1AEF (line order
       1111011101011000), whose crossings bracket the first payload crossing on both channels.
       The first word 0x8AAD read 9.3e-4 on the short channel at slow.
     - Bench ``model`` at slow (rows ``burst_long_first_bit``, ``burst_short_first_bit``):
       below 1e-15 and 2.8e-6 at the trained codes 6 and 4 in the clean-clone CI run of commit
       252e519, model estimates with 1 mV and 3 ps RJ;
       ``tests/test_model_burst.py``: ``test_no_bracket_fails_the_first_bit_row``. Project rows
       ``burst_long_first_bit_corners`` and ``burst_short_first_bit_corners`` hold the mean at
       every corner: the short channel reads 1.2e-6 to 3.3e-5 (fast) in the same run, and the
       bring-up sweep holds it at 12 phases (Q6).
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
     - Bench ``model`` prints the noiseless opening at +-130 ps (project row
       ``model_open_130ps``, 17 mV or more at every corner): 60.3 mV at slow in the clean-clone
       CI run of commit 252e519; the better path's worst step reads below 1e-15 at slow (row
       ``burst_long_path_ber``). The 0.75 UI target reads 0.74 UI at slow (stat eye at 1e-12).
   * - R7
     - A 6-bit trim leaves too little range for the training's threshold scan on the short
       channel: every code ties and about 7 dB of boost is picked for a 4 dB channel.
     - degrades margin
     - 7-bit signed trim (LSB 2.5 mV, +-157 mV), scan in 2-LSB steps. The codes within one
       scan step of the largest margin tie, and the centre of their window is kept, rounding up
       to more boost (``rtl/rx_train.sv``); the smallest tied code, kept at first, lost the short
       channel's first bit at slow (doc/notes/logic-training-short-tie.md), and the single
       largest margin followed the windows' noise (doc/notes/logic-training-flat-margins.md).
     - The sampler has the 7-bit trim: ``sampler_fn`` prints 2.98 mV a code and +-155 mV at tt
       (schematic). Bench ``logic``: ``model_train_short`` and ``model_train_long`` (training on
       the model at tt; short keeps code 4 and long code 6 in the clean-clone CI run of commit
       252e519), ``train_tie_window``, ``train_tie_dip`` and their reversed cases. Bench
       ``model``: the short channel's first-bit rows at the four corners and over 12 phases.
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
     - 15/15 one way at c-2 and 15/15 the other way at c+2; a final code within 2 of a rail fails
       (``rtl/rx_trim.sv``, ``rtl/rx_offset.sv``).
     - Bench ``logic``: ``model_cal_data`` and ``model_cal_stuck`` (on the model),
       ``trim_data_on_line``, ``trim_stuck_sampler``, ``trim_rail_guard``, ``trim_steady_zero``
       (stand-in sampler); ``model_trim_offsets``: worst residual 2.5 mV over 16 samplers with
       offsets of 11.8 mV rms.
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
     - The model's burst scan computes the kept path's payload error rate at every step, and the
       delimiter is chosen to widen the bracket (R4). The rate stays above 1e-12 on both channels
       (L5); three attempts are recorded in ``doc/attempts/``.
     - Bench ``model``: project rows ``burst_long_kept_ber`` (1.4e-9 at slow, 3.2e-7 at fast)
       and ``burst_short_kept_ber`` (1.3e-2 at slow) in the clean-clone CI run of commit
       252e519, both in ``signoff/pending``.
   * - S2
     - A burst ending during CTLE training leaves an all-zero idle that a self-synchronising PRBS7
       checker passes: a false margin wins and train_fail stays clear.
     - degrades margin
     - Training checks the tested path's own samples against PRBS7, in which a run of seven zeros
       also fails, so an idle line never passes (Q6); a burst end during training sets
       train_fail and restores the register code; doc/registers.rst states the minimum training
       burst (121,232 payload bits).
     - Bench ``logic``: ``train_burst_ends``, ``train_burst_ends_other`` (the end during the other
       path's test), ``model_train_burst_ends``, ``train_min_burst_even``,
       ``train_min_burst_odd``.
   * - S3
     - After offset trim the samplers sit at threshold in electrical idle and their noise can
       match the delimiter, starting training on noise.
     - degrades margin
     - The delimiter search is armed only after RUNMAX consecutive zeros; training that finds no
       code passing at k = 0 sets train_fail and keeps the register code.
     - Bench ``logic``: ``idle_noise_false_delimiter``, ``train_no_code``,
       ``model_train_no_code``, ``model_train_no_delimiter``, ``model_idle_after_trim``.
   * - S4
     - The capture edge between deserialiser and logic is undefined; with 0.6 ns of clock-tree
       delay in the routed logic, words are torn while Icarus (no tree delay) passes.
     - blocks PRBS rows in silicon
     - ck250's rising edge is placed near the middle of the deserialisers' common valid window;
       the lane prints the 16 bits' setup and hold at the edge with 0 and 0.6 ns of tree delay.
       The flow's SDC (bench/flow/rx_logic.sdc) gives d[15:0] the deser bench's earliest change
       at fast (2.021 ns after ck250 rises) and latest at slow (2.930 ns) from the clk port, so
       that the routed tree's latency is timed on top, one library a session.
     - ``lane_long`` figures ``capture_setup_ns``, ``capture_hold_ns``, ``capture_setup_tree_ns``,
       ``capture_hold_tree_ns`` and their worst, project row ``capture_margin`` (0.98 ns or more
       at the four corners, schematic); the deser bench prints ``d_change_min_ns`` and
       ``d_change_max_ns``. Bench ``flow`` (commit fe26e40 by ``signoff sim``; the same figures printed in the
       clean-clone CI run of 8a7c737): routed with 0 violations, hold +0.223 / +0.067 ns and
       setup -0.311 / +1.135 ns at slow / fast with the tree's latency of 0.869 / 0.389 ns; slow
       setup stands in ``signoff/pending``.
   * - L1
     - Long channel, tt, a clock phase where the even samples sit on the crossings: both paths
       matched, the counts tied and even was kept with about 1 mV of margin against the odd
       path's 62 mV; the noiseless run counted no error.
     - corrupts bursts in use
     - The delimiter chosen by the model (R4). The lane runs next to the step that the model's
       burst scan finds hardest for the picker, where both paths match and the tie runs on
       transistors (Q16), prints both paths' margins, and trains at that phase on both paths
       (Q6). At the worst step itself the kept margin is what L5 bounds, held by the model's
       kept-path rows (listed).
     - ``lane_long`` at four corners and ``lane_short`` at tt: project rows ``lane_kept_margin``
       and ``lane_short_kept_margin`` (kept margin less the 1e-12 need). In the clean-clone CI run
       of commit 252e519 the long lane keeps even with 22.7 mV against 12.2 mV needed at tt (odd
       has 47.1 mV), 0 errors in 127 bits at every corner.
   * - L2
     - Stage 1's low-side tail falls to 0.103 V at slow_cold with the idle's 0.39 V differential
       at a 0.7 V pad CM: the tail leaves saturation ahead of every delimiter.
     - degrades margin at slow_cold
     - A compensated lift ahead of stage 1 (``cells/ctle_lift.sch``) puts its gates at
       in + 0.49 (vdd - in); it costs 2.3 dB of DC gain (doc/notes/ctle-idle-headroom.md).
     - Bench ``ctle``: project row ``ctle_tail_vds_idle`` (0.15 V or more at every corner;
       0.161 V at slow_cold). The model's compression curve comes from the block measurements
       at the corner (``bench/blocks.py``).
   * - L3
     - After reset the searches may arm on the trim's own zero runs, and an armed path matches
       the trimmed samplers' noise: a false burst at about one power-up in five.
     - false bursts at power-up
     - Both searches stay disarmed with their zero-run counters clear while the trim runs, and
       for a four-cycle flush after it (doc/notes/logic-trim-flush.md).
     - Bench ``logic``: ``trim_disarms_search``; ``model_idle_after_trim`` (electrical idle held
       for the whole time-out after the trim on the model: no match, no pick).
   * - L4
     - burst_len and runmax read live: lowered mid-burst they stream idle as words or end a
       burst inside its payload.
     - loses data in use
     - Both are copied into burst-local registers at the pick, every end test uses the copies,
       and the aligner ends on nwords + 1 >= length.
     - Bench ``logic``: ``l4_burst_len_8_to_2``, ``l4_burst_len_2_to_6``, ``l4_runmax_lowered``,
       ``l4_runmax_raised``.
   * - L5
     - With the tie rule a path that matched lies beyond the delimiter's extreme crossing, so the
       kept path's payload margin is bounded by the delimiter's crossing spread: on the short
       channel every crossing lies within about 8 ps.
     - bounds S1
     - The model chooses the delimiter (R4) for transitions on both sides of the first payload
       crossing and uses the runs after the idle (0x1AEF opens with four ones). The kept path
       reaches 1.4e-9 on the long channel and 1.3e-2 on the short at slow (clean-clone CI run of
       commit 252e519); on the short channel no 16-bit word can pass about 1e-6.3
       (doc/attempts/burst_short_kept_ber.md).
     - ``doc/delimiter_search.txt`` (the floor per channel); bench ``model`` rows
       ``burst_long_kept_ber`` and ``burst_short_kept_ber`` (listed).
   * - L6
     - CI took 142-150 CPU minutes, 86 of them in the sampler mismatch bench (43 s a sample).
     - CI over time on 2 cores
     - The mismatch bench runs 12 transients a sample (no code-0 offset bisection, the residual
       at the kept code only, one operating point without the failing direct attempt):
       about 11-15 s a sample (doc/notes/sampler-mismatch-cost.md). On the extracted quad it
       takes about 40 s a sample again, and the two-path training and its sweep add more: the
       clean-clone CI run of commit 252e519 took 37.8 minutes and 232 CPU minutes.
     - The README's stated CI cost; ``signoff/pending``: ``ci_cost``.
   * - L7
     - sampler_fn reads 404 ps at slow and 474 ps at slow_cold from clock to q at 5 mV, against
       400 ps, before any layout parasitic.
     - blocks the quad's row
     - A PMOS latch bias on rp and rn holds their common level where the NMOS has gain, with a
       6 um pair on an 8 um tail and skewed gates after the core: 233, 331, 168 and 332 ps at
       tt, slow, fast and slow_cold on the schematic (doc/notes/sampler-regeneration.md). The
       drawn quad's wiring brought it back over 400 ps; the latch and output stage were then
       sized against the extracted wiring (doc/notes/sampler-drawn-wiring.md): 345, 434, 259 and
       547 ps on the extraction (doc/attempts/quad_clk_to_q.md, four attempts).
     - Locked row ``quad_clk_to_q`` of ``signoff/sampler_quad.toml`` and project row
       ``sampler_clk_to_q``, both on the extraction (met at tt and fast, in
       ``signoff/pending`` at slow and slow_cold); the lanes on the extraction at every corner.
   * - L8
     - The CTLE's input dividers lose 3.7 dB a stage ahead of the pairs; the front end's own
       noise was not known against the model's 1 mV.
     - model agreement, burst rows
     - A .noise run (without KLU) of term, CTLE and the sampler load at each corner and code
       (``bench/blocks.py``). At the sampler input the front end's own noise is 0.50-0.72 mV rms,
       under the 1 mV the model applies there (referred to the pads it is 0.37-2.16 mV); the model
       uses the larger.
     - Bench ``model`` prints ``noise_fe_out_mv``, ``noise_fe_in_mv`` and ``noise_used_mv``.
   * - L9
     - Project files cited the plan and the review by file name and opened with summaries of
       ports and steps; the README's sections were not numbered.
     - review quality
     - One ruled banner a file, citations of doc/design_review.rst rows, numbered README
       sections.
     - Reading at the next review.
   * - Q1
     - The drawn quad's regenerating nodes carry about 15 fF of wiring each (one diffusion a
       device, a metal-2 stub a contact): the regeneration time constant at slow_cold is 78-110 ps
       on the extraction against 48-66 ps on the schematic, and quad_clk_to_q misses at slow and
       slow_cold.
     - blocks a locked row
     - The core is drawn as shared-diffusion strips (input pair and cross-coupled NMOS in series on
       one diffusion a side; reset, cross-coupled PMOS and latch bias on one diffusion a side; the
       trim switches beside them; rp and rn cross once on metal 2; internal nets labelled) and
       resized on its extraction (doc/notes/sampler_quad-compact-core.md). rp, rn, dip and din
       carry 4.64, 4.53, 2.86 and 2.80 fF (0.92 fF between rp and rn). With each clock loaded as in
       rx_afe the time constant reads 50, 65, 39 and 54 ps and clock to q 280, 383, 202 and 412 ps
       at tt, slow, fast and slow_cold (clean-clone CI run of commit c0c1bb6). slow_cold stays
       12 ps over after attempts 5-8 (doc/attempts/quad_clk_to_q.md). Near-minimum
       inverters on rp and rn read slower, because sp and sn carry 5.6 fF to the output stage.
     - Bench ``sampler_quad`` prints ``tau_ps``, ``clk_to_q_ps`` and ``decided`` for each sampler;
       locked row ``quad_clk_to_q`` and project row ``sampler_clk_to_q`` (both in
       ``signoff/pending`` at slow_cold); ``make layout`` prints the wiring
       (``signoff/pending``: ``sampler_core_redraw``, ``sampler_trim_monotonic``).
   * - Q2
     - The kickback lands inside the next samplers' apertures (+1.6 / -2.4 mV at +600 ps at
       slow_cold); the 1 mV settle-time figure does not measure it.
     - degrades margin
     - Bench ``sampler_fn`` measures the data-dependent residual (half the difference of the
       differential input after a 1 and after a 0, less the overdrive) over each next sampler's
       aperture, for decisions at 5 and 50 mV (doc/notes/sampler-kickback.md). The compact core
       reads 2.16, 1.53, 2.92 and 1.70 mV against 0.5 mV. Neutralising capacitors of 3-3.5 fF from
       each input to the opposite drain reached 0.45-0.66 mV on the old extraction, and took the
       input capacitance over 15 fF (doc/attempts/sampler_kickback.md).
     - Project row ``sampler_kickback`` at every corner, in ``signoff/pending``.
   * - Q3
     - No bench holds the four phases' skew and duty; through the clock buffers k0 arrives 3.9 ps
       early at slow from unequal loads.
     - degrades margin, untested
     - k90-k270 carry a div4 held in reset as the dummy of k0's div4, and the clock buffer is
       resized for the loads of Q4 (about 26 ps edges at tt; doc/notes/clkbuf-div4-load-skew.md,
       clkbuf-edge-rate.md). The systematic skew reads 0.005 ps at slow. Bench ``clkbuf`` runs 30
       mismatch samples at every corner through the real loads with the extracted quad.
     - Project rows ``clock_skew``, ``clock_duty_min`` and ``clock_duty_max`` at every corner;
       the clock interface in the datasheet (``signoff/pending``: ``datasheet``).
   * - Q4
     - rx_afe has no wire load on k0-k270 nor on the quad's outputs, the nets that set clock to q
       and the deserialisers' hold.
     - schematic not as specified
     - cells/rx_afe.spice carries floorplan estimates of 25 fF on each of k0-k270 and 10 fF on each
       quad output; the sampler benches, bench deser and bench clkbuf carry the same loads.
     - The lane rows at every corner.
   * - Q5
     - The deser bench clocks the deserialisers through a stand-in and puts q 200 ps after the
       clock at every corner, while the extracted quad's clock to q spans 111-551 ps.
     - hold and flow window unchecked
     - Bench ``deser`` clocks div4 and the deserialisers through the real clock buffers with
       rx_afe's loads, and sweeps q's arrival from 100 to 600 ps from a copy of the sampler's
       output stage at every corner. Behind the real buffers the hold failed at slow and the ld
       slack read 141 ps: deser4 takes its data through two minimum inverters and div4's ld path
       is faster (doc/notes/deser-hold-input-buffer.md, div4-ld-slack.md). The bench prints
       d[15:0]'s earliest and latest change after ck250 for the flow.
     - Project rows ``deser_hold_margin``, ``deser_setup_margin`` and ``deser_ld_slack`` at every corner; the
       flow's window (``signoff/pending``: ``flow``).
   * - Q6
     - The training measured the path the picker kept, and where both paths match the picker keeps
       even whatever its position: at phases of 0.35-0.45 UI the short channel trained to code 0
       or 1 (margins of the path on the crossings) with no flag, and the first-bit mean read
       7.3e-4 and 2.4e-3 at slow. The lane trained at one phase and ran at another.
     - wrong code in use
     - Each code is measured on both paths, the kept path first; the other has only to beat its
       margin. A self-synchronising PRBS7 check on the tested path's own samples needs no
       alignment (a run of seven zeros fails it, so an idle line never passes). Each code takes
       the better path's margin, and the code kept is the centre of the codes within one scan step
       of the largest (``rtl/rx_train.sv``; doc/registers.rst, section 6;
       doc/notes/logic-training-phase.md, doc/notes/logic-training-flat-margins.md). The training
       burst's least payload is 121,232 bits.
     - Bench ``model``: a bring-up sweep of 12 phases a channel at every corner, project rows
       ``burst_long_first_bit_phases``, ``burst_short_first_bit_phases`` (worst first-bit mean
       at the trained codes) and ``training_phase_fails``: in the clean-clone CI run of commit
       252e519 the worst over the phases reads below 1e-15 on the long channel at every corner
       and 2.3e-6, 2.8e-6, 3.3e-5 and 1.2e-6 on the short one at tt, slow, fast and slow_cold,
       and no training failed. Bench ``logic``:
       ``model_train_phase_misled`` (short channel at 0.35, 0.40 and 0.45 UI: fails on the old
       rule with codes 2, 1, 0 and 3.4e-4 to 2.0e-3, passes now),
       ``train_other_path_even_kept``, ``train_other_path_odd_kept``, ``train_tie_window``,
       ``train_tie_dip`` and their reversed cases.
   * - Q7
     - Where both paths match exactly the counts are (T, 0) against (0, T) whatever the phase:
       even is kept with no information, and at the short channel's worst step its payload runs
       at about 1e-2 with the lock status set.
     - corrupts bursts in use
     - None within the specification's rule (L5): the statistics of the two cases are the same up
       to a half-UI relabelling. A mode beyond the specification must first show on the model
       that run-split votes separate them (plan, review of the planned tracking mode).
     - Bench ``model``: rows ``burst_long_kept_ber`` and ``burst_short_kept_ber`` (listed with
       their figures in ``signoff/pending``); bench ``lane_long``: ``lane_kept_margin``.
   * - Q8
     - bench/crossed.py ran ``signoff sim``, parsed signoff's own table, judged rows and budgets
       of its own, and was tested against a made-up table.
     - breaks the sign-off rule
     - The crossed corners are a configuration of their own, ``bench/crossed.toml`` (kind models,
       the four crossed corners, the block and model benches, the project's rows and the plan's
       budgets as rows), run whole by ``signoff run`` (``make crossed``) outside CI. The wrapper,
       its parser, judge and test are removed.
     - signoff's own verdict, quoted in doc/crossed_corners.rst: ``SIGNOFF FAIL`` on the run of
       commit eff3c90, 16 of 28 rows met; the misses stand in ``signoff/pending`` under
       ``crossed:``.
   * - Q9
     - The channel loss rows read the model's loss after its skin term is solved to exactly 14 and
       4 dB, so they could not fail; bench/channel.py kept its own copy of the pulse rows' limit.
     - a check that cannot fail
     - The rows ``channel_long_loss`` and ``channel_short_loss`` read the written ngspice
       channel's loss from an ac run (``long_spice_loss_db``, ``short_spice_loss_db``); the
       bench's own limit is gone (doc/notes/channel-loss-rows.md).
     - Bench ``channel``: 14.09 dB and 4.00 dB in the clean-clone CI run of commit 252e519;
       ``tests/test_channel.py`` runs the ac deck on a 1 kohm series leg and a 10 dB pad with
       known losses.
   * - Q10
     - Figures in doc/ and the README came from runs of earlier commits than the one they
       describe, and the run records sat in build/ folders that are not committed.
     - records untrue
     - The README's figures name the clean-clone run that made them; the rows of this table that
       quote figures name their run. One recorded run of the release commit for every figure is
       the datasheet's part.
     - ``signoff/pending``: ``datasheet``.
   * - Q11
     - The lane's measurement code behind rows ``lane_kept_margin``, ``capture_margin`` and
       ``energy_front_end`` had no tests.
     - unchecked measurement
     - The crossing finder, capture setup and hold, path margins, the margin needed and the
       energy per bit are functions of ``model/measure.py``, with defined failures on garbled
       input. The energy now integrates the supplies' signed current over exactly the payload's
       window (doc/notes/lane-energy-sign.md).
     - ``tests/test_measure.py``: known answers, a swapped edge, swapped setup and hold, the tree
       delay, both orders of the smallest margin, garbled and missing input.
   * - Q12
     - The CTLE's input dividers pass a third of the signal before any gain; the CTLE draws 71 %
       of the front end's 3.23 pJ/bit.
     - degrades energy and margin
     - Not built here: a level shift servoed from the termination's centre tap, after the release.
     - Bench ``ctle`` and row ``energy_front_end``; ``signoff/pending``: ``ctle_level_shift``.
   * - Q13
     - The termination's trim only lowers the resistance, and at slow_cold one code moves more than
       a trim step over the input CM; no procedure finds the code in silicon.
     - degrades return loss
     - Not built here: the calibration and its spread over the CM stated in the datasheet; the
       trim widened when the block is next touched.
     - Bench ``term`` prints R_diff per code at CM 0.7, 0.8 and 1.0 V; ``signoff/pending``:
       ``term_calibration``.
   * - Q14
     - bench ctle.sp drove the pads from ideal 0 ohm sources.
     - bench not as specified
     - The pads are driven from the TX's Thevenin source, 50 ohm a side, with the termination at
       the corner's best code (chosen by the deck as the lane chooses it) and its centre tap
       floating (doc/notes/ctle-bench-source.md).
     - Bench ``ctle`` at every corner: rows ``ctle_out_cm``, ``ctle_out_cm_supply_temp``,
       ``ctle_tail_vds`` and ``ctle_tail_vds_idle``: output CM 0.761-0.840 V, lowest tail Vds
       0.203 V and 0.160 V in idle at slow_cold (clean-clone CI run of commit 252e519).
   * - Q15
     - The model has no quadrature, duty-cycle or opposite-offset term and prints rates such as
       7e-196.
     - model blind where the picker is weakest
     - Not built here: those terms as model inputs with figures at the clock interface's limits;
       rates below 1e-15 printed as "< 1e-15" in documents.
     - ``signoff/pending``: ``model_clock_terms`` and ``datasheet``.
   * - Q16
     - At the model's hardest step only odd matched on transistors at tt, fast and slow_cold, so
       odd was kept with 40-66 mV and ``lane_kept_margin`` passed without the tie running.
     - a check that misses its case
     - The lane runs at the step nearest the model's hardest, on the tie's edge where the even
       samples lie late in their bit, at which both paths match the delimiter on the model by
       20 mV, and trains there (``bench/lane.py``, ``model/burst.py`` tie_step). Just after a
       crossing the samplers read 10 mV (fast) to over 23 mV (slow_cold) below the model, whose
       aperture is a Gaussian about the measured 50 % point (doc/notes/lane-tie-phase.md;
       ``signoff/pending``: ``model_aperture_skew``).
     - ``lane_long`` at every corner and ``lane_short`` at tt print which paths matched: rows
       ``lane_both_matched`` and ``lane_short_both_matched``. In the clean-clone CI run of commit
       252e519 both paths matched and even was kept at every corner, 7 to 9 steps from the
       edge's hardest step, with kept margins of 22.7-31.3 mV against 10.8-15.4 mV needed on the
       long channel and 55.2 against 11.7 mV on the short (row ``lane_kept_margin``, met).
   * - Q17
     - With odd kept at 0.45-0.5 UI the training trace read the model's openings at a phase half a
       UI outside the eye, 0.0 mV at every code, so the shortfall check could not fail.
     - a check that cannot fail
     - The trace reads both paths' openings, each phase wrapped into the UI about the eye centre,
       and compares the RTL's margins with the better path's (``bench/bringup.py``).
     - Bench ``logic``: ``model_train_odd_kept`` (short channel at 0.5 UI, odd kept, openings
       read and checked non-zero); ``tests/test_bringup.py``.
   * - T1
     - At slow a trim check that changed the sign read the previous code, so healthy samplers
       failed.
     - wrong code in use
     - The trim waits 32 cycles, the training 40, after a sign change.
     - Bench ``trim``; bench ``logic``: ``trim_sign_late_*``, ``train_sign_late``.
