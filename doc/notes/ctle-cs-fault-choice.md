# CTLE: a C_S slip confined to stage 2 is absorbed, so the planted C_S fault is in the stage cell

**Seen.** The plan's circuit fault for the model is stage 2's C_S switch left open, to be caught by
burst_long_path_ber at slow. In a scratch copy, `cells/ctle.spice` with stage 2's code pins tied to
vss (all three of its switches open, stage 1 unchanged), `signoff sim signoff/ocapick.toml model
--corner slow`: the model still chose code 7 on the long channel, with an eye of 86.8 mV at 1e-12
(117.9 mV without the slip) and the better path at 4.0e-115 at its worst step. Every locked burst
row held. Stage 1's boost alone opens the 14 dB channel, so no slip in stage 2's C_S switch can fail
a model row at slow.

**A second candidate.** The six switches drawn with the PMOS model in the stage cell (a wrong model
picked for the copied switch) inverts the code and leaves the switches weakly on: the model picked
code 0 (39.8 mV) and burst_long_path_ber still held (2.4e-16); only the first-bit row failed.

**Choice.** The planted slip (`signoff/faults/ctle_cs_switch_off.patch`) wires the six switch gates
of the stage cell to vss instead of cb0-cb2: both stages keep only their fixed C_S, training can't
find a code that helps, and the model at slow reads the better path at 6.6e-3 at its worst step
(burst_long_path_ber fails) and a first-bit mean of 0.82. The design is unchanged.
