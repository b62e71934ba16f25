# Ocapick

Ocapick is a 2 Gb/s NRZ burst-mode receiver slice in IHP SG13G2 1.2 V CMOS. It takes a DC-coupled
differential line from the pad to 16-bit words at 125 MHz, and resumes after an idle with no
preamble: four StrongARM samplers on 1 GHz quadrature clocks oversample each bit twice (an even and
an odd path half a UI apart), both paths search for a 16-bit delimiter, and the logic keeps the path
whose neighbour sits on the edge. The logic trims the samplers' offsets at power-up and trains the
CTLE's boost on a delimiter-seeded PRBS7 burst. The front end is transistors (xschem leaf cells and
hand-written SPICE above them), the logic is SystemVerilog, and a Python model (scikit-rf) gives
statistical eyes and burst-resume estimates from the blocks as simulated at each corner, and
closes the logic's trim and training loops in cocotb.

The whole lane carries PRBS7 error-free at every corner on transistors. It runs at the clock phase
next to the step that the model finds hardest for the picker at which both paths match the
delimiter, so that the picker's tie runs, and the logic trains on the model at that same phase.
The training measures each CTLE code on both paths, so that no phase of the link misleads it. The
sampler quad is drawn in Magic (DRC clean, LVS match) and every bench simulates its extraction; the
rest of the front end is schematic. Its core is drawn as shared-diffusion strips, and the extracted
quad meets its 400 ps regeneration row at tt, slow and fast but not at slow_cold (section 2.4). One
transistor run carries two bursts with a half-UI step between them, both delivered error-free
(section 2.1). The power-up trim runs on the extracted quad with the RTL in the loop at slow and
slow_cold, and waits for a change of a sampler's trim sign, which settles far slower than its
magnitude (section 2.3). The logic goes through the stock OpenROAD flow, routed clean, and meets
every timing row but setup at the slow library (section 2.5). The datasheet is not built yet. Every row
it owes, and every row not met, stands in `signoff/pending`.

## 1. Block diagram

```
        bench (not IP)                                Ocapick
 TX 800 mVppd, 50 ohm/side,   +------+   +--------+   +---------+   +---------+   +----------+
 50 ps edges, CM 0.8 V  ----->| term |-->|  ctle  |-->| sampler |-->| deser4  |-->| rx_logic |--> word[15:0]
 200 fF | channel | pad       | +ESD |   | 2 stg  |   |  quad   |   |  x4     |   |  250 MHz |    word_valid
                              +------+   +--------+   +---------+   +---------+   +----------+    ck125
                                 ^ tc[2:0]  ^ cb[2:0]     ^ tr[27:0]      ^ ld chain   |  ^ bus, status
                                 +----------+-------------+--------------------------+  (trim, training)
 ck0/90/180/270 (bench, 1 GHz CMOS, 50 ohm, 30 ps) -> clkbuf x4 -> samplers, deser4 x4, div4 (k0; dummies on
 k90-k270); div4 -> ck250, ld
```

The blocks and their files are listed below.

| block | file | what it is |
|---|---|---|
| term | cells/term.sch | pad, kit ESD diodes, 2 x 57 ohm rppd legs with a 3-bit parallel trim (transmission gates at the centre tap), 2 pF CM cap |
| bias | cells/bias.sch | tail current = V_REF / R_B (rppd matched to R_L, V_REF a fixed fraction of vdd), held by a follower-fed PMOS-pair amplifier: the CTLE's output CM holds at every corner |
| ctle_lift | cells/ctle_lift.sch | compensated series divider ahead of stage 1: its tails keep headroom in idle at a 0.7 V pad CM |
| ctle_stage | cells/ctle_stage.sch | NMOS pair behind a compensated level-shift divider, two tails, R_S and a 3-bit switched C_S, rppd loads |
| ctle | cells/ctle.spice | bias, lift and two stages on one code |
| sampler | cells/sampler.sch | StrongARM with a PMOS latch bias on its regenerative nodes, latch and output stage sized on the compact core's extraction, skewed output gates and driven q/qb, 7-bit signed offset trim |
| sampler_quad | cells/sampler_quad.spice, cells/sampler_quad.tcl | four samplers on one input pair; its layout is drawn by a Magic Tcl script and extracted for simulation (`make layout`; cells/sampler_quad_ext.tcl, cells/sampler_quad_netlist.py) |
| clkbuf | cells/clkbuf.sch | one phase's inverter chain, sized for the quad's clock pin, its deserialiser, div4 or its dummy and 25 fF of wire |
| div4 | cells/div4.sch | 1 GHz to 250 MHz and the one-in-four load strobe, synchronous reset release |
| deser4 | cells/deser4.sch | two minimum inverters on the data input, 1:4 shift register, strobe retime, 4-bit output register |
| rx_afe | cells/rx_afe.spice | the front end, pad to d[15:0] and ck250, with a div4 held in reset as the dummy load on k90-k270 and floorplan estimates of the wire loads |
| rx_logic | rtl/*.sv | capture, delimiter search on both paths, picker, aligner, words at 125 MHz; offset trim with time-out, CTLE training, PRBS7 checker, register block (doc/registers.rst) |
| model | model/*.py | channels (RLGC with skin and Debye dielectric), pulse responses through the measured CTLE, statistical eye and bathtub, exact burst-resume scan, bit-level lane for cocotb |

## 2. Results

Every figure names its run and its source: schematic (xschem netlists with junction areas and
estimated wire loads, simulated in ngspice), model (estimates from the Python model, with 3 ps rms
RJ and 1 mV rms noise at the sampler input, or the front end's own where larger, and a threshold
offset of half a trim LSB) or extracted layout (the sampler quad, capacitance only, section 2.4;
every bench that simulates the quad uses it). A transistor lane simulates 217 UI and
its devices are silent: an error count of 0 over 127 bits proves no error rate.

### 2.1 The lane on transistors

The lane runs bench `lane_long` at each corner and `lane_short` at tt (bench/lane.py). It measures
the blocks at the corner and builds the model. The model's burst scan then gives the step hardest
for the picker on the edge of the tie where the even samples lie late in their bit, and the lane
takes the nearest step at which both paths match the delimiter on the model by 20 mV
(doc/notes/lane-tie-phase.md). The logic's trim and training run on the model in cocotb at that
phase (the lane's schematic has no mismatch), and the scan and the training repeat until the
trained code is the scan's. The corner's transistor deck then runs at that phase with the codes
found, and the real RTL in Icarus reads the captured deserialiser words and prints which paths
matched. The figures below are from benches lane_long and lane_short in the clean-clone CI run of
commit 76a4d16 (`signoff run signoff/ocapick.toml`, the same decks as `signoff sim
signoff/ocapick.toml lane_long --corner C`; extracted compact quad, the rest schematic, with
rx_afe's clock and output wire loads; model where named).

| figure | long, tt | long, slow | long, fast | long, slow_cold | short, tt | limit |
|---|---|---|---|---|---|---|
| payload bit errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0, >= 127 |
| codes found: term / CTLE / trims | 3 / 6 / 0,1,0,1 | 7 / 6 / 1,0,1,1 | 1 / 7 / 1,1,1,1 | 6 / 6 / 1,1,1,0 | 3 / 4 / 0,1,1,0 | |
| clock phase: steps from the edge's hardest step (1/128 UI) / even samples from the eye centre (UI) | -8 / +0.31 | -9 / +0.29 | -9 / +0.30 | -6 / +0.31 | -3 / +0.44 | |
| paths that matched the delimiter / path kept | both / even | both / even | both / even | both / even | both / even | both (project) |
| latency, pad to word (ns) | 44.4 | 44.5 | 44.4 | 44.5 | 46.1 | <= 64 |
| eye width at the sampler input (UI) | 0.859 | 0.836 | 0.867 | 0.844 | 0.969 | >= 0.65 (slow, extracted) |
| eye height at the sampler input (mV) | 125.7 | 137.3 | 114.1 | 160.2 | 151.4 | >= 60 (slow, extracted) |
| eye height, model on the same bits (mV) | 118.2 | 129.7 | 107.6 | 153.5 | 145.4 | |
| model against transistors (%) | 5.9 | 5.5 | 5.7 | 4.2 | 4.0 | <= 20 |
| kept path's smallest margin / needed for 1e-12 (mV) | 24.8 / 10.5 | 25.8 / 12.0 | 24.6 / 10.3 | 27.9 / 14.8 | 53.0 / 13.3 | kept >= needed (project) |
| kept path's delimiter margin on the model, last round (mV) | 19.5 | 21.7 | 18.4 | 20.6 | 18.2 | 20 (the lane's guard; see below) |
| other path's smallest margin (mV) | 47.7 | 51.2 | 41.6 | 61.4 | 67.9 | |
| energy, front end + clocks + deser (pJ/bit) | 3.70 | 3.11 | 4.42 | 3.15 | 3.70 | <= 13 at tt with the logic |
| capture margin at ck250, 0-0.6 ns tree (ns) | 1.08 | 1.07 | 1.14 | 0.97 | 1.09 | >= 0.3 (project) |

The eye rows name the extracted sampler quad at slow, and the figures above are from it.
At tt, fast and on the short channel the kept path's delimiter margin on the model reads
18.2-19.5 mV in the lane's last round of scan and training, under the 20 mV guard by which the lane
chose its step; this run does not say why, and it stands in `signoff/pending` as
`lane_guard_last_round`. Energy here excludes the logic, whose power the OpenROAD flow reports
(section 2.5); it is the supplies' signed charge over exactly the payload's window
(doc/notes/lane-energy-sign.md). The margin needed is
7.03 sigma of the noise and of the RJ through the waveform's slope at the kept path's worst sample,
plus half a trim LSB (doc/design_review.rst, L1). At every corner both paths matched, the counts
tied and even was kept, so the lane runs the case that the model's kept-path rows bound (section
2.2). Its phase sits 20 mV of delimiter margin (on the model) inside the tie's edge, so the kept
margin above is that of a tie near the edge, not of the worst step. On the tie's other edge, just
after a crossing, the samplers read 10 to over 23 mV below the model, and a 20 mV guard did not
make even match at slow_cold there (doc/notes/lane-tie-phase.md).

Burst resume on transistors: at tt, bench lane_long runs a second deck on the long channel with
the same codes, trims and clock phase. It carries 16 idle bits, burst 1 (the delimiter and two
words of PRBS7) at the lane's phase, a gap of 24 UI of steady 0, and burst 2 sent half a UI later
at the TX. The logic runs with RUNMAX 8 and BURST_LEN 2, for which the link rule's shortest gap is
RUNMAX + 16 UI (doc/registers.rst, section 8; doc/notes/lane-resume.md). The following table gives
the figures of the clean-clone CI run of commit 76a4d16 (extracted quad, the rest schematic).

| figure | burst 1 | burst 2 | limit |
|---|---|---|---|
| payload bit errors / bits compared | 0 / 32 | 0 / 32 | 0 in all (project) |
| words delivered | 2 | 2 | |
| paths that matched the delimiter / path kept | both / even | both / even | |
| even / odd path's smallest margin (mV) | 24.8 / 47.7 | 51.3 / 28.4 | |
| windows opened outside the two bursts | 0 | | |

Both paths matched in both bursts and their counts tied, so the picker kept even both times (its
tie rule, doc/registers.rst, section 6): the step moved even from the tie's late edge to the better
of the two places. A step that put the even samples on a crossing (about 0.75 UI from this phase on
the model) would make the picker keep odd; this run does not show it. With one-word bursts the same
gap loses the second burst at 4 of 8 alignments, because the picker is busy two cycles past a
one-word payload; that stands in `signoff/pending` as `link_rule_one_word_burst`. The second deck
took 205 CPU s against the plan's 360 s (518 s in the run of commit 8a7c737, on a slower or busier
machine).

### 2.2 Burst resume and eyes on the model

Bench `model` measures the blocks at the corner (CTLE AC per code with the real sampler load, its DC
transfer, the front end's noise, the sampler's aperture, regeneration and trim step), runs the
logic's bring-up on the model at 12 clock phases a channel (0, +-0.125, +-0.25, +-0.3125, +-0.375,
+-0.4375 and 0.5 UI from the eye centre; one trim, then a training at each phase), and scans burst
resume over 128 steps of 1/128 UI with the delimiter 0x1AEF (line order 1111011101011000; chosen by
the model's search, doc/delimiter_search.txt) at the code trained at phase 0. The figures are model
estimates from bench model in the clean-clone CI run of commit 76a4d16 (`signoff sim
signoff/ocapick.toml model --corner C` runs the same). Rates below 1e-15 are printed as < 1e-15.

| figure (model) | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|
| CTLE code trained at phase 0, long / short | 6 / 4 | 6 / 4 | 6 / 6 | 6 / 4 | |
| CTLE codes trained over the 12 phases, long / short | 6-7 / 4-5 | 5-6 / 4-5 | 6-7 / 4-7 | 6 / 3-4 | |
| first-bit mean at the trained codes, worst of the 12 phases, long / short | < 1e-15 / 5.1e-6 | < 1e-15 / 1.2e-5 | < 1e-15 / 5.0e-5 | < 1e-15 / 3.3e-6 | <= 1e-4 (project, Q6) |
| trainings ending in train_fail or cal_fail, of 24 | 0 | 0 | 0 | 0 | 0 (project) |
| eye at 1e-12, long: width (UI) / height (mV) | 0.78 / 106 | 0.75 / 116 | 0.80 / 88 | 0.76 / 139 | |
| opening at +-130 ps, long (mV) | 67.4 | 64.0 | 60.0 | 79.8 | >= 17 (project, R6) |
| better path, worst step, long / short | < 1e-15 / < 1e-15 | < 1e-15 / < 1e-15 | < 1e-15 / < 1e-15 | < 1e-15 / < 1e-15 | <= 1e-12 at slow |
| first-payload-bit error, mean over the steps, long | < 1e-15 | < 1e-15 | < 1e-15 | < 1e-15 | <= 1e-4 at slow |
| first-payload-bit error, mean over the steps, short | 5.1e-6 | 6.2e-6 | 4.0e-6 | 2.6e-6 | <= 1e-4 at slow |
| first-payload-bit error, worst step, short | 5.1e-4 | 6.3e-4 | 3.5e-4 | 2.3e-4 | <= 1e-9 (stretch) |
| kept path's payload rate, worst step, long | 4.3e-8 | 2.3e-9 | 4.6e-7 | 4.1e-8 | <= 1e-12 (project) |
| kept path's payload rate, worst step, short | 1.3e-2 | 1.0e-2 | 1.4e-2 | 1.3e-2 | <= 1e-12 (project) |
| front end's own noise at the sampler input (mV rms) | 0.61 | 0.68 | 0.54 | 0.60 | model uses 1 mV |

The training measures each code on both paths and gives it the better path's margin, so that the
path kept on the crossings at a tie cannot mislead it, and it keeps the centre of the codes within
one scan step of the largest margin (doc/registers.rst, section 6). Measured on the kept path
alone, the short channel trained to codes 0 to 2 at 0.35-0.45 UI (first-bit mean 3.4e-4 to 2.0e-3;
doc/notes/logic-training-phase.md), and kept codes 3 to 7 by the windows' noise where its margins
are flat (doc/notes/logic-training-flat-margins.md).
The kept-path rows are not met: when both paths match, the counts tie and even is kept whatever
its margin, so the kept path's rate is bounded by how far the delimiter's crossings spread beyond
the payload's. On the short channel no 16-bit word can do better than about 1e-6.3; on the long
channel a code for each CTLE stage reaches 1.5e-13 on the model but changes the plan's CTLE
(doc/attempts/). The model's aperture is a Gaussian about the sampler's measured 50 % point, and
just after a crossing the samplers read 10 to over 23 mV below it (doc/notes/lane-tie-phase.md),
so there these estimates are optimistic. Plots: `doc/plots/burst_scan_slow.png` and
`doc/plots/bathtub_slow.png`.

### 2.3 Blocks

The block benches run at every corner (schematic, with the sampler quad extracted); the logic bench
at tt. The figures are from the clean-clone CI run of commit 2de2bf7, bench sampler's from that of
commit c0c1bb6, and bench trim's and bench logic's from that of commit 76a4d16. Bench ctle drives the pads
from the TX's source, 50 ohm a side, through the termination at the corner's best code
(doc/notes/ctle-bench-source.md).

| block figure | tt | slow | fast | slow_cold | run | limit |
|---|---|---|---|---|---|---|
| termination at the best code (ohm) | 101.4 | 98.5 | 98.7 | 100.2 | bench term | 90-110 |
| CTLE output CM (V) | 0.800 | 0.761 | 0.840 | 0.762 | bench ctle | 0.75-0.85 (project, R5) |
| CTLE output CM over 1.14/1.26 V and -40/125 C, tt, slow and fast (V) | 0.759-0.841 | | | | bench ctle, `at` | 0.75-0.85 (project) |
| CTLE lowest tail Vds, TX CM 0.7 V (V) | 0.310 | 0.272 | 0.350 | 0.203 | bench ctle | >= 0.15 (project, R5) |
| the same with the idle's +-0.39 V (on a matched load) at the pads (V) | 0.253 | 0.235 | 0.287 | 0.160 | bench ctle | >= 0.15 (project, L2) |
| CTLE boost at 1 GHz, codes 0..7 (dB) | 1.2..14.8 | 1.8..14.6 | 0.2..13.6 | 1.7..15.7 | bench ctle | about 0-14 (plan) |
| sampler clock to q, 5 mV, extracted (ps) | 264 | 378 | 191 | 412 | bench sampler_fn | <= 400 (project; pending at slow_cold) |
| sampler input capacitance, extracted (fF) | 12.2 | 11.8 | 12.6 | 12.1 | bench sampler_fn | <= 15 (project) |
| sampler kickback residual at the next apertures, extracted (mV) | 2.16 | 1.53 | 2.92 | 1.70 | bench sampler_fn | <= 0.5 (project, Q2; pending) |
| sampler trim range, extracted (mV) | +158 / none | none / none | +170 / -165 | none / none | bench sampler_fn | +-157 (plan; pending) |
| residual offset after trim, worst of 30 mismatch samples (mV) | 3.8 | 5.4 | 5.8 | 3.4 | bench sampler | <= 10 |
| trim with rx_logic in the loop: samplers in cal_fail, nominal / seeds 1-2 | | 0 / 0 | | 0 / 0 | bench trim | 0 (project, T1) |
| residual offset after that trim, worst of four, nominal / seeds 1-2 (mV) | | 4.79 / 1.18-4.84 | | 4.26 / 1.00-2.53 | bench trim | <= 10 (project, T1) |
| that trim's cycles from the write, every run | | 206 | | 206 | bench trim | |
| four-phase clock skew, 30 mismatch samples (ps) | 0.56-3.26 | 0.76-3.74 | 0.40-2.58 | 0.87-3.62 | bench clkbuf | <= 5 (project, Q3) |
| clock duty cycle, 30 mismatch samples (%) | 49.8-50.5 | 49.6-50.4 | 49.7-50.2 | 49.7-50.6 | bench clkbuf | 47-53 (project, Q3) |
| deserialiser hold / setup margin, q at 100-600 ps (ps) | 133 / 302 | 155 / 268 | 119 / 338 | 155 / 267 | bench deser | >= 40 / > 0 (project, Q5) |
| ld to ck180 slack (ps) | 280 | 196 | 350 | 203 | bench deser | >= 150 (project, Q5) |
| d[15:0] earliest / latest change after ck250 rises (ns) | 2.030 / 2.905 | 2.036 / 2.930 | 2.021 / 2.855 | 2.051 / 3.017 | bench deser | for the flow |
| logic bench failures / cases / unknown after reset | 0 / 86 / 0 | | | | bench logic (Icarus, cocotb on the model) | 0, >= 6, 0 |

Bench trim runs the power-up trim on the extracted quad with its clock buffers and loads, the RTL
in Icarus driving the trim pins through ngspice's d_cosim, the input in electrical idle and the
time-out at its least, so a trim that needs a second attempt fails. Once CAL_BUSY falls, a ramp up
and down finds each sampler's threshold at its code; the mean of the two crossings is the residual,
and half their difference the decision memory (up to 2.9 mV). The figures above are from bench trim
in the clean-clone CI run of commit 76a4d16 (extracted quad). Every run left results from -2 to +1,
whose checks at c - 2 and c + 2 change the sign (nominal: 1, 0, 1, 0 at slow and 1, 1, 1, 1 at
slow_cold; seeds 1 and 2 from -8 to +1), and the logic waits 32 cycles after each change
(doc/notes/sampler-trim-sign-settle.md).

The trim, training and calibration cases of bench logic run the RTL around the model's bit-level
lane at tt: sampler offsets of 11.8 mV rms trim to 2.5 mV or less, a stuck sampler and data on the
line end in cal_fail with the mid code, a sampler whose sign acts 64 ns late trims and trains as
one whose sign acts at once, and training that can't succeed ends in train_fail with the register
code (doc/design_review.rst, R9, S2, S3, L3, T1). A trim threshold at full scale is given only
where decisions 2 mV either side of it complete before the clock falls (bench sampler_fn); "none"
marks a code at which a decision outside that band does not complete, the compact core's
regeneration with the trim's full current (doc/notes/sampler-trim-full-scale.md). Over the 1,200 reads of
each corner's mismatch samples, 0, 6, 0 and 4 decisions at tt, slow, fast and slow_cold lay less
than vdd/2 apart 1 ns after their clock edge (undecided_count, summed over the samples; which
steps they fell in was not read). A training at 0.35, 0.40 and 0.45 UI on
the short channel must keep a code whose first-bit mean is 1e-4 or less (the rule that measured
the kept path alone fails it), and one at 0.5 UI keeps odd at the pick. The training trace
(`doc/plots/training_trace.png`) shows each code's margin on the better path against the model's
half-opening there.

Channels (bench channel, no corner): the written ngspice channels lose 14.09 dB (long) and 4.00 dB
(short) at 1 GHz in 50 ohm a leg in an ac run (the model's lines are solved to 14.00 and 4.00 dB),
and their one-UI pulses match an FFT of the model's S21 within 1.05 % and 0.52 % of the peak.

The crossed corners (ff at 125 C and 1.14 V; tt, ss and ff with the kit's best- or worst-case
passives) are a configuration of their own, `bench/crossed.toml`, run whole by `signoff run`
outside CI (`make crossed`). Its run on commit eff3c90 ended `SIGNOFF FAIL` with 16 of 28 rows
met; the misses are listed in doc/crossed_corners.rst and stand in `signoff/pending` under
`crossed:`.

### 2.4 The drawn sampler quad

The quad is drawn by one Magic Tcl script, cells/sampler_quad.tcl (`make layout`, which writes
build/layout/sampler_quad.gds and adds the rppd's EXTBlock layer in KLayout). Four mirrored
samplers share the rails and a metal-5 input spine. Each sampler's core is drawn by the script
itself as shared-diffusion strips: the tail, the input pair and the cross-coupled NMOS in series
on one diffusion a side, so that dip and din need no wire, and the reset, cross-coupled PMOS and
latch bias on one diffusion a side above them, with the trim switches beside it. rp and rn cross
the centre once on metal 2, and the core's nets are labelled, so that the extraction names them
(doc/notes/sampler_quad-compact-core.md). The output stage, the trim units and the bias keep the
script's row placer, and the three MIM capacitors stand at the ends. The layout is shown in
`doc/plots/sampler_quad_layout.png` (`make layout-plot`). `make layout` also extracts the quad
(cells/sampler_quad_ext.tcl, capacitance only), merges each device's parallel fingers into one
instance (cells/sampler_quad_netlist.py) and prints each sampler's wiring on its core nets; both
configurations simulate that netlist. The figures below are from `signoff run
signoff/sampler_quad.toml` in the clean-clone CI run of commit c0c1bb6 (extracted layout,
capacitance only).

| figure | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|
| DRC errors in the kit's KLayout deck | 0 | | | | 0 |
| LVS (Magic and netgen) | match | | | | match |
| area (um2) | 20,615 | | | | |
| sampler_quad.wiring_fF (fF) | 1,769 | | | | |
| wiring on rp / rn / dip / din of one sampler, first drawing (fF) | 14.8 / 14.9 / 13.6 / 13.7 | | | | |
| wiring on rp / rn / dip / din of one sampler, compact core (fF) | 4.64 / 4.53 / 2.86 / 2.80 | | | | 4 (plan; pending on rp, rn) |
| wiring between rp and rn (fF) | 0.92 | | | | 0.5 (plan; pending) |
| regeneration time constant, slowest of four (ps) | 50 | 65 | 39 | 54 | about 60 at slow_cold (plan) |
| decision complete before the clock falls, all four | yes | yes | yes | yes | |
| clock to q at 5 mV, slowest of four, extracted (ps) | 280 | 383 | 202 | 412 | <= 400 (pending at slow_cold) |

As first drawn (one diffusion a device in a row, a metal-2 stub a contact through an 8-track
channel) each regenerating node carried about 15 fF of wire, and clock to q read 345, 434, 259
and 547 ps. The compact core carries a third of that, and its latch and output stage were resized
on its extraction. Near-minimum inverters on rp and rn read slower there, because sp and sn carry
5.6 fF of wire to the output stage. slow_cold stays over 400 ps after four recorded attempts on
the drawing (doc/attempts/quad_clk_to_q.md). The regeneration time constant is under the 60 ps at
which the plan names a double-tail latch; the time left is the integration before the latch and
the common-level phase after it. The layout fault, a sampler input device's gate contact moved off
its net (signoff/faults/sampler_gate_off_net.patch), is caught by LVS. Layout script, both
extractions, DRC and LVS take about 40 CPU s in all.

### 2.5 The logic through the OpenROAD flow

Bench `flow` runs rx_logic through the stock OpenROAD flow for ihp-sg13g2 (`$FLOW_HOME`, bench/flow.py
with bench/flow/config.mk and bench/flow/rx_logic.sdc): synthesis with the slang front end,
floorplan, placement, the clock tree, global and detailed routing and the final layout, repaired at
the slow and fast libraries together. It then times the routed design in one OpenROAD session a
library (slow 1.08 V 125 C, fast 1.32 V -40 C) with the flow's own extraction, a 5 % derate early and
late and the propagated tree, and reports its power at the typical library with the activity of a
mission-mode simulation (bench/flow_power_tb.sv on the synthesis netlist in Icarus: PRBS7 bursts of
2,032 bits after the delimiter with gaps of 128 UI, 94.1 % of the time in a burst, registers at reset,
five bursts delivered with no word error). The SDC constrains clk at 4 ns, d[15:0] between 2.021 and
2.930 ns after ck250 rises at the port (bench deser's earliest change at fast and latest at slow, so
that the tree's latency is timed on top; doc/design_review.rst, S4), and word and word_valid against a
generated clock at the ck125 port. The flow's own `make lvs` fails as installed and is not run; no
row asks for LVS of the logic. The following table gives the figures of bench flow in the
clean-clone CI run of commit 76a4d16, the same as `signoff sim signoff/ocapick.toml flow` printed
by hand on commit 48d0f8b (the same RTL and flow); the power breakdown is bench/flow/power.tcl's
report of that run.

| figure | value | limit |
|---|---|---|
| cells / flops / latches after synthesis | 9,831 / 1,022 / 0 | |
| routing and DRC violations after detailed routing | 0 | 0 |
| setup slack, slow library (ns) | -0.275 | >= 0 (pending) |
| hold slack, slow library (ns) | +0.203 | >= 0 |
| setup slack, fast library (ns) | +1.132 | >= 0 |
| hold slack, fast library (ns) | +0.057 | >= 0 |
| mean clock latency at the flops, slow / fast (ns) | 0.858 / 0.385 | |
| power at typical, mission-mode activity (mW) | 24.96 (flops 14.7, clock tree 8.3, logic 2.0) | <= 26 |
| energy at tt: front end 3.70 + logic 24.96 mW / 2 Gb/s (pJ/bit) | 16.2 | <= 13 (goal, pending); 10 (stretch) |
| CPU, synthesis to timing and power (minutes) | 27.0 (63.3 in the CI run of commit 8a7c737) | 10 (plan, pending) |

The routed logic is in `doc/plots/flow_routed.png` (`make flow-plot`; drawn from that hand run's
GDS). Slow setup misses by 0.275 ns from rx_offset's time-out counter to a trim's step timer, and
by up to 0.203 ns on four more paths; in the run of commit 8a7c737 the worst, at -0.311 ns, ran from
u_prbs.inc3 to u_prbs.count through a chain of 26 sg13g2_buf_1 that the repair after the tree put
on a long wire. The repair after global routing, which would see such paths, took 830-900 CPU s
and did not reach them (doc/attempts/flow_setup_slow.md), so the configuration skips it and the
row stands in `signoff/pending`. The logic is larger than the plan's 5,100 cells and 700 flops because the paths
that missed 4 ns at the slow library were pipelined (doc/notes/flow-*.md). Its power is mostly the
flops' and the clock tree's, which a clock gate on the registers that hold through a burst would cut;
with it the energy goal of 13 pJ/bit is unmet at 16.2 pJ/bit (front end 3.70 pJ/bit and the
logic 12.5 pJ/bit at tt).

## 3. Tools the project needs

- `signoff`, the project's sign-off (installed on the machine; `signoff help`). It judges every
  row of `signoff/ocapick.toml` and of `signoff/sampler_quad.toml` (the drawn quad: DRC, LVS, the
  extracted netlist and its row), each including its locked limits (`signoff/*.limits.toml`).
  Its last line is the verdict, and only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list `signoff/pending`. It also runs the crossed corners' configuration, `bench/crossed.toml`,
  outside CI.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT` (default /opt/pdk), xschem, Magic,
  netgen and KLayout (with its Python module, for the layout's post-step and plots), Icarus
  Verilog 13, Yosys with read_slang built in, OpenROAD and the stock OpenROAD flow scripts in
  `$FLOW_HOME` (default /opt/orfs/flow, platform ihp-sg13g2), GNU make, Python 3 with venv. The
  flow's own `make lvs` fails as installed; bench flow does not run it. The Python packages, pinned in
  `requirements.txt`, go into the project's own `.venv`.

## 4. Commands

On a fresh machine, from a clone of this repository, either command does all the set-up (the
venv, the xschem netlists, and the quad's layout and its extraction) first:

    make lane     # the main job: the lane at tt on the long channel; prints its figures and
                  # writes doc/plots/eye_long_tt.png
    make test     # the tests: the measurement code's pytest, then `signoff run` on each
                  # configuration in signoff/, then prints signoff/pending

`.ci/run` installs what is missing and runs `make test`. Longer runs outside CI: `make plots` (the
burst-scan, bathtub and training-trace PNGs), `make delimiter` (the delimiter search),
`make crossed` (`signoff run bench/crossed.toml`, the crossed corners), `make layout-plot` (the
layout PNG), `make flow` (bench flow by hand), `make flow-plot` (the routed logic's PNG from it) and
`make sign-settle` (`bench/sign_settle.toml`, a sampler's threshold after a trim sign change). While
designing, one bench at one corner: `signoff sim signoff/ocapick.toml BENCH --corner tt` (benches:
term, ctle, sampler_fn, sampler, trim, clkbuf, deser, channel, logic, model, lane_long, lane_short,
flow), with the venv's bin first on PATH.

## 5. Cost

These figures are from the clean-clone `.ci/run` of commit 76a4d16 on 8 cores with an empty HOME:
38.6 minutes of wall time and 275 CPU minutes (16,524 s, user and system), against the plan's 30
minutes and 160 CPU minutes. Both configurations ended `SIGNOFF OPEN`, with every miss on
`signoff/pending`. The run of commit 8a7c737 took 62.4 minutes and 334 CPU minutes on the same
count of cores; the flow then took 63.3 CPU minutes against 27.0 here, and the lanes' decks 592 to
725 CPU s against 224 to 273, so this machine ran faster or less loaded, and the two totals do not
compare bench for bench. On 2 cores such a run would take more than two hours, CI's limit. The
following table gives the CPU s that the benches print themselves in this run; the other benches
print none.

| bench | a run (CPU s) | runs | in all (CPU s) |
|---|---|---|---|
| trim (slow and slow_cold, nominal and seeds 1-2) | 1,314-1,518 | 6 | 8,458 |
| lane_long, lane_short | 46-58 chain + 224-273 deck; the two-burst deck 205 at tt | 5 | 1,732 |
| flow | 1,621 (27.0 minutes, 2 threads) | 1 | 1,621 |
| model | 97-115 | 4 | 429 |

Bench trim is new in this run: each run simulates about a microsecond of the quad with its clock
buffers and the logic in the loop, most of it the trim's sign waits. What was tried for the cost
is in doc/attempts/ci_cost.md; the budget stands in `signoff/pending` as `ci_cost`, the flow's as
`flow`.

## 6. Layout of the repository

cells/ (xschem leaf cells and the SPICE above them), bench/ (ngspice decks and the scripts that
run them; bench/flow/ holds the OpenROAD flow's configuration, SDC and scripts), rtl/ (SystemVerilog, one module a file), model/ (the Python model), tests/ (tests of
the measurement code), signoff/ (configuration, locked limits copies, pending list, fault patches),
doc/ (design_review.rst, registers.rst, crossed_corners.rst, delimiter_search.txt, notes/ of design
failures, attempts/, plots/).
