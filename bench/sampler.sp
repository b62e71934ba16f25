Ocapick sampler mismatch bench: trim codes and residual offsets of four samplers
* ================================================================================================
* sampler.sp: residual input offset after the power-up trim
* ================================================================================================
* One run is one mismatch sample: signoff selects the kit's mismatch models and the seed, and the
* run keeps its mismatch while the inputs and trim bits change by alter.

* ---------------------------------------------------------------------------------- supply, clocks
Vsup vdd 0 {vdd}
Vgnd vss 0 0
* Each sampler's clock rises once, 500 ps after the one before (0.1 ns for ck0), and stays high,
* so that each sampler evaluates once and no reset edge kicks the shared input. At the quad's own
* 250 ps a sampler still regenerating near its threshold kicked the next one's input by up to 1 mV
* at slow_cold (doc/notes/sampler-quad-mismatch-bench.md). Each clock comes from an ideal source
* with 30 ps edges at the clkbuf's input, into its load in rx_afe past the quad: 25 fF of wire, and
* the deser4 clock pin and div4 (held in reset on k90-k270) as 15 fF, their charge-equivalent at
* the clock's vdd/2 crossing (doc/notes/sampler-bench-clock-load.md). A 50 ohm source into the
* resized clkbuf's 24 fF made a 1.2 ps node on which one transient of 120 samples stopped on too
* small a step (doc/notes/sampler-mismatch-clock-source.md).
* clkbuf 0 is placed first and the other three after the quad, so the mismatch draws fall on the
* samplers in the order of the four-pair bench that this one replaced.
Vck0 ckin0 0 PULSE(0 {vdd} 0.10n 30p 30p 10n 20n)
xcb0 ckin0 ck0 vdd vss clkbuf
xcl0 ck0 vss cparasitic C=25f
ccl0 ck0 vss 15f

* ------------------------------------------------------------------------------------ samplers
* The quad on one CTLE-like input (500 ohm into 50 fF a leg, CM 0.8 V). The source holds level li
* over sampler i's evaluation and steps to the next level 300 ps after clock i, once sampler i's
* aperture has passed and about 9 time constants (36 ps) before the next sampler's.
Vsp sp 0 PWL(0 0.8 1n 0.8)
Vsn sn 0 PWL(0 0.8 1n 0.8)
Rsp sp inp 500
Rsn sn inn 500
xcp inp vss cparasitic C=50f
xcn inn vss cparasitic C=50f
xsq inp inn ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ t00 t01 t02 t03 t04 t05 t06 t10 t11 t12 t13 t14 t15 t16
+ t20 t21 t22 t23 t24 t25 t26 t30 t31 t32 t33 t34 t35 t36 vdd vss sampler_quad
* trim bits, sampler i's on ti0..ti6
Vt00 t00 0 0
Vt01 t01 0 0
Vt02 t02 0 0
Vt03 t03 0 0
Vt04 t04 0 0
Vt05 t05 0 0
Vt06 t06 0 0
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
Vt15 t15 0 0
Vt16 t16 0 0
Vt20 t20 0 0
Vt21 t21 0 0
Vt22 t22 0 0
Vt23 t23 0 0
Vt24 t24 0 0
Vt25 t25 0 0
Vt26 t26 0 0
Vt30 t30 0 0
Vt31 t31 0 0
Vt32 t32 0 0
Vt33 t33 0 0
Vt34 t34 0 0
Vt35 t35 0 0
Vt36 t36 0 0
* output loads
xcq0 q0 vss cparasitic C=10f
xcqb0 qb0 vss cparasitic C=10f
xcq1 q1 vss cparasitic C=10f
xcqb1 qb1 vss cparasitic C=10f
xcq2 q2 vss cparasitic C=10f
xcqb2 qb2 vss cparasitic C=10f
xcq3 q3 vss cparasitic C=10f
xcqb3 qb3 vss cparasitic C=10f

* clocks of samplers 1 to 3
Vck90 ckin90 0 PULSE(0 {vdd} 0.60n 30p 30p 10n 20n)
xcb90 ckin90 ck90 vdd vss clkbuf
xcl90 ck90 vss cparasitic C=25f
ccl90 ck90 vss 15f
Vck180 ckin180 0 PULSE(0 {vdd} 1.10n 30p 30p 10n 20n)
xcb180 ckin180 ck180 vdd vss clkbuf
xcl180 ck180 vss cparasitic C=25f
ccl180 ck180 vss 15f
Vck270 ckin270 0 PULSE(0 {vdd} 1.60n 30p 30p 10n 20n)
xcb270 ckin270 ck270 vdd vss clkbuf
xcl270 ck270 vss cparasitic C=25f
ccl270 ck270 vss 15f

* Each transient's operating point ends in gmin stepping, because the direct Newton attempt fails
* on the output keepers' metastable state after 100 iterations; noopiter skips that attempt. A
* decision not complete at the end therefore leaves q and qb together, near that state.
.option noopiter

.control
set num_threads=1
* only the vectors that the reads and stops use
save v(ck0) v(ck90) v(ck180) v(ck270) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
save v(xsq.rp2) v(xsq.rn2) v(xsq.rp3) v(xsq.rn3)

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
let qd    = vector(4)*0
let up    = vector(4)*0
let act   = vector(4)*0
let lv    = vector(4)*0
let und   = 0
let late  = 0
let tce   = 0
let tre   = 0
let tend  = 0
let cut   = 0
let qa    = 0
let qba   = 0
let tread = 1e-9
let tstop = 2.75e-9
let k   = 0
let i   = 0
let b   = 0
let c   = 0
let bit = 0
let vv  = 0
let a   = 0
let a0  = 0.8
let a1  = 0.8
let a2  = 0.8
let a3  = 0.8
* the supply from its source, since no analysis has run yet
let vdv = @vsup[dc]
let vh  = vdv/2
let qon  = 0.75*vdv
let qoff = 0.25*vdv

* Each transient stops once samplers 2 and 3 have decided, because no later time point feeds a
* read: samplers 0 and 1 are read 1 ns after their edges, before sampler 3 can decide. A sampler
* has decided when rp and rn and then q and qb lie within a quarter of the supply of opposite rails
* (q = 1 with rp low). The operating point can leave a keeper in either state, so q alone would
* not show it. The time points up to the stop are those of the transient run to its end, so every
* decision is the same (doc/notes/sampler-mismatch-cost.md).
stop when v(q2) > $&qon when v(qb2) < $&qoff when v(xsq.rp2) < $&qoff when v(xsq.rn2) > $&qon when v(q3) > $&qon when v(qb3) < $&qoff when v(xsq.rp3) < $&qoff when v(xsq.rn3) > $&qon
stop when v(q2) > $&qon when v(qb2) < $&qoff when v(xsq.rp2) < $&qoff when v(xsq.rn2) > $&qon when v(q3) < $&qoff when v(qb3) > $&qon when v(xsq.rp3) > $&qon when v(xsq.rn3) < $&qoff
stop when v(q2) < $&qoff when v(qb2) > $&qon when v(xsq.rp2) > $&qon when v(xsq.rn2) < $&qoff when v(q3) > $&qon when v(qb3) < $&qoff when v(xsq.rp3) < $&qoff when v(xsq.rn3) > $&qon
stop when v(q2) < $&qoff when v(qb2) > $&qon when v(xsq.rp2) > $&qon when v(xsq.rn2) < $&qoff when v(q3) < $&qoff when v(qb3) > $&qon when v(xsq.rp3) > $&qon when v(xsq.rn3) < $&qoff

* ------------------------------------------------------------ trim: successive approximation
* As the logic does it at power-up with the TX in electrical idle: the smallest signed code whose
* decision at zero input is 0 (threshold above zero), 7 steps over -64..64. A 25 ps maximum step
* lets the simulator's own step grow outside the evaluations; at 50 ps the thresholds moved by
* several mV and one transient stopped on too small a step. Each q is read 1 ns after its own
* clock pin's rising edge, or at the stop where that comes first, and holds its first decision
* because its clock stays high. A decision whose q and qb lie less than vdd/2 apart then counts in
* undecided_count.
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
  tran 10p $&tstop 0 25p
  let tend = time[length(time) - 1] - 1e-13
  let i = 0
  foreach ph 0 90 180 270
    meas tran tce when v(ck$ph)=$&vh rise=1
    let tre = tce + tread
    let cut = tre gt tend
    let tre = cut*tend + (1 - cut)*tre
    meas tran qa find v(q{$&i}) at=$&tre
    meas tran qba find v(qb{$&i}) at=$&tre
    let qv[i] = qa
    let qd[i] = qa - qba
    let late = late + cut*(abs(qa - qba) lt vh)
    let i = i + 1
  end
  let und = und + mean(abs(qd) lt vh)*4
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
* |thr(c)| on the 0.4 mV grid of a bisection over 0..12.8 mV on its known side. A trimmed
* threshold lies within about one LSB (2.5 mV) of zero, so the bisection starts over 0..3.2 mV
* (3 steps). A sampler left at the top of that range gets a step at 3.2 mV, and one beyond it 5
* more over 3.2..16 mV, past the row's 10 mV. While all four lie within 3.2 mV, the 3 transients
* are the last 3 of that bisection, level for level (doc/notes/sampler-mismatch-cost.md).
* shared input levels, sampler i's from 0.1 + 0.5 i ns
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
let lo = (sgn lt 0)*(-0.0032)
let hi = (sgn gt 0)*0.0032
let act = act*0 + 1
let k = 0
while k < 9
  let mid = (lo + hi)/2
  if k = 3
    * the top of 0..3.2 mV: a step at 3.2 mV, the far bound at 16 mV
    let act = abs(lo + hi)/2 gt 0.0029
    let hi = hi + act*(sgn gt 0)*0.0128
    let lo = lo - act*(sgn lt 0)*0.0128
    let mid = sgn*0.0032
  end
  if k = 4
    let act = act*(abs(hi - lo) gt 0.0005)
  end
  let lv = act*mid
  let a0 = 0.8 + lv[0]/2
  let a1 = 0.8 + lv[1]/2
  let a2 = 0.8 + lv[2]/2
  let a3 = 0.8 + lv[3]/2
  alter vsp pwl = [ 0 $&a0 0.40e-9 $&a0 0.41e-9 $&a1 0.90e-9 $&a1 0.91e-9 $&a2 1.40e-9 $&a2 1.41e-9 $&a3 ]
  let a0 = 0.8 - lv[0]/2
  let a1 = 0.8 - lv[1]/2
  let a2 = 0.8 - lv[2]/2
  let a3 = 0.8 - lv[3]/2
  alter vsn pwl = [ 0 $&a0 0.40e-9 $&a0 0.41e-9 $&a1 0.90e-9 $&a1 0.91e-9 $&a2 1.40e-9 $&a2 1.41e-9 $&a3 ]
  tran 10p $&tstop 0 25p
  let tend = time[length(time) - 1] - 1e-13
  let i = 0
  foreach ph 0 90 180 270
    meas tran tce when v(ck$ph)=$&vh rise=1
    let tre = tce + tread
    let cut = tre gt tend
    let tre = cut*tend + (1 - cut)*tre
    meas tran qa find v(q{$&i}) at=$&tre
    meas tran qba find v(qb{$&i}) at=$&tre
    let qv[i] = qa
    let qd[i] = qa - qba
    let late = late + cut*(abs(qa - qba) lt vh)
    let i = i + 1
  end
  let und = und + mean(act*(abs(qd) lt vh))*4
  let up = act*(qv gt vh)
  let hi = up*mid + (1 - up)*hi
  let up = act*(qv le vh)
  let lo = up*mid + (1 - up)*lo
  let k = k + 1
  if k = 3
    if mean(abs(lo + hi)/2 gt 0.0029) = 0
      let k = 9
    end
  end
  if k > 3
    if mean(act*(abs(hi - lo) gt 0.0005)) = 0
      let k = 9
    end
  end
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
* A q read undecided at a transient's stop gives no figure, so that the row fails.
let a = vecmax(res)
if late > 0
  echo "residual_offset_mv not measured: $&late reads were undecided at a transient's stop"
else
  echo "residual_offset_mv = $&a"
end
let a = mean(fail)*length(fail)
echo "cal_fail_count = $&a"
echo "undecided_count = $&und"
.endc
.end
