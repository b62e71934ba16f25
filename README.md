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

The whole lane carries PRBS7 error-free at every corner on schematic transistors, with the codes
that the logic found on the model and at the clock phase that the model finds hardest for the
picker. The sampler quad is drawn in Magic (DRC clean, LVS match), but its extraction misses the
400 ps regeneration row at tt, slow and slow_cold, so the lanes in CI still simulate the schematic
quad; on the extraction the lane carries the payload error-free at tt (section 2.4). The logic's
OpenROAD flow and the datasheet are not built yet. Every row they owe, and every row not met,
stands in `signoff/pending`.

## 1. Block diagram

```
        bench (not IP)                                Ocapick
 TX 800 mVppd, 50 ohm/side,   +------+   +--------+   +---------+   +---------+   +----------+
 50 ps edges, CM 0.8 V  ----->| term |-->|  ctle  |-->| sampler |-->| deser4  |-->| rx_logic |--> word[15:0]
 200 fF | channel | pad       | +ESD |   | 2 stg  |   |  quad   |   |  x4     |   |  250 MHz |    word_valid
                              +------+   +--------+   +---------+   +---------+   +----------+    ck125
                                 ^ tc[2:0]  ^ cb[2:0]     ^ tr[27:0]      ^ ld chain   |  ^ bus, status
                                 +----------+-------------+--------------------------+  (trim, training)
 ck0/90/180/270 (bench, 1 GHz CMOS, 50 ohm, 30 ps) -> clkbuf x4 -> samplers, deser4 x4; div4 (ck0) -> ck250, ld
```

The blocks and their files are listed below.

| block | file | what it is |
|---|---|---|
| term | cells/term.sch | pad, kit ESD diodes, 2 x 57 ohm rppd legs with a 3-bit parallel trim (transmission gates at the centre tap), 2 pF CM cap |
| bias | cells/bias.sch | tail current = V_REF / R_B (rppd matched to R_L, V_REF a fixed fraction of vdd), held by a follower-fed PMOS-pair amplifier: the CTLE's output CM holds at every corner |
| ctle_lift | cells/ctle_lift.sch | compensated series divider ahead of stage 1: its tails keep headroom in idle at a 0.7 V pad CM |
| ctle_stage | cells/ctle_stage.sch | NMOS pair behind a compensated level-shift divider, two tails, R_S and a 3-bit switched C_S, rppd loads |
| ctle | cells/ctle.spice | bias, lift and two stages on one code |
| sampler | cells/sampler.sch | StrongARM with a PMOS latch bias on its regenerative nodes, skewed output gates and driven q/qb, 7-bit signed offset trim |
| sampler_quad | cells/sampler_quad.spice, cells/sampler_quad.tcl | four samplers on one input pair; its layout is drawn by a Magic Tcl script (`make layout`) |
| clkbuf | cells/clkbuf.sch | one phase's inverter chain |
| div4 | cells/div4.sch | 1 GHz to 250 MHz and the one-in-four load strobe, synchronous reset release |
| deser4 | cells/deser4.sch | 1:4 shift register, strobe retime, 4-bit output register |
| rx_afe | cells/rx_afe.spice | the front end, pad to d[15:0] and ck250 |
| rx_logic | rtl/*.sv | capture, delimiter search on both paths, picker, aligner, words at 125 MHz; offset trim with time-out, CTLE training, PRBS7 checker, register block (doc/registers.rst) |
| model | model/*.py | channels (RLGC with skin and Debye dielectric), pulse responses through the measured CTLE, statistical eye and bathtub, exact burst-resume scan, bit-level lane for cocotb |

## 2. Results

Every figure names its run and its source: schematic (xschem netlists with junction areas and
estimated wire loads, simulated in ngspice), model (estimates from the Python model, with 3 ps rms
RJ and 1 mV rms noise at the sampler input, or the front end's own where larger, and a threshold
offset of half a trim LSB) or extracted layout (the sampler quad, capacitance only, section 2.4). A
transistor lane simulates 217 UI and
its devices are silent: an error count of 0 over 127 bits proves no error rate.

### 2.1 The lane on transistors

The lane runs bench `lane_long` at each corner and `lane_short` at tt (bench/lane.py): it measures
the blocks at the corner, builds the model, runs the logic's trim and training on the model in
cocotb (the lane's schematic has no mismatch), then the corner's transistor deck with the codes found,
at the clock phase that the model's burst scan finds hardest for the picker, and the real RTL in
Icarus on the captured deserialiser words. The figures below are from `signoff sim
signoff/ocapick.toml lane_long --corner C` and `lane_short --corner tt` (schematic; model where
named).

| figure | long, tt | long, slow | long, fast | long, slow_cold | short, tt | long, tt, extracted quad | limit |
|---|---|---|---|---|---|---|---|
| payload bit errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0, >= 127 |
| codes found: term / CTLE / trims | 3 / 6 / 0,0,1,1 | 7 / 6 / 0,0,1,1 | 1 / 7 / 0,1,1,1 | 6 / 7 / 0,1,1,1 | 3 / 4 / 0,0,0,0 | 3 / 5 / 1,1,1,1 | |
| latency, pad to word (ns) | 44.5 | 44.7 | 44.5 | 44.6 | 46.1 | 44.6 | <= 64 |
| eye width at the sampler input (UI) | 0.867 | 0.836 | 0.875 | 0.820 | 0.969 | 0.891 | >= 0.65 (slow, extracted) |
| eye height at the sampler input (mV) | 123.1 | 130.3 | 111.3 | 165.6 | 145.9 | 113.6 | >= 60 (slow, extracted) |
| eye height, model on the same bits (mV) | 118.2 | 129.7 | 107.5 | 157.5 | 145.2 | 111.3 | |
| model against transistors (%) | 4.0 | 0.5 | 3.4 | 4.9 | 0.4 | 2.1 | <= 20 |
| path kept by the picker | even | odd | odd | even | even | odd | |
| kept path's smallest margin / needed for 1e-12 (mV) | 3.6 / 14.9 | 49.4 / 8.2 | 40.4 / 8.6 | 8.1 / 20.1 | 33.1 / 35.3 | 42.2 / 8.3 | kept >= needed (project) |
| other path's smallest margin (mV) | 46.0 | -3.8 | -1.2 | 61.8 | 64.9 | 0.9 | |
| energy, front end + clocks + deser (pJ/bit) | 2.95 | 2.45 | 3.58 | 2.48 | 2.95 | 3.17 | <= 13 at tt with the logic |
| capture margin at ck250, 0-0.6 ns tree (ns) | 1.10 | 1.08 | 1.15 | 0.98 | 1.10 | 1.09 | >= 0.3 (project) |

The eye rows name the extracted sampler quad at slow; the figures above are from the schematic
quad, except the last column, which is the same bench on the extracted quad at tt (`signoff sim`
with the quad's layout key, outside CI). The model's hardest phase differs between the two runs
(step 51 on the schematic, 76 on the extraction), so the picker keeps a different path.
Energy excludes the logic, whose power the OpenROAD flow (not built) reports. The margin needed is
7.03 sigma of the noise and of the RJ through the waveform's slope at the kept path's worst sample,
plus half a trim LSB (doc/design_review.rst, L1). At tt and slow_cold on the long channel and at tt
on the short, the picker keeps the path that sits on the crossings (both paths match, the counts
tie and the tie goes to even): the margin it keeps misses the need, as the model's kept-path rate
predicts (section 2.2).

### 2.2 Burst resume and eyes on the model

Bench `model` measures the blocks at the corner (CTLE AC per code with the real sampler load, its DC
transfer, the front end's noise, the sampler's aperture, regeneration and trim step), trains the
CTLE with the logic's bring-up on the model, and scans burst resume over 128 steps of 1/128 UI with
the delimiter 0x1AEF (line order 1111011101011000; chosen by the model's search,
doc/delimiter_search.txt). The figures are model estimates from `signoff sim signoff/ocapick.toml
model --corner C`.

| figure (model) | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|
| CTLE code trained, long / short | 6 / 2 | 5 / 1 | 7 / 6 | 5 / 4 | |
| eye at 1e-12, long: width (UI) / height (mV) | 0.79 / 106 | 0.78 / 113 | 0.79 / 94.1 | 0.79 / 135 | |
| opening at +-130 ps, long (mV) | 71.7 | 71.1 | 65.7 | 87.3 | >= 17 (project, R6) |
| better path, worst step, long | 1e-248 | 9e-223 | 2e-229 | < 1e-300 | <= 1e-12 at slow |
| better path, worst step, short | < 1e-300 | < 1e-300 | < 1e-300 | < 1e-300 | <= 1e-12 at slow |
| first-payload-bit error, mean over the steps, long | 1.2e-29 | 1.2e-31 | 1.6e-34 | 1.3e-30 | <= 1e-4 at slow |
| first-payload-bit error, mean over the steps, short | 5.0e-4 | 8.2e-4 | 6.3e-6 | 4.9e-6 | <= 1e-4 at slow (pending) |
| first-payload-bit error, worst step, short | 2.1e-2 | 3.4e-2 | 6.6e-4 | 5.3e-4 | <= 1e-9 (stretch) |
| kept path's payload rate, worst step, long | 6.4e-8 | 5.8e-9 | 9.3e-8 | 4.5e-8 | <= 1e-12 (project) |
| kept path's payload rate, worst step, short | 1.0e-2 | 8.6e-3 | 1.5e-2 | 1.0e-2 | <= 1e-12 (project) |
| front end's own noise at the sampler input (mV rms) | 0.64 | 0.71 | 0.57 | 0.61 | model uses 1 mV |

The short channel's first-bit row is not met at slow since the sampler's mend: the logic's training
ties the short channel's codes 1 to 7 and keeps the smallest, code 1 at slow (8.2e-4) and code 2 at
tt (5.0e-4), where codes 2 to 7 at slow and 3 to 7 at tt hold 1e-4 on the same blocks
(doc/notes/logic-training-short-tie.md). A tie rule that keeps the tied window's centre is the next
attempt; the row stands in `signoff/pending`.
The kept-path rows are not met: when both paths match, the counts tie and even is kept whatever
its margin, so the kept path's rate is bounded by how far the delimiter's crossings spread beyond
the payload's. On the short channel no 16-bit word can do better than about 1e-6.3; on the long
channel a code for each CTLE stage reaches 1.5e-13 on the model but changes the plan's CTLE
(doc/attempts/). Plots: `doc/plots/burst_scan_slow.png` and `doc/plots/bathtub_slow.png`.

### 2.3 Blocks

The block benches run at every corner (schematic); the logic bench at tt.

| block figure | tt | slow | fast | slow_cold | run | limit |
|---|---|---|---|---|---|---|
| termination at the best code (ohm) | 101.4 | 98.5 | 98.7 | 100.2 | bench term | 90-110 |
| CTLE output CM (V) | 0.800 | 0.761 | 0.840 | 0.762 | bench ctle | 0.75-0.85 (project, R5) |
| CTLE output CM over 1.14/1.26 V and -40/125 C, tt, slow and fast (V) | 0.759-0.841 | | | | bench ctle, `at` | 0.75-0.85 (project) |
| CTLE lowest tail Vds, pad CM 0.7 V (V) | 0.311 | 0.272 | 0.350 | 0.204 | bench ctle | >= 0.15 (project, R5) |
| the same with the idle's +-0.39 V on the pads (V) | 0.253 | 0.235 | 0.286 | 0.161 | bench ctle | >= 0.15 (project, L2) |
| CTLE boost at 1 GHz, codes 0..7 (dB) | 1.2..14.8 | 1.8..14.6 | 0.2..13.6 | 1.7..15.7 | bench ctle | about 0-14 (plan) |
| sampler clock to q, 5 mV (ps) | 233 | 331 | 168 | 332 | bench sampler_fn | <= 400 (project) |
| sampler input capacitance (fF) | 9.9 | 9.3 | 10.4 | 9.7 | bench sampler_fn | <= 15 (project) |
| residual offset after trim, worst of 30 mismatch samples (mV) | 3.8 | 3.8 | 4.2 | 4.2 | bench sampler | <= 10 |
| logic bench failures / cases / unknown after reset | 0 / 74 / 0 | | | | bench logic (Icarus, cocotb on the model) | 0, >= 6, 0 |

The trim, training and calibration cases of bench logic run the RTL around the model's bit-level
lane at tt: sampler offsets of 11.8 mV rms trim to 2.5 mV or less, a stuck sampler and data on the
line end in cal_fail with the mid code, and training that can't succeed ends in train_fail with
the register code (doc/design_review.rst, R9, S2, S3, L3). The training trace is
`doc/plots/training_trace.png`.

Channels (model; bench channel): 14.00 dB (long) and 4.00 dB (short) at 1 GHz for the line; the
written ngspice channel's one-UI pulse matches an FFT of the model's S21 within 1.05 % and 0.52 % of
the peak. The crossed corners (ff at 125 C and 1.14 V, passives against transistors) are run once
outside CI: doc/crossed_corners.rst.

### 2.4 The drawn sampler quad

The quad is drawn by one Magic Tcl script, cells/sampler_quad.tcl, that places the kit's device
generators and draws its own wires (`make layout`, which writes build/layout/sampler_quad.gds and
adds the rppd's EXTBlock layer in KLayout). Four mirrored samplers share the rails and a metal-4
input spine; each sampler's core sits in one mirror-symmetric cluster over an 8-track channel that
carries only the switching nets, with the trim units, the bias and the three MIM capacitors at its
ends. The layout is shown in `doc/plots/sampler_quad_layout.png` (`make layout-plot`). The figures
below are from `signoff run signoff/sampler_quad.toml` (extracted layout, capacitance only) and
`signoff sim signoff/sampler_quad.toml sampler_quad --corner C`.

| figure | tt | slow | fast | slow_cold | limit |
|---|---|---|---|---|---|
| DRC errors in the kit's KLayout deck | 0 | | | | 0 |
| LVS (Magic and netgen) | match, 312 devices | | | | match |
| area (um2) | 15,224 | | | | |
| sampler_quad.wiring_fF (fF) | 1,597 | | | | |
| wiring on rp / rn / dip / din of one sampler (fF) | 12.4 / 12.4 / 11.5 / 11.5 | | | | |
| clock to q at 5 mV, slowest of four, extracted (ps) | 439 | no decision (1000) | 334 | 626 | <= 400 (pending) |
| clock to q at 5 mV, one sampler, schematic (ps, bench sampler_fn) | 233 | 331 | 168 | 332 | |

The extraction misses the 400 ps row at tt, slow and slow_cold: each regenerating node carries
11.5-12.4 fF of wiring against about 11.5 fF of devices, and at slow the core does not regenerate
within the clock's high phase. Three recorded attempts (doc/attempts/quad_clk_to_q.md) put the need
at about 4 fF a node, which asks for a core drawn as shared-diffusion rows. Until then the lanes in
CI simulate the schematic quad (`signoff/pending`, lane_extracted). On the extraction at tt the long
channel's lane carries its payload error-free (section 2.1, last column) at 40 % more CPU than on
the schematic (602 against 430 CPU s). The layout fault, a sampler input device's gate contact moved
off its net (signoff/faults/sampler_gate_off_net.patch), is caught by LVS. Layout script, DRC, LVS
and extraction take about 30 CPU s in all.

## 3. Tools the project needs

- `signoff`, the project's sign-off (installed on the machine; `signoff help`). It judges every
  row of `signoff/ocapick.toml` and of `signoff/sampler_quad.toml` (the drawn quad: DRC, LVS, the
  extracted netlist and its row), each including its locked limits (`signoff/*.limits.toml`).
  Its last line is the verdict, and only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT` (default /opt/pdk), xschem, Magic,
  netgen and KLayout (with its Python module, for the layout's post-step and plot), Icarus
  Verilog 13, Yosys, GNU make, Python 3 with venv. The Python packages, pinned in
  `requirements.txt`, go into the project's own `.venv`.

## 4. Commands

On a fresh machine, from a clone of this repository, either command does all the set-up (the
venv, the xschem netlists, and for `make test` the quad's layout) first:

    make lane     # the main job: the lane at tt on the long channel; prints its figures and
                  # writes doc/plots/eye_long_tt.png
    make test     # the tests: the measurement code's pytest, then `signoff run` on each
                  # configuration in signoff/, then prints signoff/pending

`.ci/run` installs what is missing and runs `make test`. Longer runs outside CI: `make plots` (the
burst-scan, bathtub and training-trace PNGs), `make delimiter` (the delimiter search),
`make crossed` (the crossed corners), `make layout-plot` (the layout PNG). While designing, one bench at one corner:
`signoff sim signoff/ocapick.toml BENCH --corner tt` (benches: term, ctle, sampler_fn, sampler,
deser, channel, logic, model, lane_long, lane_short), with the venv's bin first on PATH.

## 5. Cost

These figures are from a clean-clone `.ci/run` on 8 cores with an empty HOME, run while other
simulations shared the machine: 33.8 minutes of wall time and 174 CPU minutes, against the plan's
30 minutes and 160 CPU minutes. That run stopped at bench sampler_fn at slow (a transient that
ended 3 ps before its last measure), mended since and rerun alone at the four corners. A lane
run costs 83-94 CPU s for its chain (block measurements on the quad, the model, the bring-up in
cocotb) and 306-365 CPU s for its transistor deck (217 UI). Bench model takes about 120 CPU s a
corner, bench sampler_fn about 570 s, and a sampler mismatch sample about 24 s. The drawn quad's
configuration takes about 30 CPU s for layout, DRC, LVS and extraction and about 180 s a corner
for its bench.

## 6. Layout of the repository

cells/ (xschem leaf cells and the SPICE above them), bench/ (ngspice decks and the scripts that
run them), rtl/ (SystemVerilog, one module a file), model/ (the Python model), tests/ (tests of
the measurement code), signoff/ (configuration, locked limits copies, pending list, fault patches),
doc/ (design_review.rst, registers.rst, crossed_corners.rst, delimiter_search.txt, notes/ of design
failures, attempts/, plots/).
