Crossed corners
===============

The crossed corners combine supply, temperature and passives within the specification's ranges in
ways that the four locked corners leave out. They are run once, outside CI, by ``signoff run`` on
the block benches and the model bench. This section is the record of the run
given in section 3. Its figures are those of that run, and a new run replaces them. The run
predates the compact sampler core (doc/notes/sampler_quad-compact-core.md), and its row
sampler_kick_settle has since been replaced by sampler_kickback (doc/design_review.rst, Q2), which
has not been run at these corners.

1. Corners
----------

The four crossed corners are listed below. Best-case passives (bcs) are the kit's low rppd and
cap_cmim, each about 10 % under typical, and worst-case passives (wcs) the high ones.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - Passives, res, cap and hbt
   * - ``ff_hot_lowv``
     - ff
     - 1.14
     - 125
     - typical
   * - ``tt_bcs``
     - tt
     - 1.20
     - 27
     - best case (bcs)
   * - ``ss_bcs``
     - ss
     - 1.14
     - 125
     - best case (bcs)
   * - ``ff_wcs``
     - ff
     - 1.26
     - -40
     - worst case (wcs)

2. Configuration
----------------

``bench/crossed.toml`` is a configuration of its own (kind models), kept out of ``signoff/`` so
that CI does not run it. It has the library, the sampler quad's layout and the SPICE settings of
``signoff/ocapick.toml``, the four corners above and the benches term, ctle, deser, sampler_fn,
sampler (mismatch, samples 1 to 4) and model. It includes neither ``signoff/ocapick.toml`` nor its
locked limits, which would add every locked row at every locked corner. Its rows are of three
kinds, and each row's text names its source and keeps its source's limit:

- the locked rows termination and offset_residual, which hold at every corner
- the rows of ``signoff/ocapick.toml`` on these benches that hold at every corner, with
  ctle_out_cm_supply_temp's four supply and temperature mixes run at each crossing
- the plan's budgets that no row holds (Ocapick architecture, section Blocks, ports and budgets)
  and the benches' own checks: termination at other pad CMs, both CTLE poles, the bias's start-up,
  clock to q at trim code +63, the trim's range and carry, kickback settling, the deserialisers'
  bit order, window and capture margin.

The lanes, the channels and the logic are not run, and the locked burst rows, which the
specification states at the slow corner, are not held here. The configuration is run with::

    make crossed          # signoff run bench/crossed.toml -j 2

signoff reads ``signoff/pending`` for this configuration under the name ``crossed``.

The samplers in benches sampler_fn and sampler and in the model bench's block measurements are
the quad's extraction (capacitance only, each device's fingers merged). Every other block is its
schematic netlist. signoff's table labels every row "on the schematic", the extracted quad's too.

3. Run
------

The run is described below. It was made from a clean copy of the commit
(``git archive HEAD``) with this revision's ``bench/crossed.toml`` and ``Makefile`` copied in, and
``make netlist layout`` run in that copy.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Commit
     - eff3c907bc8945ab73780ac25c0b088728c9f59f
   * - Date
     - 2026-12-20, 19:49:33 to 20:33:42 UTC
   * - Command
     - ``PATH=$PWD/.venv/bin:$PATH signoff run bench/crossed.toml -j 2``
   * - signoff
     - 1.6c
   * - Time
     - 44.1 minutes of wall time, 85.0 CPU minutes (5,101 s user and system)
   * - Report
     - ``build/signoff/crossed/report.json`` and ``spec/table.md`` (not committed)

signoff's verdict line reads:

::

    SIGNOFF FAIL crossed (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

The spec check read ``FAIL  spec         16 of 28 items passed, 2647 s``. The lock check passed
with the note that this configuration includes no locked limits, so its limits are its own.

4. Rows missed
--------------

The rows that missed are listed below with signoff's own line for each. The cause is given where a
note in ``doc/notes/`` records it.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Row
     - signoff's line
     - Cause
   * - sampler_clk_to_q
     - 450.116 ps (at most 400) at ss_bcs; 4 values from 248.4 to 450.12, 1 outside
     - Not analysed at this crossing. The row misses at slow and slow_cold too
       (``signoff/pending``, ocapick:spec:sampler_clk_to_q).
   * - ctle_pole_s2
     - 2.3146 GHz (at least 2.5) at ff_wcs; 4 values from 2.3146 to 3.2043, 1 outside
     - Worst-case passives set the pole (doc/notes/crossed-ctle-passives.md).
   * - sampler_clk_to_q_c63
     - 1000 ps (at most 400) at ss_bcs; 4 values from 378.13 to 1000, 3 outside
     - The full-scale trim current loads the regenerating node, more so with best-case passives
       (doc/notes/crossed-sampler-full-scale-trim.md).
   * - sampler_trim_range_pos
     - 156.689 mV (at least 157) at ff_wcs; 4 values from 156.69 to 169.09, 1 outside
     - Not analysed (doc/notes/crossed-sampler-quad-trim.md).
   * - sampler_trim_range_neg
     - -149.951 mV (at most -157) at ff_wcs; 4 values from -162.84 to -149.95, 1 outside
     - Not analysed (doc/notes/crossed-sampler-quad-trim.md).
   * - sampler_trim_carry
     - -6.54297 mV (at least 0) at ff_hot_lowv; 4 values from -6.543 to 0.29297, 3 outside
     - Not analysed (doc/notes/crossed-sampler-quad-trim.md).
   * - sampler_kick_settle
     - 219.132 ps (at most 200) at ss_bcs; 4 values from 140.58 to 219.13, 1 outside
     - The kick comes at the latch's decision, so the figure reads the decision's time
       (doc/notes/crossed-sampler-kickback.md).

The five model rows (burst_long_kept_ber, burst_short_kept_ber, burst_long_first_bit_corners,
burst_short_first_bit_corners and model_open_130ps) ended in error, each with the line
``1 of 4 runs gave no value: at ff_hot_lowv, the command of bench model exited with 1: model:
block measurements: MeasureError: no falling crossing of 0.57 after 4.205e-10``. The sampler's
falling clock to q at 1 mV gave no decision there; its cause is not analysed
(doc/notes/crossed-model-sampler-fall.md). signoff therefore judged these rows at no crossing. At
the other three crossings the bench's own log prints the kept path's worst-step rate as 4.8e-9 to
1.6e-7 on the long channel and 9.8e-3 to 1.1e-2 on the short one, over 1e-12 as at the locked
corners (``signoff/pending``).
