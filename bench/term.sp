Ocapick term bench: differential resistance at the 8 trim codes, line levels, pad capacitance
* ================================================================================================
* term.sp: termination R_diff over codes and line CM, pad capacitance
* ================================================================================================
* supplies and trim bits (each bit is set to 0 or vdd below)
vsup vdd 0 {vdd}
vgnd vss 0 0
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0

* line: CM source plus two series sources for the differential part (AC 1 V differential)
vcm cm 0 0.8
vlp padp cm dc 0 ac 0.5
vln cm padn dc 0 ac 0.5
* the next stage on the pads: the real CTLE (its level-shift divider and gates), code 0,
* its outputs loaded as in rx_afe (four samplers 60 fF + wire 15 fF)
.include ../cells/ctle.spice
xnext padp padn cop con 0 0 0 vdd vss ctle
xlcp cop vss cparasitic C=75f
xlcn con vss cparasitic C=75f

xdut padp padn vcmt tc0 tc1 tc2 vdd vss term

* ESD pair alone, for its capacitance at 0.8 V
xesdu vdd esd vss diodevdd_2kv
xesdd vdd esd vss diodevss_2kv
vesd esd 0 dc 0.8 ac 1

.control
set num_threads=1
* results live in the constants plot, so they outlive each analysis' plot
setplot const
let vddv = 0
let rd = vector(8)
let cp = vector(8)
let code = 0
let val = 0
let t0 = 0
let t1 = 0
let t2 = 0
let w1g = 2*pi*1e9
op
let vddv = v(vdd)
destroy all
* codes 0..7 at CM 0.8 V: R_diff from the 1 kHz point of a 1 V differential AC drive
foreach b2 0 1
 foreach b1 0 1
  foreach b0 0 1
   let t0 = $b0 * vddv
   let t1 = $b1 * vddv
   let t2 = $b2 * vddv
   alter vtc0 dc = t0
   alter vtc1 dc = t1
   alter vtc2 dc = t2
   ac dec 1 1e3 1e9
   let ip = -i(vlp)
   let val = 1 / real(ip[0])
   let rd[code] = val
   let cp[code] = imag(ip[6] / 0.5) / w1g * 1e15
   echo "rdiff_c$&code = $&val"
   let code = code + 1
   destroy all
  end
 end
end
* the code closest to 100 ohm, and the largest step (in ohm, so per cent of 100 ohm)
let err = abs(rd - 100)
let best = 0
let stepmax = 0
let k = 1
while k < 8
 if err[k] < err[best]
  let best = k
 end
 let st = abs(rd[k] - rd[k-1])
 if st > stepmax
  let stepmax = st
 end
 let k = k + 1
end
let val = rd[best]
echo "best_code = $&best"
echo "rdiff_best_ohm = $&val"
echo "rdiff_step_max_pct = $&stepmax"
* hold the best code for the capacitance and line-level checks
let t2 = floor(best / 4)
let t1 = floor((best - 4*t2) / 2)
let t0 = best - 4*t2 - 2*t1
let t0 = t0 * vddv
let t1 = t1 * vddv
let t2 = t2 * vddv
alter vtc0 dc = t0
alter vtc1 dc = t1
alter vtc2 dc = t2
* capacitances at 1 GHz: pad (its leg and vcmt a virtual ground), ESD pair alone
* The pad's spread over the codes comes from the off trim switches' drain capacitance.
let val = cp[best]
echo "pad_cap_ff = $&val"
let val = vecmin(cp)
echo "pad_cap_min_ff = $&val"
let val = vecmax(cp)
echo "pad_cap_max_ff = $&val"
ac lin 1 1e9 1e9
let val = imag(-i(vesd)) / w1g * 1e15
echo "esd_cap_ff = $&val"
destroy all
* line CM at 0.6, 0.7 and 1.0 V with the code held
alter vcm dc = 0.6
ac dec 1 1e3 1e3
let val = 1 / real(-i(vlp))
echo "rdiff_best_cm06 = $&val"
destroy all
alter vcm dc = 0.7
ac dec 1 1e3 1e3
let val = 1 / real(-i(vlp))
echo "rdiff_best_cm07 = $&val"
destroy all
alter vcm dc = 1.0
ac dec 1 1e3 1e3
let val = 1 / real(-i(vlp))
echo "rdiff_best_cm10 = $&val"
destroy all
* large signal at CM 0.8 V: pads at 1.0 V and 0.6 V, R_diff = 0.4 V / I
alter vcm dc = 0.8
alter vlp dc = 0.2
alter vln dc = 0.2
op
let val = 0.4 / (-i(vlp))
echo "rdiff_best_swing = $&val"
.endc
.end
