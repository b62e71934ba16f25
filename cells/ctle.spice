* ================================================================================================
* ctle.spice: two-stage CTLE with its bias
* ================================================================================================
.subckt ctle inp inn outp outn cb0 cb1 cb2 vdd vss

* ------------------------------------------------------------------------------------------ bias
* The lane has no CTLE power-down, so pd is tied low.
xbias   vbn  vss  vdd  vss  bias
* vbn to both stages' tails: about 100 um of M2 (wire estimate)
xcwvbn  vbn  vss  cparasitic C=15f

* --------------------------------------------------------------------------------------- stage 1
* The idle's 0.39 V differential at a 0.7 V pad CM pulls stage 1's low-side source down, so its
* gates sit higher than stage 2's: the pre-lift and the stage's own divider put them at
* in + 0.49 (vdd - in), against 0.35 in stage 2 (doc/notes/ctle-idle-headroom.md).
xl1     inp  inn  l1p  l1n  vdd  vss  ctle_lift
xs1     l1p  l1n  m1p  m1n  cb0  cb1  cb2  vbn  vdd  vss  ctle_stage

* stage 1 to stage 2: about 40 um of M3 pair (wire estimate)
xcwm1p  m1p  vss  cparasitic C=6f
xcwm1n  m1n  vss  cparasitic C=6f

* --------------------------------------------------------------------------------------- stage 2
xs2     m1p  m1n  outp outn cb0  cb1  cb2  vbn  vdd  vss  ctle_stage
.ends ctle
