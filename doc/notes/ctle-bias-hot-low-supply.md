# ctle: bias OTA in triode at ff, output CM under its row at 125 C and 1.14 V

**Seen.** bench/ctle.sp read out_cm_v = 0.732 V at the crossed corner ff_hot_lowv (ff, 1.14 V,
125 C, typical passives) and 0.739 V at the fast corner run at 1.14 V and 125 C, against the row
ctle_out_cm's 0.75 V (doc/notes/crossed-ctle-out-cm.md). The fast corner at 1.26 V and 125 C read
0.798 V, which holds the row but lies 39 mV under the bias's reference.

**Cause.** The OTA's NMOS pair took its inputs at tap1 and y, about 0.665 of vdd, and drove vbn,
0.46 to 0.50 V at the ff corners. The output-side input device (MO2) then had its drain about
0.29 V below its gate, more than its threshold there, so it sat in triode at every ff
corner. The loop gain fell to 14 dB at ff_hot_lowv and 23 dB at fast, against 31 dB at tt, and
the OTA held y 29.5 mV under tap1 at ff_hot_lowv and 42.6 mV under it at fast, 1.26 V, 125 C.
An NMOS pair cannot drive an output that sits a threshold below its inputs, so no sizing of that
OTA mends it.

**Fix.** cells/bias.sch has a new OTA. Two NMOS source followers (MF1 on y, MF2 on tap1, W 5 L 4,
5 uA each) shift both inputs down by a Vgs into a PMOS pair (MI1, MI2, W 8 L 2, wells at their
common source) with a 10 uA tail (MPT, mirrored from the reference diode through MNB and MPB). The
NMOS mirror load (MM1, MM2, W 2 L 5) puts its diode near vbn, so the OTA balances close to its
operating point. The supply left above vbn is shared between the tail and the pair's output
device. At ss_bcs (ss, 125 C, 1.14 V, best-case passives), where vbn is highest, the tail keeps
55 mV and the output device 72 mV over their saturation voltages. CC went from 0.5 to 0.75 pF
because the mirror's pole at od (near 40 MHz) had left 59.6 degrees of phase margin at ff_wcs.
RD3 was lengthened from 155.43 to 156.50 um, which lifts tap1 from 0.6646 to 0.6660 of vdd
(1.7 mV at 1.14 V). The output CM then has the same margin to 0.75 V at 1.14 V as to 0.85 V at
1.26 V.

The loop (broken at MB's gate, with both stages' tails on vbn) has the following gain and phase
margin at the four locked corners, their mixes of -40/125 C and 1.14/1.26 V, and the crossed
corners. Before the fix the gain at DC was 14 to 39 dB at the locked and crossed corners.

| figure | least | greatest | where least |
|---|---|---|---|
| loop gain at DC (dB) | 33.0 | 43.4 | ss_bcs |
| unity-gain frequency (MHz) | 5.2 | 17.4 | ss_bcs |
| phase margin (degrees) | 63.6 | 78.3 | ff_wcs |
| OTA error y - tap1 (mV) | -0.8 | +2.2 | fast, 1.26 V, 125 C |

The next table gives the output CM (bench/ctle.sp, schematic, zero input at a 0.8 V pad CM)
before and after the fix. The slow and slow_cold corners share process and passives, so their
mixes are the same four runs. The "before" values at the mixes are operating points of the same
circuit by hand (build/ctle_bias/out/old.*), which match signoff's runs where both exist.

| corner | vdd (V) | temp (C) | before (V) | after (V) |
|---|---|---|---|---|
| tt | 1.20 | 27 | 0.795 | 0.800 |
| tt | 1.14 | -40 / 125 | 0.758 / 0.755 | 0.761 / 0.760 |
| tt | 1.26 | -40 / 125 | 0.834 / 0.820 | 0.840 / 0.839 |
| slow, slow_cold | 1.14 | -40 / 125 | 0.762 / 0.762 | 0.762 / 0.761 |
| slow, slow_cold | 1.26 | -40 / 125 | 0.837 / 0.833 | 0.841 / 0.839 |
| fast | 1.14 | -40 / 125 | 0.755 / **0.739** | 0.761 / 0.759 |
| fast | 1.26 | -40 / 125 | 0.826 / 0.798 | 0.840 / 0.838 |
| ff_hot_lowv | 1.14 | 125 | **0.732** | 0.759 |
| tt_bcs | 1.20 | 27 | 0.796 | 0.800 |
| ss_bcs | 1.14 | 125 | 0.767 | 0.762 |
| ff_wcs | 1.26 | -40 | 0.819 | 0.840 |

Over every corner and mix the output CM lies between 0.7588 and 0.7624 V at 1.14 V and between
0.8381 and 0.8407 V at 1.26 V. The margin is thus 8.8 mV to the low limit and 9.3 mV to the high
one. The tails' least Vds are as before: tail_vds_min_v is 0.2035 V and tail_vds_idle_min_v
0.1614 V at slow_cold (0.2027 and 0.1611 V before), and startup_ok is 1 at every run. Runs:
`signoff sim signoff/ocapick.toml ctle` at the four corners, each also with
`--at vdd=1.14,1.26 --at temp=-40,125`, and `signoff sim bench/crossed.toml ctle` at the four
crossed corners, in build/ctle_bias/so/.

**Cost.** The bias draws 0.119 to 0.186 mW over the corners and mixes (0.149 mW at tt), against
0.103 to 0.165 mW at the locked corners before, for the followers' 10 uA and the tail mirror's
5 uA. CC grows by 170 um^2 of MIM. The stages' currents now follow the replica, where the old OTA
error had run them up to 7 % high (idd_ma 3.83 to 3.58 mA at ff_hot_lowv). The other figures
moved with that current:

- DC gain by up to 0.4 dB (-14.38 to -14.77 dB at ff_hot_lowv);
- boost per code by up to 0.22 dB (ff_hot_lowv, ss_bcs);
- bandwidth at code 0 by up to 0.2 GHz (ff_wcs, ss_bcs);
- tails' Vds at ff_hot_lowv by up to +25 mV;
- stage 1's pair Vds in the idle at a 1.0 V pad CM at ff_hot_lowv, from 0.117 to 0.132 V;
- poles by 0.01 GHz or less (pole_s2_ghz stays at 2.32 GHz at slow and 2.31 GHz at ff_wcs).

**Mismatch.** Over 30 samples of the kit's tt mismatch models (seeds 1 to 30, bias alone),
y - tap1 has a mean of 1.2 mV and a sigma of 2.6 mV, against 3.1 mV for the old OTA. No row
judges it, and the 9 mV margin above is 3.5 sigma of the OTA alone, before the mismatch of MB
against the tails and of R_B against R_L.

**Open.** MB, like the stages' tails that it copies, is in triode at ss_bcs (Vds 0.25 V against a
saturation voltage of 0.31 V), which is why the loop gain is lowest there. A row on ctle.out_cm_v
with at = {temp = [-40, 125], vdd = [1.14, 1.26]} would hold this fix at the locked corners.
