Ocapick sampler mismatch bench: offset of four samplers, their trim, the largest residual
* One run is one mismatch sample (signoff selects the kit's mismatch models and sets the seed; the
* run keeps its mismatch: inputs and trim bits change by alter, with no re-parse).
* DUT: four samplers (leaf netlist), each on its own CTLE-like input (500 ohm into 50 fF, CM 0.8 V)
* and its own trim bits, so that the four searches run side by side in one transient; one clkbuf
* from a 50 ohm, 30 ps, 1 GHz source clocks all four. The clock rises first at 0.1 ns, and q is
* read at 0.75 ns (after the first evaluation, from the reset state).
* Trim, per sampler, as the logic does it at power-up with the TX in electrical idle (vid = 0):
* a successive approximation over the signed code -63..+63 for the smallest code c whose decision
* at zero input is 0 (threshold above zero). The residual is the smaller of |thr(c)| and
* |thr(c-1)|, each found by a 5-step bisection of that sampler's input over 0..8 mV (or -8..0 mV):
* 0.25 mV resolution.
* Prints: offset_s0_mv .. offset_s3_mv (threshold at code 0, 8-step bisection over +-128 mV),
*   code_s0 .. code_s3, residual_s0_mv .. residual_s3_mv, residual_offset_mv (the largest of the
*   four), offset_max_mv (the largest |offset|).
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vck ckb 0 PULSE(0 {vdd} 0.1n 30p 30p 470p 1n)
Rck ckb ckin 50
xcb ckin clk vdd vss clkbuf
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

.control
set num_threads=1
* vectors that live across analyses are made here (the const plot)
let lo = vector(4)*0
let hi = vector(4)*0
let mid = vector(4)*0
let off = vector(4)*0
let code = vector(4)*0
let res = vector(4)*0
let rneg = vector(4)*0
let qv = vector(4)*0
let up = vector(4)*0
let k = 0
let j = 0
let i = 0
let b = 0
let c = 0
let bit = 0
let vv = 0
let a = 0
let vh = 0
* --- offsets at code 0: bisection of each input over +-128 mV, 8 steps ---
let lo = lo*0 - 0.128
let hi = hi*0 + 0.128
let k = 0
while k < 8
  let mid = (lo + hi)/2
  let i = 0
  while i < 4
    let vv = 0.8 + mid[i]/2
    alter vp{$&i} dc = $&vv
    let vv = 0.8 - mid[i]/2
    alter vn{$&i} dc = $&vv
    let i = i + 1
  end
  tran 10p 0.75n
  let vh = v(vdd)[0]/2
  let qv[0] = v(q0)[length(v(q0))-1]
  let qv[1] = v(q1)[length(v(q1))-1]
  let qv[2] = v(q2)[length(v(q2))-1]
  let qv[3] = v(q3)[length(v(q3))-1]
  let up = qv gt vh
  let hi = up*mid + (1-up)*hi
  let lo = (1-up)*mid + up*lo
  let k = k + 1
end
let off = 1000*(lo + hi)/2
* --- trim: successive approximation of the signed code at zero input ---
let i = 0
while i < 4
  alter vp{$&i} dc = 0.8
  alter vn{$&i} dc = 0.8
  let i = i + 1
end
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
      let vv = bit*v(vdd)[0]
      alter vt{$&i}{$&b} dc = $&vv
      let b = b + 1
    end
    let vv = (mid[i] lt 0)*v(vdd)[0]
    alter vt{$&i}6 dc = $&vv
    let i = i + 1
  end
  tran 10p 0.75n
  let vh = v(vdd)[0]/2
  let qv[0] = v(q0)[length(v(q0))-1]
  let qv[1] = v(q1)[length(v(q1))-1]
  let qv[2] = v(q2)[length(v(q2))-1]
  let qv[3] = v(q3)[length(v(q3))-1]
  let up = qv gt vh
  * q = 1 at zero input: threshold below zero, the code must rise
  let lo = up*mid + (1-up)*lo
  let hi = (1-up)*mid + up*hi
  let k = k + 1
end
* smallest code with threshold above zero = hi (64 = none: take 63)
let code = hi - (hi gt 63)
* --- residual: threshold at code (0..8 mV) and at code-1 (-8..0 mV) ---
let j = 0
while j < 2
  let mid = code - j
  let i = 0
  while i < 4
    let c = abs(mid[i])
    let b = 0
    while b < 6
      let bit = c - 2*floor(c/2)
      let c = floor(c/2)
      let vv = bit*v(vdd)[0]
      alter vt{$&i}{$&b} dc = $&vv
      let b = b + 1
    end
    let vv = (mid[i] lt 0)*v(vdd)[0]
    alter vt{$&i}6 dc = $&vv
    let i = i + 1
  end
  let lo = lo*0 - j*0.008
  let hi = hi*0 + (1 - j)*0.008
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
    tran 10p 0.75n
    let vh = v(vdd)[0]/2
    let qv[0] = v(q0)[length(v(q0))-1]
    let qv[1] = v(q1)[length(v(q1))-1]
    let qv[2] = v(q2)[length(v(q2))-1]
    let qv[3] = v(q3)[length(v(q3))-1]
    let up = qv gt vh
    let hi = up*mid + (1-up)*hi
    let lo = (1-up)*mid + up*lo
    let k = k + 1
  end
  if j = 0
    let res = 1000*(lo + hi)/2
  else
    let rneg = 1000*(lo + hi)/2
  end
  let j = j + 1
end
let res = (abs(res) lt abs(rneg))*abs(res) + (abs(res) ge abs(rneg))*abs(rneg)
let a = off[0]
echo "offset_s0_mv = $&a"
let a = off[1]
echo "offset_s1_mv = $&a"
let a = off[2]
echo "offset_s2_mv = $&a"
let a = off[3]
echo "offset_s3_mv = $&a"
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
let a = vecmax(abs(off))
echo "offset_max_mv = $&a"
.endc
.end
