Ocapick sampler bench: trim thresholds, clock-to-q, sensitivity, input capacitance, kickback
* ================================================================================================
* sampler_fn.sp: the quad's sampler trim, timing and input figures
* ================================================================================================

* ---------------------------------------------------------------------------------- supply, input
Vsup vdd 0 {vdd}
Vgnd vss 0 0
* CTLE-like source, 500 ohm into 50 fF a leg about a 0.8 V common mode. The PWL parts carry half
* the differential level each and are set by alter for each run. They have no DC value, because
* ngspice would take it for the transient's operating point in place of the PWL's first value.
Vcm cm 0 0.8
Vsp sp cm AC 0.5 PWL(0 0 1n 0)
Vsn sn cm AC -0.5 PWL(0 0 1n 0)
Rsp sp inp 500
Rsn sn inn 500
xcp inp vss cparasitic C=50f
xcn inn vss cparasitic C=50f
* zero-volt probes into the quad's input pins (for the input admittance)
Vmp inp inp_s 0
Vmn inn inn_s 0

* ------------------------------------------------------------------------------------------ clocks
* Sampler i's clock from 50 ohm with 30 ps edges through a clkbuf. Past the quad each phase in
* rx_afe carries 25 fF of wire, its deser4's clock pin and a div4 (held in reset on k90-k270). The
* two cells stand here as 15 fF: their charge up to the clock's vdd/2 crossing is 13.2-15.9 fF a
* vdd/2, and 15 fF in their place moves the clkbuf's output edge by 0.35 ps or less at tt, slow,
* fast and slow_cold (doc/notes/sampler-bench-clock-load.md). Each PWL is set by alter.
Vck0 ckb0 0 PWL(0 0 1n 0)
Rck0 ckb0 ckin0 50
xcb0 ckin0 ck0 vdd vss clkbuf
xcl0 ck0 vss cparasitic C=25f
ccl0 ck0 vss 15f
Vck1 ckb1 0 PWL(0 0 1n 0)
Rck1 ckb1 ckin1 50
xcb1 ckin1 ck1 vdd vss clkbuf
xcl1 ck1 vss cparasitic C=25f
ccl1 ck1 vss 15f
Vck2 ckb2 0 PWL(0 0 1n 0)
Rck2 ckb2 ckin2 50
xcb2 ckin2 ck2 vdd vss clkbuf
xcl2 ck2 vss cparasitic C=25f
ccl2 ck2 vss 15f
Vck3 ckb3 0 PWL(0 0 1n 0)
Rck3 ckb3 ckin3 50
xcb3 ckin3 ck3 vdd vss clkbuf
xcl3 ck3 vss cparasitic C=25f
ccl3 ck3 vss 15f

* ---------------------------------------------------------------------------------------- samplers
xdut inp_s inn_s ck0 ck1 ck2 ck3 q0 q1 q2 q3 qb0 qb1 qb2 qb3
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
xcq0  q0  vss cparasitic C=10f
xcqb0 qb0 vss cparasitic C=10f
xcq1  q1  vss cparasitic C=10f
xcqb1 qb1 vss cparasitic C=10f
xcq2  q2  vss cparasitic C=10f
xcqb2 qb2 vss cparasitic C=10f
xcq3  q3  vss cparasitic C=10f
xcqb3 qb3 vss cparasitic C=10f
* Output hold-off for the full-scale thresholds: 5 kohm from q and qb to mid-supply overpowers
* the keepers, so that q and qb part only while the drivers carry this evaluation's decision (1.1 V
* apart at tt as drawn). The thresholds set it on the samplers at +-63 by alter; elsewhere it stays
* open (1 Tohm).
Vhold hold 0 {vdd/2}
Rhq0  q0  hold 1e12
Rhqb0 qb0 hold 1e12
Rhq1  q1  hold 1e12
Rhqb1 qb1 hold 1e12
Rhq2  q2  hold 1e12
Rhqb2 qb2 hold 1e12
Rhq3  q3  hold 1e12
Rhqb3 qb3 hold 1e12

* The output keepers' operating point is their metastable state, which a direct Newton attempt
* from the default guess misses after 100 iterations (gmin stepping then takes 125). Started there,
* it converges in about 50. noinit keeps the operating points out of the log.
.option noinit
* KLU factors the extracted quad's matrix in about 30 % of Sparse's time, to the same solution.
.option klu
.nodeset v(q0)={0.39*vdd} v(qb0)={0.39*vdd} v(q1)={0.39*vdd} v(qb1)={0.39*vdd}
.nodeset v(q2)={0.39*vdd} v(qb2)={0.39*vdd} v(q3)={0.39*vdd} v(qb3)={0.39*vdd}

.control
set num_threads=1

* vectors made before the first analysis live in the const plot, across analyses
let code = vector(4)*0
let slot = vector(4)*0
let nst  = vector(4)*0
let act  = vector(4)*0
let pos  = vector(4)*0
let lo   = vector(4)*0
let hi   = vector(4)*0
let mid  = vector(4)*0
let qv   = vector(4)*0
let up   = vector(4)*0
let thr  = vector(8)*0
let hv   = vector(4)*0
let mem  = vector(4)*0
let full = vector(4)*0
let bad  = vector(4)*0
let lvb  = vector(4)*0
let badr = vector(8)*0
let lvr  = vector(8)*0
let kw   = vector(4)*0
let ulo  = vector(4)*0
let uhi  = vector(4)*0
let und  = vector(4)*0
let tfs  = vector(4)*0
let posf = vector(4)*0
let dqb  = vector(4)*0
let dqr  = vector(8)*0
let undr = vector(8)*0
let band = 0.002
let k    = 0
let i    = 0
let b    = 0
let c    = 0
let n    = 0
let rd   = 0
let bit  = 0
let vv   = 0
let tw   = 0
let tend = 0
let w0   = 0
let w1   = 0
let w2   = 0
let w3   = 0
let w4   = 0
let w5   = 0
let w6   = 0
let w7   = 0
let a0   = 0
let a1   = 0
let a2   = 0
let a3   = 0
let a4   = 0
let a5   = 0
let a6   = 0
let a7   = 0
let t0v  = 0
let tp1  = 0
let tm1  = 0
let tp31 = 0
let tp32 = 0
let tp63 = 0
let tm63 = 0
let t0s3 = 0
let x    = 0
let y    = 0
let lm   = 0
let od   = 0
let c2q  = 0
let ks   = 0
let clo  = 0
let chi  = 0
let rh   = 0
let tfe  = 0
let dq   = 0
let fsok = 0
let kv1  = 0
let kv0  = 0
let kr   = 0
let tau  = 0
let dl   = 0
let jlo  = 0
let jhi  = 0
let jm   = 0
let ja   = 0
let ma   = 0
let ua   = 0
let jb   = 0
let mb   = 0
let ub   = 0
let np   = 0
* the supply from its source, since no analysis has run yet
let vdv = @vsup[dc]
let vh  = vdv/2

* ------------------------------------------------------------------------- thresholds: two rounds
* A threshold is that of the second of two evaluations 1 ns apart at one DC level, the clock
* falling 500 ps after each and q read after the second reset. Both conditions matter: a first
* evaluation from reset reads +-63 about 4 % nearer zero, and a clock held high lets a slow
* decision finish that the reset would cut (doc/notes/sampler-fn-cost.md).
* The samplers therefore take turns, slot p's first clock at 0.1 + 1.75 p ns, and the level
* steps 50 ps after each sampler's second reset, so that no edge or step falls within 250 ps of
* another sampler's evaluation or within 500 ps after its own second one.
* Codes of samplers 0 to 3: 0, +1, +31 and -63 in round 0, +63, -1, +32 and 0 in round 1. The
* figures are thus those of four samplers, where the single-sampler bench's were all sampler 0's,
* and every difference figure but lsb_avg_mv is taken within one sampler. Each round runs in the
* order of its levels, so that the codes near zero follow small steps.
* Bisections: codes 0 and +-1 over +-50 mV in 10 steps, the others over 0 to +-400 mV on their
* own side, +-31 and +32 in 12 steps and +-63 in 11. That is the single-sampler bench's grid of
* 0.098 mV, and 0.195 mV at +-63. A 20 ps maximum step reads within 0.2 mV of 10 ps.
* At full scale (+-63) a decision is complete if q and qb, held off at mid-supply, lie more than
* vdd/2 apart when the clock falls through vdd/2 after the second evaluation. With the keepers, q
* would hold the first evaluation's or the operating point's state, which read +210 / -111 mV at
* slow_cold (doc/notes/sampler-trim-full-scale.md). An incomplete decision steers the bisection by
* the sign q - qb has reached. The threshold is reported only if every incomplete decision lies
* within 2 mV of it (about one trim LSB: the comparator's own metastability, of neither sign) and
* two more evaluations, 2 mV above and below it, complete with the right signs. Otherwise it is
* not measurable, and the bench prints no value for it.
let rd = 0
while rd < 2
  if rd = 0
    let code[0] = 0
    let code[1] = 1
    let code[2] = 31
    let code[3] = -63
    let slot[0] = 1
    let slot[1] = 2
    let slot[2] = 3
    let slot[3] = 0
  else
    let code[0] = 63
    let code[1] = -1
    let code[2] = 32
    let code[3] = 0
    let slot[0] = 3
    let slot[1] = 0
    let slot[2] = 2
    let slot[3] = 1
  end

  * trim codes, bisection windows and output hold-off
  let bad = bad*0
  let und = und*0
  let ulo = ulo*0 + 1
  let uhi = uhi*0 - 1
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
    let c = abs(code[i])
    let full[i] = c gt 62
    let rh = 1e12 - full[i]*(1e12 - 5e3)
    alter rhq{$&i} = $&rh
    alter rhqb{$&i} = $&rh
    if c < 2
      let lo[i] = -0.05
      let hi[i] = 0.05
      let nst[i] = 10
    else
      let lo[i] = (code[i] lt 0)*(-0.4)
      let hi[i] = (code[i] gt 0)*0.4
      let nst[i] = 12 - (c gt 62)
    end
    let i = i + 1
  end

  * steps 0-11 bisect; steps 12 and 13 check the full-scale sampler 2 mV above and below
  let k = 0
  while k < 14
    * samplers still bisecting, and their places in the transient
    let act = nst gt k
    let mid = (lo + hi)/2
    if k = 12
      let tfs = mid
      let act = full
      let mid = tfs + band
    end
    if k = 13
      let act = full
      let mid = tfs - band
    end
    let n = mean(act)*4
    * The checks keep the place of the sampler's last bisection step in the transient.
    let i = 0
    while i < 4
      let pos[i] = mean(act*(slot lt slot[i]))*4
      if k > 11
        let pos[i] = posf[i]
      end
      if act[i] > 0
        let tw = 0.1e-9 + 1.75e-9*pos[i]
        let w0 = tw
        let w1 = tw + 0.03e-9
        let w2 = tw + 0.5e-9
        let w3 = tw + 0.53e-9
        let w4 = tw + 1.0e-9
        let w5 = tw + 1.03e-9
        let w6 = tw + 1.5e-9
        let w7 = tw + 1.53e-9
        alter vck{$&i} pwl = [ 0 0 $&w0 0 $&w1 $&vdv $&w2 $&vdv $&w3 0 $&w4 0 $&w5 $&vdv
+ $&w6 $&vdv $&w7 0 ]
      else
        alter vck{$&i} pwl = [ 0 0 1e-9 0 ]
      end
      let i = i + 1
    end
    if k = 10
      let posf = pos
    end
    let n = vecmax(act*(pos + 1))
    let a0 = mean(act*(pos eq 0)*mid)*2
    let a1 = mean(act*(pos eq 1)*mid)*2
    let a2 = mean(act*(pos eq 2)*mid)*2
    let a3 = mean(act*(pos eq 3)*mid)*2
    alter vsp pwl = [ 0 $&a0 1.65e-9 $&a0 1.66e-9 $&a1 3.40e-9 $&a1 3.41e-9 $&a2 5.15e-9 $&a2
+ 5.16e-9 $&a3 ]
    let a0 = -a0
    let a1 = -a1
    let a2 = -a2
    let a3 = -a3
    alter vsn pwl = [ 0 $&a0 1.65e-9 $&a0 1.66e-9 $&a1 3.40e-9 $&a1 3.41e-9 $&a2 5.15e-9 $&a2
+ 5.16e-9 $&a3 ]
    let tend = 0.25e-9 + 1.75e-9*n
    tran 20p $&tend
    let qv[0] = v(q0)[length(v(q0))-1]
    let qv[1] = v(q1)[length(v(q1))-1]
    let qv[2] = v(q2)[length(v(q2))-1]
    let qv[3] = v(q3)[length(v(q3))-1]
    * Full scale: the decision as q and qb stand at the second reset, its sign from q - qb.
    let i = 0
    while i < 4
      if act[i]*full[i] > 0
        meas tran tfe when v(ck{$&i})=$&vh fall=2
        meas tran kv1 find v(q{$&i}) at=$&tfe
        meas tran kv0 find v(qb{$&i}) at=$&tfe
        let dq = kv1 - kv0
        let qv[i] = vdv*(dq gt 0)
        if abs(dq) < vh
          if k < 12
            let und[i] = und[i] + 1
            let ulo[i] = min(ulo[i], mid[i])
            let uhi[i] = max(uhi[i], mid[i])
          else
            let bad[i] = 1
            let lvb[i] = mid[i]
            let dqb[i] = dq
          end
        end
        if k = 12
          if dq < 0
            let bad[i] = 1
            let lvb[i] = mid[i]
            let dqb[i] = dq
          end
        end
        if k = 13
          if dq > 0
            let bad[i] = 1
            let lvb[i] = mid[i]
            let dqb[i] = dq
          end
        end
      end
      let i = i + 1
    end
    * q = 1: threshold below the level
    if k < 12
      let up = act*(qv gt vh)
      let hi = up*mid + (1 - up)*hi
      let up = act*(qv le vh)
      let lo = up*mid + (1 - up)*lo
    end
    let k = k + 1
  end
  * an incomplete decision farther than 2 mV from the threshold
  let i = 0
  while i < 4
    if full[i]*und[i] > 0
      if (ulo[i] < tfs[i] - band) | (uhi[i] > tfs[i] + band)
        let bad[i] = 1
        let lvb[i] = (ulo[i] lt tfs[i] - band)*ulo[i] + (ulo[i] ge tfs[i] - band)*uhi[i]
        let dqb[i] = 0
      end
    end
    let i = i + 1
  end
  let i = 0
  while i < 4
    let c = 4*rd + i
    let thr[c] = 1000*(lo[i] + hi[i])/2
    let badr[c] = bad[i]
    let lvr[c] = 1000*lvb[i]
    let undr[c] = und[i]
    let dqr[c] = dqb[i]
    let i = i + 1
  end
  let rd = rd + 1
end
alter rhq0 = 1e12
alter rhqb0 = 1e12
alter rhq3 = 1e12
alter rhqb3 = 1e12
let t0v  = thr[0]
let tp1  = thr[1]
let tp31 = thr[2]
let tm63 = thr[3]
let tp63 = thr[4]
let tm1  = thr[5]
let tp32 = thr[6]
let t0s3 = thr[7]
echo "thr_c0_mv = $&t0v"
echo "thr_cp1_mv = $&tp1"
echo "thr_cm1_mv = $&tm1"
echo "thr_cp31_mv = $&tp31"
echo "thr_cp32_mv = $&tp32"
* trim steps: near zero (the trim loop's), averaged, and at the largest carry (> 0: monotonic)
let lsb   = (tp1 - tm1)/2
let lsba  = (tp63 - tm63)/126
let carry = tp32 - tp31
let rpos  = tp63 - t0v
let rneg  = tm63 - t0s3
echo "lsb_mv = $&lsb"
echo "carry_step_mv = $&carry"
* Figures at full scale only where the rule above holds; otherwise no value, so that any row
* reading it fails. Later sections centre on the bisection's end, the nearest estimate.
let fsok = (1 - badr[4])*(1 - badr[3])
echo "full_scale_complete = $&fsok"
let a0 = undr[4]
let a1 = undr[3]
echo "undecided_cp63_in_band = $&a0"
echo "undecided_cm63_in_band = $&a1"
* the decision that failed the rule: a check, with q - qb as the clock fell, or a bisection level
if badr[4] > 0
  let a2 = lvr[4]
  let a3 = dqr[4]
  if a3 = 0
    echo "thr_cp63_mv not measurable: the decision at $&a2 mV, more than 2 mV from the bisection end $&tp63 mV, did not complete"
  else
    echo "thr_cp63_mv not measurable: the check at $&a2 mV (bisection end $&tp63 mV) read q - qb = $&a3 V at the reset"
  end
else
  echo "thr_cp63_mv = $&tp63"
  echo "range_pos_mv = $&rpos"
end
if badr[3] > 0
  let a2 = lvr[3]
  let a3 = dqr[3]
  if a3 = 0
    echo "thr_cm63_mv not measurable: the decision at $&a2 mV, more than 2 mV from the bisection end $&tm63 mV, did not complete"
  else
    echo "thr_cm63_mv not measurable: the check at $&a2 mV (bisection end $&tm63 mV) read q - qb = $&a3 V at the reset"
  end
else
  echo "thr_cm63_mv = $&tm63"
  echo "range_neg_mv = $&rneg"
end
if fsok > 0
  echo "lsb_avg_mv = $&lsba"
end

* ------------------------------------------------------------- sampler 0 alone at 1 GHz, code 0
* Samplers 1 to 3 in reset at code 0. Sampler 0's clock rises at 0.1 ns and each ns after; the
* input is va until 0.9 ns, then vb and va by turns each ns, changing in the middle of the clock's
* low (reset) phase. Edges 5 and 6 decide a 1 and a 0 at 50 mV, for the kickback. The circuit
* rests at its operating point until the first edge, so that edge comes at 0.1 ns in this run and
* the next two. Each idle clock's PWL corner falls on one of sampler 0's, because a corner of its
* own would add a time step. The run stops 85 ps after the last read at slow.
let i = 0
while i < 4
  let b = 0
  while b < 7
    alter vt{$&i}{$&b} dc = 0
    let b = b + 1
  end
  let i = i + 1
end
alter vck1 pwl = [ 0 0 0.6e-9 0 ]
alter vck2 pwl = [ 0 0 0.6e-9 0 ]
alter vck3 pwl = [ 0 0 0.6e-9 0 ]
alter vck0 pwl = [ 0 0 0.1e-9 0 0.13e-9 $&vdv 0.6e-9 $&vdv 0.63e-9 0 1.1e-9 0 1.13e-9 $&vdv
+ 1.6e-9 $&vdv 1.63e-9 0 2.1e-9 0 2.13e-9 $&vdv 2.6e-9 $&vdv 2.63e-9 0 3.1e-9 0 3.13e-9 $&vdv
+ 3.6e-9 $&vdv 3.63e-9 0 4.1e-9 0 4.13e-9 $&vdv 4.6e-9 $&vdv 4.63e-9 0 5.1e-9 0 5.13e-9 $&vdv
+ 5.6e-9 $&vdv 5.63e-9 0 ]

* clock-to-q at 5 mV overdrive: q rises at the evaluation near 2.15 ns, falls near 3.15 ns
let x = (t0v + 5)/2000
let y = (t0v - 5)/2000
let a3 = (t0v + 50)/2000
let a4 = (t0v - 50)/2000
alter vsp pwl = [ 0 $&x 0.9e-9 $&x 0.95e-9 $&y 1.9e-9 $&y 1.95e-9 $&x 2.9e-9 $&x 2.95e-9 $&y
+ 3.9e-9 $&y 3.95e-9 $&a3 4.9e-9 $&a3 4.95e-9 $&a4 ]
let x = -x
let y = -y
let a3 = -a3
let a4 = -a4
alter vsn pwl = [ 0 $&x 0.9e-9 $&x 0.95e-9 $&y 1.9e-9 $&y 1.95e-9 $&x 2.9e-9 $&x 2.95e-9 $&y
+ 3.9e-9 $&y 3.95e-9 $&a3 4.9e-9 $&a3 4.95e-9 $&a4 ]
tran 1p 5.9n
meas tran tck1 when v(ck0)=$&vh rise=3
meas tran tck2 when v(ck0)=$&vh rise=4
* first time after each clock edge that q is past vdd/2 (no meas, so a missing transition cannot
* void the run: it reads as 1000 ps, the end of the window)
let hiq = v(q0) gt vh
let tqr = vecmin(hiq*(time gt tck1)*time + (1 - hiq*(time gt tck1)))
let tqf = vecmin((1 - hiq)*(time gt tck2)*time + (1 - (1 - hiq)*(time gt tck2)))
meas tran qra find v(q0) at=$&tck1
meas tran qfa find v(q0) at=$&tck2
let dr = min((tqr - tck1)*1e12, 1000) + 1000*(qra gt vh)
let df = min((tqf - tck2)*1e12, 1000) + 1000*(qfa lt vh)
let dr = min(dr, 1000)
let df = min(df, 1000)
let c2q = max(dr, df)
echo "clk_to_q_rise_ps = $&dr"
echo "clk_to_q_fall_ps = $&df"
echo "clk_to_q_ps = $&c2q"

* Kickback: after the rising edge at tck1 (evaluation) and the falling edge that follows (reset),
* the last time the differential input is more than 1 mV from its value at the end of that window
* (the next clock edge, or the input's next change at 2.9 ns).
meas tran tckf when v(ck0)=$&vh fall=3
let vd = v(inp) - v(inn)
let a1 = tckf - 5p
meas tran vfr find vd at=$&a1
meas tran vff find vd at=2.89n
let wr = (time gt tck1)*(time lt tckf)
let wf = (time gt tckf)*(time lt 2.89e-9)
let devr = abs(vd - vfr)*wr
let devf = abs(vd - vff)*wf
let tr_last = vecmax((devr gt 1e-3)*time)
let tf_last = vecmax((devf gt 1e-3)*time)
let ksr = 0
let ksf = 0
if tr_last > 0
  let ksr = (tr_last - tck1)*1e12
end
if tf_last > 0
  let ksf = (tf_last - tckf)*1e12
end
let kick_mv = 1000*max(vecmax(devr), vecmax(devf))
echo "kick_peak_mv = $&kick_mv"
echo "kick_settle_rise_ps = $&ksr"
echo "kick_settle_fall_ps = $&ksf"
let ks = max(ksr, ksf)
echo "kick_settle_ps = $&ks"

* Kickback residual at the next samplers' apertures. With vd = v(inp) - v(inn) at a time tau
* after sampler 0's clock edge (pin at vdd/2), r(tau) = (vd after a 1 - vd after a 0)/2 less
* the overdrive: the data-dependent part of the kick, since the source has settled to within
* 5 uV at every tau used. The decisions are edges 3 and 4 at 5 mV about the threshold (a slow
* decision), and edges 5 and 6 at 50 mV (about the eye's half-height: a fast one). The samplers
* at +250 and +500 ps integrate from about 25 ps before their clock edges to 100 ps after, so
* each figure is the largest |r| over tau = 225-350 ps or 475-600 ps, in 2.5 ps steps.
meas tran tck5 when v(ck0)=$&vh rise=5
meas tran tck6 when v(ck0)=$&vh rise=6
let kw = kw*0
let k = 0
while k < 4
  let tw = tck1
  let w0 = tck2
  let od = 0.005
  if k > 1
    let tw = tck5
    let w0 = tck6
    let od = 0.05
  end
  let tau = 225e-12 + 250e-12*(k - 2*floor(k/2))
  let n = 0
  while n < 51
    let w1 = tw + tau
    let w2 = w0 + tau
    meas tran kv1 find vd at=$&w1
    meas tran kv0 find vd at=$&w2
    let kr = abs((kv1 - kv0)/2 - od)*1000
    let kw[k] = max(kw[k], kr)
    let tau = tau + 2.5e-12
    let n = n + 1
  end
  let k = k + 1
end
let a0 = kw[0]
let a1 = kw[1]
let a2 = kw[2]
let a3 = kw[3]
let a4 = vecmax(kw)
echo "kick_res_250_5mv_mv = $&a0"
echo "kick_res_500_5mv_mv = $&a1"
echo "kick_res_250_50mv_mv = $&a2"
echo "kick_res_500_50mv_mv = $&a3"
echo "kickback_mv = $&a4"

* Sensitivity: the smallest overdrive that passes (q past vdd/2 within 400 ps both ways), on the
* grid of a 10-step bisection of log10(overdrive) between 1 uV and 50 mV (1024 steps). A larger
* overdrive decides sooner, so that is the lowest grid level that passes above one that fails, the
* bisection's answer. The first run tests the bisection's first level; each later one tests where
* the later decision would take 400 ps, on the secant through the two latest decision times (the
* first of them clock-to-q at 5 mV), and the search ends when a passing level lies one step above
* a failing one. A 5 ps maximum step read the same as 2 ps at tt and slow_cold. The run stops at
* 3.8 ns, about 190 ps after the last read at slow.
let dl  = (log10(50e-3) + 6)/1024
let jlo = 0
let jhi = 1024
let ja  = (log10(5e-3) + 6)/dl
let ma  = c2q - 400
let ua  = c2q lt 1000
let ub  = 0
let np  = 0
while jhi - jlo > 1
  let jm = floor((jlo + jhi)/2)
  if (ua*ub > 0) & (np < 6)
    if abs(mb - ma) > 0.01
      let jm = ceil(jb - mb*(jb - ja)/(mb - ma))
      let jm = min(max(jm, jlo + 1), jhi - 1)
      let np = np + 1
    end
  end
  let lm = -6 + jm*dl
  let od = 10^lm
  let x = (t0v/1000 + od)/2
  let y = (t0v/1000 - od)/2
  alter vsp pwl = [ 0 $&x 0.9e-9 $&x 0.95e-9 $&y 1.9e-9 $&y 1.95e-9 $&x 2.9e-9 $&x 2.95e-9 $&y
+ 3.9e-9 $&y 3.95e-9 $&x ]
  let x = -x
  let y = -y
  alter vsn pwl = [ 0 $&x 0.9e-9 $&x 0.95e-9 $&y 1.9e-9 $&y 1.95e-9 $&x 2.9e-9 $&x 2.95e-9 $&y
+ 3.9e-9 $&y 3.95e-9 $&x ]
  tran 5p 3.8n
  meas tran tc1 when v(ck0)=$&vh rise=3
  meas tran tc2 when v(ck0)=$&vh rise=4
  let a1 = tc1 + 400p
  let a2 = tc2 + 400p
  meas tran qs1 find v(q0) at=$&a1
  meas tran qs2 find v(q0) at=$&a2
  if (qs1 > vh) & (qs2 < vh)
    let jhi = jm
  else
    let jlo = jm
  end
  * decision times, q interpolated at vdd/2, where q starts on the other side and crosses
  meas tran qa1 find v(q0) at=$&tc1
  meas tran qa2 find v(q0) at=$&tc2
  let ix = vector(length(time))
  let s1 = (v(q0) gt vh)*(time gt tc1)
  let s2 = (v(q0) lt vh)*(time gt tc2)
  let i1 = vecmin(s1*ix + (1 - s1)*1e9)
  let i2 = vecmin(s2*ix + (1 - s2)*1e9)
  let um = (i1 lt 1e8)*(i2 lt 1e8)*(qa1 lt vh)*(qa2 gt vh)
  if um > 0
    let t1 = time[i1-1] + (vh - v(q0)[i1-1])*(time[i1] - time[i1-1])/(v(q0)[i1] - v(q0)[i1-1])
    let t2 = time[i2-1] + (vh - v(q0)[i2-1])*(time[i2] - time[i2-1])/(v(q0)[i2] - v(q0)[i2-1])
    if ub > 0
      let ja = jb
      let ma = mb
      let ua = 1
    end
    let jb = jm
    let mb = max(t1 - tc1, t2 - tc2)*1e12 - 400
    let ub = 1
  end
end
let mi = 1000*10^(-6 + jhi*dl)
echo "min_input_mv = $&mi"

* ---------------------------------------------------------------------------------------- memory
* Threshold of an evaluation after one that saw the threshold + 50 mV (decided 1) and after one
* that saw - 50 mV (decided 0), at code 0 and at +63. As in the single-sampler bench, each is the
* third of three evaluations 1 ns apart (the level, +-50 mV, the level) on a sampler fresh from
* reset, the clock falling 500 ps after each, and q is read 400 ps after the last reset.
* The four run in turn, 3 ns apart: sampler 0 after a 1 and sampler 3 after a 0 at code 0, each
* about its own threshold, then sampler 1 after a 1 and sampler 2 after a 0 at +63, about
* sampler 0's. Each hysteresis is thus the difference of two samplers' thresholds, which on an
* extracted quad includes their offsets' difference.
* Keep this order. With the +63 runs first, the one after a 0 read 1.1 mV higher at slow_cold,
* and a second run on a sampler 750 ps after its first read 3 mV low at +63
* (doc/notes/sampler-fn-cost.md). A 20 ps maximum step reads within 0.1 mV of 5 ps.
let b = 0
while b < 6
  alter vt1{$&b} dc = $&vdv
  alter vt2{$&b} dc = $&vdv
  let b = b + 1
end
alter vck0 pwl = [ 0 0 0.1e-9 0 0.13e-9 $&vdv 0.6e-9 $&vdv 0.63e-9 0 1.1e-9 0 1.13e-9 $&vdv
+ 1.6e-9 $&vdv 1.63e-9 0 2.1e-9 0 2.13e-9 $&vdv 2.6e-9 $&vdv 2.63e-9 0 ]
alter vck3 pwl = [ 0 0 3.1e-9 0 3.13e-9 $&vdv 3.6e-9 $&vdv 3.63e-9 0 4.1e-9 0 4.13e-9 $&vdv
+ 4.6e-9 $&vdv 4.63e-9 0 5.1e-9 0 5.13e-9 $&vdv 5.6e-9 $&vdv 5.63e-9 0 ]
alter vck1 pwl = [ 0 0 6.1e-9 0 6.13e-9 $&vdv 6.6e-9 $&vdv 6.63e-9 0 7.1e-9 0 7.13e-9 $&vdv
+ 7.6e-9 $&vdv 7.63e-9 0 8.1e-9 0 8.13e-9 $&vdv 8.6e-9 $&vdv 8.63e-9 0 ]
alter vck2 pwl = [ 0 0 9.1e-9 0 9.13e-9 $&vdv 9.6e-9 $&vdv 9.63e-9 0 10.1e-9 0 10.13e-9 $&vdv
+ 10.6e-9 $&vdv 10.63e-9 0 11.1e-9 0 11.13e-9 $&vdv 11.6e-9 $&vdv 11.63e-9 0 ]
* bisections over the threshold +-10 mV, 10 steps
let lo[0] = t0v/1000 - 0.01
let lo[1] = t0s3/1000 - 0.01
let lo[2] = tp63/1000 - 0.01
let lo[3] = tp63/1000 - 0.01
let hi = lo + 0.02
let hv[0] = (lo[0] + 0.06)/2
let hv[1] = (lo[1] - 0.04)/2
let hv[2] = (lo[2] + 0.06)/2
let hv[3] = (lo[3] - 0.04)/2
let k = 0
while k < 10
  let mid = (lo + hi)/2
  let a0 = mid[0]/2
  let a1 = mid[1]/2
  let a2 = mid[2]/2
  let a3 = mid[3]/2
  let a4 = hv[0]
  let a5 = hv[1]
  let a6 = hv[2]
  let a7 = hv[3]
  alter vsp pwl = [ 0 $&a0 0.9e-9 $&a0 0.95e-9 $&a4 1.9e-9 $&a4 1.95e-9 $&a0
+ 2.65e-9 $&a0 2.7e-9 $&a1 3.9e-9 $&a1 3.95e-9 $&a5 4.9e-9 $&a5 4.95e-9 $&a1
+ 5.65e-9 $&a1 5.7e-9 $&a2 6.9e-9 $&a2 6.95e-9 $&a6 7.9e-9 $&a6 7.95e-9 $&a2
+ 8.65e-9 $&a2 8.7e-9 $&a3 9.9e-9 $&a3 9.95e-9 $&a7 10.9e-9 $&a7 10.95e-9 $&a3 ]
  let a0 = -a0
  let a1 = -a1
  let a2 = -a2
  let a3 = -a3
  let a4 = -a4
  let a5 = -a5
  let a6 = -a6
  let a7 = -a7
  alter vsn pwl = [ 0 $&a0 0.9e-9 $&a0 0.95e-9 $&a4 1.9e-9 $&a4 1.95e-9 $&a0
+ 2.65e-9 $&a0 2.7e-9 $&a1 3.9e-9 $&a1 3.95e-9 $&a5 4.9e-9 $&a5 4.95e-9 $&a1
+ 5.65e-9 $&a1 5.7e-9 $&a2 6.9e-9 $&a2 6.95e-9 $&a6 7.9e-9 $&a6 7.95e-9 $&a2
+ 8.65e-9 $&a2 8.7e-9 $&a3 9.9e-9 $&a3 9.95e-9 $&a7 10.9e-9 $&a7 10.95e-9 $&a3 ]
  tran 20p 12n
  meas tran m1 find v(q0) at=3.0n
  meas tran m2 find v(q3) at=6.0n
  meas tran m3 find v(q1) at=9.0n
  let qv[0] = m1
  let qv[1] = m2
  let qv[2] = m3
  let qv[3] = v(q2)[length(v(q2))-1]
  let up = qv gt vh
  let hi = up*mid + (1 - up)*hi
  let lo = (1 - up)*mid + up*lo
  let k = k + 1
end
let mem = 1000*(lo + hi)/2
let y = mem[0]
let x = mem[1]
let hys = y - x
echo "thr_after_1_mv = $&y"
echo "thr_after_0_mv = $&x"
echo "hysteresis_mv = $&hys"
let y = mem[2]
let x = mem[3]
let hys = y - x
echo "thr_c63_after_1_mv = $&y"
echo "thr_c63_after_0_mv = $&x"
echo "hysteresis_c63_mv = $&hys"

* -------------------------------------------------------- sampler 0 alone at 1 GHz, code +63
* Clock-to-q 10 mV about its threshold (5 mV is inside its memory, hysteresis_c63_mv): the trim's
* capacitance on the core. Samplers 1 to 3 at code 0, in reset.
let b = 0
while b < 6
  alter vt1{$&b} dc = 0
  alter vt2{$&b} dc = 0
  alter vt0{$&b} dc = $&vdv
  let b = b + 1
end
alter vck1 pwl = [ 0 0 0.6e-9 0 ]
alter vck2 pwl = [ 0 0 0.6e-9 0 ]
alter vck3 pwl = [ 0 0 0.6e-9 0 ]
alter vck0 pwl = [ 0 0 0.1e-9 0 0.13e-9 $&vdv 0.6e-9 $&vdv 0.63e-9 0 1.1e-9 0 1.13e-9 $&vdv
+ 1.6e-9 $&vdv 1.63e-9 0 2.1e-9 0 2.13e-9 $&vdv 2.6e-9 $&vdv 2.63e-9 0 3.1e-9 0 3.13e-9 $&vdv
+ 3.6e-9 $&vdv 3.63e-9 0 ]
let x = (tp63 + 10)/2000
let y = (tp63 - 10)/2000
alter vsp pwl = [ 0 $&x 0.9e-9 $&x 0.95e-9 $&y 1.9e-9 $&y 1.95e-9 $&x 2.9e-9 $&x 2.95e-9 $&y
+ 3.9e-9 $&y 3.95e-9 $&x ]
let x = -x
let y = -y
alter vsn pwl = [ 0 $&x 0.9e-9 $&x 0.95e-9 $&y 1.9e-9 $&y 1.95e-9 $&x 2.9e-9 $&x 2.95e-9 $&y
+ 3.9e-9 $&y 3.95e-9 $&x ]
tran 2p 4.1n
meas tran tc1 when v(ck0)=$&vh rise=3
meas tran tc2 when v(ck0)=$&vh rise=4
let hiq = v(q0) gt vh
let tqr6 = vecmin(hiq*(time gt tc1)*time + (1 - hiq*(time gt tc1)))
let tqf6 = vecmin((1 - hiq)*(time gt tc2)*time + (1 - (1 - hiq)*(time gt tc2)))
meas tran qra find v(q0) at=$&tc1
meas tran qfa find v(q0) at=$&tc2
let d63 = max(tqr6 - tc1, tqf6 - tc2)*1e12 + 1000*(qra gt vh) + 1000*(qfa lt vh)
let d63 = min(d63, 1000)
echo "clk_to_q_c63_ps = $&d63"

* -------------------------------------------------------------------------- input capacitance
* One sampler's share: the quad's over four, all four clocks held low (reset) and high
* (evaluating), code 0, input 5 mV. With the clocks high the operating point is that of four
* latches, which can settle on the balanced point or on either decision, and the single-sampler
* bench's settled on the balanced point at slow_cold (doc/notes/sampler-fn-cost.md).
* Sparse solves these two, because with the clocks high KLU settles on another of the latches'
* states (12.089 against 12.092 fF at slow_cold).
option sparse
let b = 0
while b < 7
  alter vt0{$&b} dc = 0
  let b = b + 1
end
alter vsp pwl = [ 0 0.0025 1e-9 0.0025 ]
alter vsn pwl = [ 0 -0.0025 1e-9 -0.0025 ]
alter vck0 pwl = [ 0 0 1e-9 0 ]
ac lin 1 1e9 1e9
let clo = imag(i(vmp)/v(inp_s))/(2*pi*1e9)*1e15/4
alter vck0 pwl = [ 0 $&vdv 1e-9 $&vdv ]
alter vck1 pwl = [ 0 $&vdv 1e-9 $&vdv ]
alter vck2 pwl = [ 0 $&vdv 1e-9 $&vdv ]
alter vck3 pwl = [ 0 $&vdv 1e-9 $&vdv ]
ac lin 1 1e9 1e9
let chi = imag(i(vmp)/v(inp_s))/(2*pi*1e9)*1e15/4
let cin = max(abs(clo), abs(chi))
echo "cin_clk_low_ff = $&clo"
echo "cin_clk_high_ff = $&chi"
echo "cin_ff = $&cin"
.endc
.end
