Ocapick sampler bench: trim thresholds, clock-to-q, sensitivity, input capacitance, kickback
* ================================================================================================
* sampler_fn.sp: one sampler's trim, timing and input figures
* ================================================================================================
.param vid=0 va=0 vb=0 ckl=0 ckh=1 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
Vsup vdd 0 {vdd}
Vgnd vss 0 0
* CTLE-like source: va until 1.3 ns, then vb and va by turns each ns, changing in the middle of the clock's low
* (reset) phase so that each evaluation sees a settled input (vid = va = vb for a DC input)
Vsp sp 0 DC {0.8+vid/2} PULSE({0.8+va/2} {0.8+vb/2} 1.3n 50p 50p 950p 2n) AC 0.5
Vsn sn 0 DC {0.8-vid/2} PULSE({0.8-va/2} {0.8-vb/2} 1.3n 50p 50p 950p 2n) AC -0.5
* the CTLE's load resistance and output node, each leg
Rsp sp inp 500
Rsn sn inn 500
xcp inp vss cparasitic C=50f
xcn inn vss cparasitic C=50f
* zero-volt probes into the sampler pins (for the input admittance)
Vmp inp inp_s 0
Vmn inn inn_s 0
* clock: 50 ohm, 30 ps edges, 1 GHz; ckl/ckh hold it at DC for the input-capacitance runs
Vck ckb 0 PULSE({ckl*vdd} {ckh*vdd} 0.5n 30p 30p 470p 1n)
Rck ckb ckin 50
xcb ckin clk vdd vss clkbuf
* deserialiser's clock pin and wire (estimate, as in rx_afe)
xck clk vss cparasitic C=20f
* trim code
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}
Vt6 t6 0 {b6*vdd}
xdut inp_s inn_s clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss sampler
* output loads
xcq q vss cparasitic C=10f
xcqb qb vss cparasitic C=10f

.control
set num_threads=1
* vectors that live across analyses are made here, before the first one (the const plot)
let c = 0
let s = 0
let bb = 0
let bit = 0
let lo = 0
let hi = 0
let mid = 0
let k = 0
let qq = 0
let vh = 0
let tcur = 0
let ci = 0
let t0v = 0
let tp1 = 0
let tm1 = 0
let tp31 = 0
let tp32 = 0
let tp63 = 0
let tm63 = 0
let x = 0
let y = 0
let llo = 0
let lhi = 0
let lm = 0
let od = 0
let a1 = 0
let a2 = 0
let c2q = 0
let ks = 0
let j = 0
let m = 0
let clo = 0
let chi = 0
* --- thresholds: for each code, a bisection of the DC input; q read after the second evaluation ---
foreach code 0 1 -1 31 32 63 -63
  let c = $code
  let s = 0
  if c < 0
    let s = 1
    let c = -c
  end
  let bb = 0
  while bb < 6
    let bit = c - 2*floor(c/2)
    let c = floor(c/2)
    alterparam b{$&bb} = $&bit
    let bb = bb + 1
  end
  alterparam b6 = $&s
  let lo = -0.4
  let hi = 0.4
  let k = 0
  while k < 13
    let mid = (lo + hi)/2
    alterparam vid = $&mid
    alterparam va = $&mid
    alterparam vb = $&mid
    reset
    tran 5p 2.4n
    let qq = v(q)[length(v(q))-1]
    let vh = v(vdd)[0]/2
    if qq > vh
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let tcur = 1000*(lo + hi)/2
  if ci = 0
    let t0v = tcur
  end
  if ci = 1
    let tp1 = tcur
  end
  if ci = 2
    let tm1 = tcur
  end
  if ci = 3
    let tp31 = tcur
  end
  if ci = 4
    let tp32 = tcur
  end
  if ci = 5
    let tp63 = tcur
  end
  if ci = 6
    let tm63 = tcur
  end
  let ci = ci + 1
end
echo "thr_c0_mv = $&t0v"
echo "thr_cp1_mv = $&tp1"
echo "thr_cm1_mv = $&tm1"
echo "thr_cp31_mv = $&tp31"
echo "thr_cp32_mv = $&tp32"
echo "thr_cp63_mv = $&tp63"
echo "thr_cm63_mv = $&tm63"
* trim steps: near zero (the trim loop's), averaged, and at the largest carry (> 0: monotonic)
let lsb = (tp1 - tm1)/2
let lsba = (tp63 - tm63)/126
let carry = tp32 - tp31
let rpos = tp63 - t0v
let rneg = tm63 - t0v
echo "lsb_mv = $&lsb"
echo "lsb_avg_mv = $&lsba"
echo "carry_step_mv = $&carry"
echo "range_pos_mv = $&rpos"
echo "range_neg_mv = $&rneg"

* --- clock-to-q at 5 mV overdrive, code 0: q rises at the eval near 2.55 ns, falls near 3.55 ns ---
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam b6 = 0
let x = (t0v + 5)/1000
let y = (t0v - 5)/1000
alterparam vid = $&x
alterparam va = $&x
alterparam vb = $&y
reset
tran 1p 4.5n
let vh = v(vdd)[0]/2
meas tran tck1 when v(clk)=$&vh rise=3
meas tran tck2 when v(clk)=$&vh rise=4
* first time after each clock edge that q is past vdd/2 (no meas, so a missing transition cannot
* void the run: it reads as 1000 ps, the end of the window)
let hiq = v(q) gt vh
let tqr = vecmin(hiq*(time gt tck1)*time + (1 - hiq*(time gt tck1)))
let tqf = vecmin((1 - hiq)*(time gt tck2)*time + (1 - (1 - hiq)*(time gt tck2)))
meas tran qa find v(q) at=$&tck1
meas tran qb2 find v(q) at=$&tck2
let dr = min((tqr - tck1)*1e12, 1000) + 1000*(qa gt vh)
let df = min((tqf - tck2)*1e12, 1000) + 1000*(qb2 lt vh)
let dr = min(dr, 1000)
let df = min(df, 1000)
let c2q = max(dr, df)
echo "clk_to_q_rise_ps = $&dr"
echo "clk_to_q_fall_ps = $&df"
echo "clk_to_q_ps = $&c2q"
* kickback: after the rising edge at tck1 (evaluation) and the falling edge that follows (reset),
* the last time the differential input is more than 1 mV from its value at the end of that window
* (the next clock edge, or the input's next change at 3.3 ns)
meas tran tckf when v(clk)=$&vh fall=3
let vd = v(inp) - v(inn)
let a1 = tckf - 5p
meas tran vfr find vd at=$&a1
meas tran vff find vd at=3.29n
let wr = (time gt tck1)*(time lt tckf)
let wf = (time gt tckf)*(time lt 3.29e-9)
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

* --- sensitivity: bisection of log10(overdrive) between 1 uV and 50 mV; pass = q at vdd/2 within 400 ps both ways ---
let llo = -6
let lhi = log10(50e-3)
let k = 0
while k < 10
  let lm = (llo + lhi)/2
  let od = 10^lm
  let x = t0v/1000 + od
  let y = t0v/1000 - od
  alterparam vid = $&x
  alterparam va = $&x
  alterparam vb = $&y
  reset
  tran 2p 4.5n
  let vh = v(vdd)[0]/2
  meas tran tc1 when v(clk)=$&vh rise=3
  meas tran tc2 when v(clk)=$&vh rise=4
  let a1 = tc1 + 400p
  let a2 = tc2 + 400p
  meas tran q1 find v(q) at=$&a1
  meas tran q2 find v(q) at=$&a2
  if (q1 > vh) & (q2 < vh)
    let lhi = lm
  else
    let llo = lm
  end
  let k = k + 1
end
let mi = 1000*10^lhi
echo "min_input_mv = $&mi"

* --- memory: threshold of the evaluation near 2.6 ns when the one before (1.6 ns) saw the
* threshold + 50 mV (decided 1) and - 50 mV (decided 0), at code 0 and at code +63;
* hysteresis = threshold after a 1 less threshold after a 0 ---
let m = 0
while m < 2
  let bit = m
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit
  alterparam b4 = $&bit
  alterparam b5 = $&bit
  alterparam b6 = 0
  let tcur = (1 - m)*t0v + m*tp63
  let j = 0
  while j < 2
    let lo = tcur/1000 - 0.01
    let hi = tcur/1000 + 0.01
    let k = 0
    while k < 10
      let mid = (lo + hi)/2
      let x = tcur/1000 + 0.05*(1 - 2*j)
      alterparam vid = $&mid
      alterparam va = $&mid
      alterparam vb = $&x
      reset
      tran 5p 3.5n
      let qq = v(q)[length(v(q))-1]
      let vh = v(vdd)[0]/2
      if qq > vh
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    if j = 0
      let y = 1000*(lo + hi)/2
    else
      let x = 1000*(lo + hi)/2
    end
    let j = j + 1
  end
  let hys = y - x
  if m = 0
    echo "thr_after_1_mv = $&y"
    echo "thr_after_0_mv = $&x"
    echo "hysteresis_mv = $&hys"
  else
    echo "thr_c63_after_1_mv = $&y"
    echo "thr_c63_after_0_mv = $&x"
    echo "hysteresis_c63_mv = $&hys"
  end
  let m = m + 1
end

* --- clock-to-q at code +63, 10 mV about its threshold (5 mV is inside its memory, hysteresis_c63_mv):
* the trim's capacitance on the core ---
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 1
alterparam b6 = 0
let x = (tp63 + 10)/1000
let y = (tp63 - 10)/1000
alterparam vid = $&x
alterparam va = $&x
alterparam vb = $&y
reset
tran 2p 4.5n
let vh = v(vdd)[0]/2
meas tran tc1 when v(clk)=$&vh rise=3
meas tran tc2 when v(clk)=$&vh rise=4
let hiq = v(q) gt vh
let tqr6 = vecmin(hiq*(time gt tc1)*time + (1 - hiq*(time gt tc1)))
let tqf6 = vecmin((1 - hiq)*(time gt tc2)*time + (1 - (1 - hiq)*(time gt tc2)))
meas tran qa find v(q) at=$&tc1
meas tran qb2 find v(q) at=$&tc2
let d63 = max(tqr6 - tc1, tqf6 - tc2)*1e12 + 1000*(qa gt vh) + 1000*(qb2 lt vh)
let d63 = min(d63, 1000)
echo "clk_to_q_c63_ps = $&d63"

* --- input capacitance: clock held low (reset) and high (evaluating), code 0, input 5 mV ---
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam vid = 0.005
alterparam ckl = 0
alterparam ckh = 0
reset
ac lin 1 1e9 1e9
let clo = imag(i(vmp)/v(inp_s))/(2*pi*1e9)*1e15
alterparam ckl = 1
alterparam ckh = 1
reset
ac lin 1 1e9 1e9
let chi = imag(i(vmp)/v(inp_s))/(2*pi*1e9)*1e15
let cin = max(abs(clo), abs(chi))
echo "cin_clk_low_ff = $&clo"
echo "cin_clk_high_ff = $&chi"
echo "cin_ff = $&cin"
.endc
.end
