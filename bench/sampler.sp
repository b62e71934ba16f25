Ocapick sampler mismatch bench: trim codes and residual offsets of four samplers
* ================================================================================================
* sampler.sp: residual input offset after the power-up trim
* ================================================================================================
* One run is one mismatch sample: signoff selects the kit's mismatch models and the seed, and the
* run keeps its mismatch while the inputs and trim bits change by alter.

* ---------------------------------------------------------------------------------- supply, clock
Vsup vdd 0 {vdd}
Vgnd vss 0 0
* The clock rises first at 0.1 ns; q is read at 0.75 ns, after the first evaluation.
Vck ckb 0 PULSE(0 {vdd} 0.1n 30p 30p 470p 1n)
Rck ckb ckin 50
xcb ckin clk vdd vss clkbuf

* ------------------------------------------------------------------------------------ samplers
* Each sampler has its own CTLE-like input (500 ohm into 50 fF, CM 0.8 V) and its own trim bits,
* so the four searches run side by side in one transient.
* sampler 0
Vp0 sp0 0 0.8
Vn0 sn0 0 0.8
Rp0 sp0 inp0 500
Rn0 sn0 inn0 500
xcp0 inp0 vss cparasitic C=50f
xcn0 inn0 vss cparasitic C=50f
Vt00 t00 0 0
Vt01 t01 0 0
Vt02 t02 0 0
Vt03 t03 0 0
Vt04 t04 0 0
Vt05 t05 0 0
Vt06 t06 0 0
xs0 inp0 inn0 clk q0 qb0 t00 t01 t02 t03 t04 t05 t06 vdd vss sampler
xcq0 q0 vss cparasitic C=10f
xcqb0 qb0 vss cparasitic C=10f
* sampler 1
Vp1 sp1 0 0.8
Vn1 sn1 0 0.8
Rp1 sp1 inp1 500
Rn1 sn1 inn1 500
xcp1 inp1 vss cparasitic C=50f
xcn1 inn1 vss cparasitic C=50f
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
Vt15 t15 0 0
Vt16 t16 0 0
xs1 inp1 inn1 clk q1 qb1 t10 t11 t12 t13 t14 t15 t16 vdd vss sampler
xcq1 q1 vss cparasitic C=10f
xcqb1 qb1 vss cparasitic C=10f
* sampler 2
Vp2 sp2 0 0.8
Vn2 sn2 0 0.8
Rp2 sp2 inp2 500
Rn2 sn2 inn2 500
xcp2 inp2 vss cparasitic C=50f
xcn2 inn2 vss cparasitic C=50f
Vt20 t20 0 0
Vt21 t21 0 0
Vt22 t22 0 0
Vt23 t23 0 0
Vt24 t24 0 0
Vt25 t25 0 0
Vt26 t26 0 0
xs2 inp2 inn2 clk q2 qb2 t20 t21 t22 t23 t24 t25 t26 vdd vss sampler
xcq2 q2 vss cparasitic C=10f
xcqb2 qb2 vss cparasitic C=10f
* sampler 3
Vp3 sp3 0 0.8
Vn3 sn3 0 0.8
Rp3 sp3 inp3 500
Rn3 sn3 inn3 500
xcp3 inp3 vss cparasitic C=50f
xcn3 inn3 vss cparasitic C=50f
Vt30 t30 0 0
Vt31 t31 0 0
Vt32 t32 0 0
Vt33 t33 0 0
Vt34 t34 0 0
Vt35 t35 0 0
Vt36 t36 0 0
xs3 inp3 inn3 clk q3 qb3 t30 t31 t32 t33 t34 t35 t36 vdd vss sampler
xcq3 q3 vss cparasitic C=10f
xcqb3 qb3 vss cparasitic C=10f

* Each transient's operating point ends in gmin stepping, because the direct Newton attempt fails
* on the output keepers' metastable state after 100 iterations; noopiter skips that attempt.
.option noopiter

.control
set num_threads=1

* vectors made before the first analysis live in the const plot, across analyses
let lo    = vector(4)*0
let hi    = vector(4)*0
let mid   = vector(4)*0
let code  = vector(4)*0
let first = vector(4)*0
let fail  = vector(4)*0
let sgn   = vector(4)*0
let res   = vector(4)*0
let qv    = vector(4)*0
let up    = vector(4)*0
let k   = 0
let i   = 0
let b   = 0
let c   = 0
let bit = 0
let vv  = 0
let a   = 0
* the supply from its source, since no analysis has run yet
let vdv = @vsup[dc]
let vh  = vdv/2

* ------------------------------------------------------------ trim: successive approximation
* As the logic does it at power-up with the TX in electrical idle: the smallest signed code whose
* decision at zero input is 0 (threshold above zero), 7 steps over -64..64. A 25 ps maximum step
* lets the simulator's own step grow outside the evaluation; at 50 ps the thresholds moved by
* several mV and one transient stopped on too small a step.
let lo = lo*0 - 64
let hi = hi*0 + 64
let k = 0
while k < 7
  let mid = floor((lo + hi)/2)
  let i = 0
  while i < 4
    let c = abs(mid[i])
    let b = 0
    while b < 6
      let bit = c - 2*floor(c/2)
      let c = floor(c/2)
      let vv = bit*vdv
      alter vt{$&i}{$&b} dc = $&vv
      let b = b + 1
    end
    let vv = (mid[i] lt 0)*vdv
    alter vt{$&i}6 dc = $&vv
    let i = i + 1
  end
  tran 10p 0.75n 0 25p
  let qv[0] = v(q0)[length(v(q0))-1]
  let qv[1] = v(q1)[length(v(q1))-1]
  let qv[2] = v(q2)[length(v(q2))-1]
  let qv[3] = v(q3)[length(v(q3))-1]
  let up = qv gt vh
  if k = 0
    let first = up
  end
  * q = 1 at zero input: threshold below zero, the code must rise
  let lo = up*mid + (1-up)*lo
  let hi = (1-up)*mid + up*hi
  let k = k + 1
end

* ---------------------------------------------------------------------------------- kept code
* A code within 2 of either rail, or none at all (hi = 64), is the logic's cal_fail, which keeps
* code 0. Its threshold lies on the side that the first step, at code 0, saw.
let fail = (hi gt 60) + (hi lt -60)
let code = (1 - fail)*hi + 0
let sgn  = 1 - 2*fail*first

* ------------------------------------------------------------------ residual at the kept code
* thr(c) by a 5-step bisection of each input over 0..12.8 mV on its known side (0.4 mV): the range
* reaches past the row's 10 mV, so that a sampler beyond it reads as one.
let i = 0
while i < 4
  let c = abs(code[i])
  let b = 0
  while b < 6
    let bit = c - 2*floor(c/2)
    let c = floor(c/2)
    let vv = bit*vdv
    alter vt{$&i}{$&b} dc = $&vv
    let b = b + 1
  end
  let vv = (code[i] lt 0)*vdv
  alter vt{$&i}6 dc = $&vv
  let i = i + 1
end
let lo = (sgn lt 0)*(-0.0128)
let hi = (sgn gt 0)*0.0128
let k = 0
while k < 5
  let mid = (lo + hi)/2
  let i = 0
  while i < 4
    let vv = 0.8 + mid[i]/2
    alter vp{$&i} dc = $&vv
    let vv = 0.8 - mid[i]/2
    alter vn{$&i} dc = $&vv
    let i = i + 1
  end
  tran 10p 0.75n 0 25p
  let qv[0] = v(q0)[length(v(q0))-1]
  let qv[1] = v(q1)[length(v(q1))-1]
  let qv[2] = v(q2)[length(v(q2))-1]
  let qv[3] = v(q3)[length(v(q3))-1]
  let up = qv gt vh
  let hi = up*mid + (1-up)*hi
  let lo = (1-up)*mid + up*lo
  let k = k + 1
end
let res = 1000*abs(lo + hi)/2

* ------------------------------------------------------------------------------------- figures
let a = code[0]
echo "code_s0 = $&a"
let a = code[1]
echo "code_s1 = $&a"
let a = code[2]
echo "code_s2 = $&a"
let a = code[3]
echo "code_s3 = $&a"
let a = res[0]
echo "residual_s0_mv = $&a"
let a = res[1]
echo "residual_s1_mv = $&a"
let a = res[2]
echo "residual_s2_mv = $&a"
let a = res[3]
echo "residual_s3_mv = $&a"
let a = vecmax(res)
echo "residual_offset_mv = $&a"
let a = mean(fail)*length(fail)
echo "cal_fail_count = $&a"
.endc
.end
