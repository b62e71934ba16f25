# Ocapick

Ocapick is a 2 Gb/s NRZ burst-mode receiver slice in IHP SG13G2 1.2 V CMOS. It takes a DC-coupled
differential line from the pad to 16-bit words at 125 MHz, and resumes after an idle with no
preamble: four StrongARM samplers on 1 GHz quadrature clocks oversample each bit twice (an even
and an odd path half a UI apart), both paths search for a 16-bit delimiter, and the logic keeps
the path whose neighbour sits on the edge. The front end is transistors (xschem leaf cells and
hand-written SPICE above them), the logic is SystemVerilog, and a Python model (scikit-rf) holds
the channels and the lane's measurements.

This is the first cut: the whole lane carries data at the typical corner on schematic
transistors. Offset trim, CTLE training, the PRBS7 checker, the registers, the model's burst-resume
estimates, the sampler layout and the OpenROAD flow are not built yet; every row they owe stands
in `signoff/pending`.

## Block diagram

```
        bench (not IP)                                Ocapick
 TX 800 mVppd, 50 ohm/side,   +------+   +--------+   +---------+   +---------+   +----------+
 50 ps edges, CM 0.8 V  ----->| term |-->|  ctle  |-->| sampler |-->| deser4  |-->| rx_logic |--> word[15:0]
 200 fF | channel | pad       | +ESD |   | 2 stg  |   |  quad   |   |  x4     |   |  250 MHz |    word_valid
                              +------+   +--------+   +---------+   +---------+   +----------+    ck125
                                 ^ tc[2:0]  ^ cb[2:0]     ^ tr[27:0]      ^ ld chain     ^ d[15:0], ck250
 ck0/90/180/270 (bench, 1 GHz CMOS, 50 ohm, 30 ps) -> clkbuf x4 -> samplers, deser4 x4; div4 (ck0) -> ck250, ld
```

| block | file | what it is |
|---|---|---|
| term | cells/term.sch | pad, kit ESD diodes, 2 x 57 ohm rppd legs with a 3-bit parallel trim (transmission gates at the centre tap), 2 pF CM cap |
| bias | cells/bias.sch | tail current = V_REF / R_B (rppd matched to R_L, V_REF = vdd/3 from an rppd divider, transistor OTA): the load drop and so the CTLE's output CM hold at every corner |
| ctle_stage | cells/ctle_stage.sch | NMOS pair behind a compensated level-shift divider, two tails, R_S and a 3-bit switched C_S, rppd loads |
| ctle | cells/ctle.spice | bias + two stages on one code |
| sampler | cells/sampler.sch | StrongARM + SR latch, 7-bit signed offset trim |
| sampler_quad | cells/sampler_quad.spice | four samplers on one input pair |
| clkbuf | cells/clkbuf.sch | one phase's inverter chain |
| div4 | cells/div4.sch | 1 GHz to 250 MHz and the one-in-four load strobe, synchronous reset release |
| deser4 | cells/deser4.sch | 1:4 shift register, strobe retime, 4-bit output register |
| rx_afe | cells/rx_afe.spice | the front end, pad to d[15:0] and ck250 |
| rx_logic | rtl/*.sv | capture, delimiter search on both paths, picker, aligner, 16-bit words at 125 MHz |
| model | model/*.py | channels (RLGC with skin and Debye dielectric, written to ngspice), PRBS7, delimiter rules, the lane's measurements |

## Results

Lane on schematic transistors (term, CTLE with bias, four samplers, four clock buffers, div4, four
deser4; the logic in Icarus on the deserialiser outputs), PRBS7 burst of 16 delimiter + 127
payload bits through the project's channel models, codes set by hand (termination: the term
bench's best code at each corner; CTLE boost 5 long, 1 short; sampler trims 0). Runs:
bench lane_long at each corner and lane_short at tt, in `signoff run signoff/ocapick.toml` of a
clean-clone `.ci/run` (the same figures as `signoff sim signoff/ocapick.toml lane_long --corner C`).

| figure (schematic) | long, tt | long, slow | long, fast | long, slow_cold | short, tt | limit |
|---|---|---|---|---|---|---|
| payload bit errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0, >= 127 |
| latency, pad to word (ns) | 44.5 | 44.7 | 44.5 | 44.7 | 45.9 | <= 64 |
| eye width at the sampler input (UI) | 0.875 | 0.867 | 0.891 | 0.875 | 0.984 | >= 0.65 (slow, extracted) |
| eye height at the sampler input (mV) | 152 | 165 | 131 | 198 | 180 | >= 60 (slow, extracted) |
| energy, front end + clocks + deser (pJ/bit) | 2.89 | 2.37 | 3.54 | 2.41 | 2.88 | <= 13 at tt with the logic |
| path the picker kept | odd | odd | even | odd | even | |
| capture margin at ck250, 0-0.6 ns tree (ns) | 1.09 | 1.07 | 1.15 | 0.98 | 1.09 | >= 0.3 (project) |

The eye rows name the extracted sampler quad at slow; the figures above are from the schematic
(the layout is not drawn yet). A transistor lane run simulates 217 UI: an error count of 0 over
127 bits proves no error rate. Energy excludes the logic, whose power the OpenROAD flow (not built)
reports.

| block figure | tt | slow | fast | slow_cold | run | limit |
|---|---|---|---|---|---|---|
| termination at the best code (ohm) | 101.4 | 98.5 | 98.7 | 100.2 | bench term, schematic | 90-110 |
| CTLE output CM (V) | 0.794 | 0.760 | 0.825 | 0.760 | bench ctle, schematic | 0.75-0.85 (project, R5) |
| CTLE lowest tail Vds, pad CM 0.7 V (V) | 0.256 | 0.244 | 0.281 | 0.173 | bench ctle, schematic | >= 0.15 (project, R5) |
| CTLE boost at 1 GHz, codes 0..7 (dB) | 1.0..14.9 | 1.5..14.5 | 0.2..13.9 | 1.4..15.8 | bench ctle, schematic | about 0-14 (plan) |
| sampler clock to q, 5 mV (ps) | 288 | 404 | 207 | 474 | bench sampler_fn, schematic | <= 400 (plan budget; pending) |
| sampler trim LSB / range (mV) | 2.93 / +-172 | 2.78 / +179 -168 | 3.27 / +-191 | 2.34 / not valid | bench sampler_fn, schematic | 2.5 / +-157 (plan) |
| residual offset after trim, worst of 30 mismatch samples (mV) | 1.88 | 2.13 | 1.88 | 4.13 | bench sampler, schematic (trim searched by the bench) | <= 10 |
| deser bit order code, the same at every corner | 3210321043214321 | same | same | same | bench deser, schematic | R10 (project) |
| logic bench failures / cases / unknown after reset | 0 / 34 / 0 | | | | bench logic, Icarus | 0, >= 6, 0 |

Channels (model; bench channel, `bench/channel.py`): 14.00 dB (long) and 4.00 dB (short) at 1 GHz
for the line, 14.09 and 4.00 dB for the written ngspice channel (ac); the ngspice channel's
one-UI pulse matches an FFT of the model's S21 within 1.05 % and 0.52 % of the peak; flight
2.01 ns and 0.61 ns to the pulse peak.

Not built, and so not figures yet: burst resume on the model (rows burst_*), model agreement,
OpenROAD flow (slack, violations, logic power), the total energy goal, the sampler layout and the
eye on its extraction. `signoff/pending` lists each with its reason.

Every figure names the run that made it and whether it comes from the schematic (transistor
netlists from xschem, with junction areas and estimated wire loads), the model, or an extracted
layout (none yet). A transistor run simulates a finite number of bits and ngspice's devices are
silent in transient: an error count of 0 proves no low error rate, and each is given with its bit
count.

## Plots

- `doc/plots/channel_loss.png`: |S21| of both channels (model; `bench/channel.py`).
- `doc/plots/eye_long_tt.png`: the eye at the sampler input, long channel, tt (schematic;
  `make lane`).

## Tools the project needs

- `signoff`, the project's sign-off (installed on the machine; `signoff help`). It judges every
  row of `signoff/ocapick.toml`, which includes the locked limits in
  `signoff/ocapick.limits.toml`. Its last line is the verdict, and only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT` (default /opt/pdk), xschem, Icarus
  Verilog 13, Yosys, GNU make, Python 3 with venv. Python packages (numpy, scipy, scikit-rf,
  matplotlib, pytest, cocotb) go into the project's own `.venv`.

## Commands

On a fresh machine, from a clone of this repository, either command does all the set-up (the
venv, the xschem netlists) first:

    make lane     # the main job: the lane at tt on the long channel; writes doc/plots/eye_long_tt.png
    make test     # the tests: the measurement code's pytest, then `signoff run` on each
                  # configuration in signoff/, then prints signoff/pending

`.ci/run` installs what is missing and runs `make test`. While designing, one bench at one corner:
`signoff sim signoff/ocapick.toml BENCH --corner tt` (benches: term, ctle, sampler_fn, sampler,
deser, channel, logic, lane_long, lane_short), with the venv's bin first on PATH.

## Cost

One lane run (217 UI, about 710 transistors of PSP model plus the channel) takes 5.0 CPU minutes
at slow and slow_cold and 5.4 at tt (ngspice 45, one thread; about 30,000 Newton iterations over
7,600 time points). The whole of `.ci/run` took 20.4 minutes of wall time and 142 CPU minutes
on 8 cores in a clean clone (last line SIGNOFF OPEN: everything that failed is on the pending list), the sampler's 120 mismatch samples (about 43 s each) being the
largest share; on 2 cores expect about 70 minutes.

## Layout of the repository

cells/ (xschem leaf cells and the SPICE above them), bench/ (ngspice decks and the scripts that
run them), rtl/ (SystemVerilog, one module a file), model/ (the Python model), tests/ (tests of
the measurement code), signoff/ (configuration, locked limits copy, pending list, fault patches),
doc/ (design_review.rst, notes/ of design failures, attempts/, plots/).
