# term: trim switch too resistive at low line CM

**Seen.** First sizing run of a unit transmission gate (NMOS 1 um, PMOS 2 um, PMOS n-well on vdd,
L = 0.13 um), R_on from a 10 mV drop at line CM 0.6..1.0 V, every corner
(build/work/term/char.sp, char2.sp, by hand with the corner headers):
- the NMOS is off for practical purposes above CM 0.7 V: with vdd = 1.2 V its Vgs is 0.4 V at
  CM 0.8 V, 1.2 Mohm for 1 um at tt and 1.1 Gohm at slow_cold;
- with its well on vdd the PMOS carries 0.4-0.5 V of body bias: 4.9 kohm um at CM 0.8 V tt and
  106 kohm um at CM 0.6 V slow_cold. The gate read 2.5 kohm at CM 0.8 V tt and 40 kohm at CM 0.6 V
  slow_cold.
A switch that large beside a 1.36 kohm trim unit makes the trim step depend on the line CM and the
corner, and the off-drain capacitance of a switch big enough to hide it would load the pad.

**Cause.** A 1.2 V supply leaves little gate drive at a 0.6-1.0 V line for either device, and the
well on vdd adds body effect to the PMOS, which is the only device that conducts at CM 0.8-1.0 V.

**Fix.** The switches sit at the vcmt end of each trim branch, so they see the line CM and not the
pad swing, and the PMOS n-well is tied to vcmt (its source there): 3.8 kohm um at CM 0.8 V tt,
25 kohm um at CM 0.6 V slow_cold. A unit PMOS of 10 um is 30 % of its branch at CM 0.8 V tt; the
NMOS stays (2 um) for CM 0.7 V and below. bench/term.sp holds the best code and checks the
line: R_diff at CM 0.7 V (spec minimum) is 104.1 ohm at slow_cold, the worst corner, and 101.5 ohm
large-signal with the pads at 0.6 V and 1.0 V.

**Open.** At CM 0.6 V, below the specified 0.7 V, slow_cold reads 111.6 ohm with the code held
from CM 0.8 V (the trim would need retraining there). The n-well on vcmt forward-biases by 0.2 V
when an off branch's pad sits 0.2 V above the tap (pad at 1.0 V, CM 0.8 V): the off unit then
draws 3 pA at tt and 1.8 nA at slow (125 C) in the model (build/work/term/leak.sp), and the ~1 kohm
unit resistor limits it if the pad goes higher.
