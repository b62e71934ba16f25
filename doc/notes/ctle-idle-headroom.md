# ctle: stage-1 tail out of saturation in every idle at a 0.7 V pad CM

**Seen.** Between bursts the TX holds a steady logic 0, which leaves about 0.39 V of DC
differential on the pads. With that differential at a 0.7 V pad CM, the lowest tail Vds of stage 1
read 0.103 V at slow_cold, against 0.173 V at zero input and the 0.15 V that the tails must keep.
Stage 2 kept 0.169 V there. The other corners held, all on stage 1: 0.181 V at tt, 0.176 V at slow
and 0.200 V at fast. Run: bench/ctle.sp's idle figures on the previous cells/ctle.spice.

**Cause.** Stage 1's divider lifted its gates to in + 0.35 (vdd - in) and passed 0.65 of the
differential, so the low-side gate stood 0.127 V below the gate CM. Because R_S (800 ohm) lets
little of the low side's tail current cross to the other side, that side's Vgs fell by only
57 mV, and its source, the tail's drain, fell by the other 70 mV.

**Fix.** A new leaf, cells/ctle_lift.sch, is placed ahead of stage 1 only: R_A = 11.3 k with
C_A = 326 fF across it, in series with the stage's own divider (40 k to vdd; at 1 GHz the stage
input is 68 fF at code 0, 77 fF at code 3 and 85 fF at code 7), and C_B = 13 fF to vdd. Stage 1's
gates then sit at in + 0.49 (vdd - in) and see 0.51 of the differential. The capacitive ratio
equals the resistive 0.78 at code 3, so the lift is flat within +0.17 dB (code 0) and -0.13 dB
(code 7) at 1 GHz at tt. The devices of ctle_stage are unchanged. The plan's lift of 0.47 was tried
first in the same form and gave 0.151 V at slow_cold, with no margin, so 0.49 was taken. Runs:
bench/ctle.sp and bench/term.sp at the four corners, through a copy of the configuration with
ctle_lift among the cells.

The following table gives the figures before and after the fix (bench/ctle.sp unless named,
schematic). The idle figures are taken at a 0.7 V pad CM with +0.39 V and with -0.39 V on the
pads, at codes 0 and 7, which give the same operating point.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| tail Vds, idle, both stages (V), before | 0.181 | 0.176 | 0.200 | 0.103 |
| tail Vds, idle, both stages (V), after | 0.252 | 0.235 | 0.282 | 0.161 |
| of which stage 2, after (V) | 0.274 | 0.244 | 0.316 | 0.168 |
| output DC differential at the idle (mV), before / after | 118 / 87 | 122 / 89 | 117 / 89 | 153 / 108 |
| tail Vds, zero input (V), before / after | 0.256 / 0.306 | 0.244 / 0.273 | 0.281 / 0.347 | 0.173 / 0.203 |
| lowest input-pair Vds, idle at 1.0 V CM (V), before / after | 0.191 / 0.203 | 0.176 / 0.194 | 0.194 / 0.199 | 0.214 / 0.236 |
| DC gain, code 0 (dB), before / after | -10.8 / -13.1 | -10.7 / -13.1 | -10.6 / -12.9 | -9.2 / -11.5 |
| boost at 1 GHz, codes 0-7 (dB), before / after | 1.0-14.9 / 1.1-14.8 | 1.5-14.5 / 1.8-14.6 | 0.2-13.9 / 0.2-13.6 | 1.4-15.8 / 1.7-15.7 |
| pad capacitance (fF, bench/term.sp), before / after | 202 / 203 | 188 / 191 | 204 / 204 | 190 / 193 |

The lane still carries data: lane_long at slow_cold (schematic, the committed logic, the same
copy of the configuration) counted 0 errors in 127 bits, with an eye of 0.875 UI and 158 mV at
the sampler input (198 mV before), 44.7 ns of latency and 2.43 pJ/bit.

**Cost.** 2.3 dB of gain ahead of the pairs, at DC and at 1 GHz; the lane's eye at slow_cold
fell by 20 %. The boost at code 7 is up to 0.3 dB lower (fast). Each pad leg draws 7.8 uA from
vdd at a 0.8 V CM, through 51 k, instead of 10 uA. Output CM, poles (within 0.03 GHz), supply
current (+30 uA) and pad load are as before.

**Open.** With the idle's differential at a 1.0 V pad CM, stage 1's high-side input device sits
at the edge of saturation: Vds 0.199 V against the model's saturation voltage (vdss) of 0.212 V
at fast, and 0.203 V against 0.212 V at tt (operating point by hand, build/work/ctle_idle/sat.sp).
It read 0.194 V against 0.215 V before the fix, so the larger lift did not cause it. A larger
lift buys tail headroom at 0.7 V and costs pair headroom at 1.0 V, so the divider alone cannot
mend both. Stage 2's idle tail Vds at a 1.0 V pad CM is 0.156 V at slow_cold, since its tails
run a few per cent more current there.
