* ctle: two-stage continuous-time linear equaliser with its bias (hand-written SPICE).
* Needs the leaf netlists bias and ctle_stage included before it.
*
* Both stages take the same boost code cb[2:0] (cb0 the LSB; code 0 the least boost). Each stage
* lifts its input CM by 0.35 (vdd - vin) with a compensated rppd/cap_cmim divider, so the tails keep
* 0.15 V or more at a 0.7 V pad CM (see doc/notes/ctle-headroom.md), then amplifies with a
* source-degenerated NMOS pair: DC gain about -5.4 dB a stage, up to about 7 dB of boost a stage at
* 1 GHz. The bias makes each tail 0.9 mA = (vdd/3) / R_L, so every stage's output CM is 2/3 vdd.
* Input load on each pad: about 65 fF, estimated, not measured (the shifter's C1 in series with C2 + gate) and
* 10 uA drawn from vdd into the line through the shifter's 40 k.
* The power-down input of the bias is tied low here: the lane has no CTLE power-down.
.subckt ctle inp inn outp outn cb0 cb1 cb2 vdd vss
xbias vbn vss vdd vss bias
* vbn runs to both stages' tails: about 100 um of M2 (wire estimate)
xcwvbn vbn vss cparasitic C=15f
xs1 inp inn m1p m1n cb0 cb1 cb2 vbn vdd vss ctle_stage
* stage 1 to stage 2: about 40 um of M3 pair (wire estimate)
xcwm1p m1p vss cparasitic C=6f
xcwm1n m1n vss cparasitic C=6f
xs2 m1p m1n outp outn cb0 cb1 cb2 vbn vdd vss ctle_stage
.ends ctle
