Ocapick sampler quad bench: clock to q of the four samplers at 5 mV overdrive
* ================================================================================================
* sampler_quad.sp: the drawn quad's clock to q and regeneration
* ================================================================================================
.include ../build/netlist/clkbuf.spice
.param x0=0 x1=0 x2=0 x3=0 va=0 vb=0 shift=0 space=250p width=470p period=1n

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* CTLE-like source, 500 ohm into the node as in sampler_fn.sp. The PWL part holds x0 to x3 in
* turn, stepping 300 ps after each of the threshold runs' clocks; the pulse part adds va until
* 1.3 ns plus shift, then vb and va by turns each ns, changing in the middle of the measured
* sampler's reset phase.
Vsp1 sp1 0 PWL(0 {0.8+x0/2} 0.79n {0.8+x0/2} 0.81n {0.8+x1/2} 1.29n {0.8+x1/2} 1.31n {0.8+x2/2}
+ 1.79n {0.8+x2/2} 1.81n {0.8+x3/2})
Vsp2 sp sp1 PULSE({va/2} {vb/2} {1.3e-9+shift} 50p 50p 950p 2n)
Vsn1 sn1 0 PWL(0 {0.8-x0/2} 0.79n {0.8-x0/2} 0.81n {0.8-x1/2} 1.29n {0.8-x1/2} 1.31n {0.8-x2/2}
+ 1.79n {0.8-x2/2} 1.81n {0.8-x3/2})
Vsn2 sn sn1 PULSE({-va/2} {-vb/2} {1.3e-9+shift} 50p 50p 950p 2n)
Rsp sp inp 500
Rsn sn inn 500
xcp inp vss cparasitic C=50f
xcn inn vss cparasitic C=50f

* Clocks through the project's clock buffer: quadrature at 1 GHz, or for the thresholds each
* rising once, 500 ps after the one before, and staying high, so that no reset edge kicks the
* shared input. Each phase's load past the quad is that of rx_afe: 25 fF of wire, and the deser4
* clock pin and div4 (held in reset on k90-k270) as 15 fF, their charge-equivalent at the clock's
* vdd/2 crossing (doc/notes/sampler-bench-clock-load.md).
Vc0 cs0 0 PULSE(0 {vdd} 0.5n 30p 30p {width} {period})
Vc1 cs1 0 PULSE(0 {vdd} {0.5n+space} 30p 30p {width} {period})
Vc2 cs2 0 PULSE(0 {vdd} {0.5n+2*space} 30p 30p {width} {period})
Vc3 cs3 0 PULSE(0 {vdd} {0.5n+3*space} 30p 30p {width} {period})
Rc0 cs0 ci0 50
Rc1 cs1 ci1 50
Rc2 cs2 ci2 50
Rc3 cs3 ci3 50
xb0 ci0 ck0   vdd vss clkbuf
xb1 ci1 ck90  vdd vss clkbuf
xb2 ci2 ck180 vdd vss clkbuf
xb3 ci3 ck270 vdd vss clkbuf
xw0 ck0   vss cparasitic C=25f
cw0 ck0   vss 15f
xw1 ck90  vss cparasitic C=25f
cw1 ck90  vss 15f
xw2 ck180 vss cparasitic C=25f
cw2 ck180 vss 15f
xw3 ck270 vss cparasitic C=25f
cw3 ck270 vss 15f

* the quad, trim code 0 on every sampler
xdut inp inn ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss sampler_quad

* Each output drives a deserialiser's data input as in deser4: two minimum inverters ahead of the
* first flop, and 10 fF for about 60 um of M2 to it (as rx_afe). In rx_afe qb ends at the quad;
* here it carries the same load as q, so that the latch stays balanced and both edges are timed.
.subckt dload d vdd vss
XMbn b d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbp b d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin i b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip i b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xw d vss cparasitic C=10f
.ends dload
xl0 q0  vdd vss dload
xl1 q1  vdd vss dload
xl2 q2  vdd vss dload
xl3 q3  vdd vss dload
xm0 qb0 vdd vss dload
xm1 qb1 vdd vss dload
xm2 qb2 vdd vss dload
xm3 qb3 vdd vss dload

.control
set num_threads=1
* vectors that live across analyses are made here, before the first one (the const plot)
let k = 0
let t = 0
let vh = 0
let sh = 0
let tend = 0
let thr = 0
let dr = 0
let df = 0
let c2q = 0
let worst = 0
let tau = 0
let taur = 0
let tauf = 0
let tworst = 0
let ok = 0
let allok = 1
foreach n 0 1 2 3
  let lo$n = -0.0064
  let hi$n = 0.0064
  let m$n = 0
  let thr$n = 0
end

* --- thresholds at code 0: four bisections at once, each sampler deciding once at its own
* level, q read 1.2 ns after the last clock; six halvings of 12.8 mV leave 0.2 mV ---
alterparam space = 500p
alterparam width = 100n
alterparam period = 200n
while k < 6
  foreach n 0 1 2 3
    let m$n = (lo$n + hi$n)/2
    let t = m$n
    alterparam x$n = $&t
  end
  reset
  tran 20p 3.2n
  let vh = v(vdd)[0]/2
  foreach n 0 1 2 3
    let t = v(q$n)[length(v(q$n))-1]
    if t > vh
      let hi$n = m$n
    else
      let lo$n = m$n
    end
  end
  let k = k + 1
end
foreach n 0 1 2 3
  let thr$n = 1000*(lo$n + hi$n)/2
  let t = thr$n
  echo "thr{$n}_mv = $&t"
end

* --- clock to q of each sampler, the four clocked in quadrature: 5 mV below its threshold at its
* second rising edge (q falls), 5 mV above at its third (q rises), each after a decision of the
* other sign ---
alterparam space = 250p
alterparam width = 470p
alterparam period = 1n
alterparam va = 0.005
alterparam vb = -0.005
foreach n 0 1 2 3
  let thr = thr$n/1000
  alterparam x0 = $&thr
  alterparam x1 = $&thr
  alterparam x2 = $&thr
  alterparam x3 = $&thr
  let sh = 250e-12*$n
  alterparam shift = $&sh
  let tend = 3.5e-9 + sh
  reset
  tran 5p $&tend
  let vh = v(vdd)[0]/2
  if $n = 0
    meas tran tckf when v(ck0)=$&vh rise=2
    meas tran tckr when v(ck0)=$&vh rise=3
  end
  if $n = 1
    meas tran tckf when v(ck90)=$&vh rise=2
    meas tran tckr when v(ck90)=$&vh rise=3
  end
  if $n = 2
    meas tran tckf when v(ck180)=$&vh rise=2
    meas tran tckr when v(ck180)=$&vh rise=3
  end
  if $n = 3
    meas tran tckf when v(ck270)=$&vh rise=2
    meas tran tckr when v(ck270)=$&vh rise=3
  end
  if $n = 0
    meas tran tfr when v(ck0)=$&vh fall=3
    meas tran tff when v(ck0)=$&vh fall=2
  end
  if $n = 1
    meas tran tfr when v(ck90)=$&vh fall=3
    meas tran tff when v(ck90)=$&vh fall=2
  end
  if $n = 2
    meas tran tfr when v(ck180)=$&vh fall=3
    meas tran tff when v(ck180)=$&vh fall=2
  end
  if $n = 3
    meas tran tfr when v(ck270)=$&vh fall=3
    meas tran tff when v(ck270)=$&vh fall=2
  end
  * regeneration: rp and rn part from 20 to 200 mV within the edge's high phase, on an exponential
  * tau = (t200 - t20) / ln 10; a pair that never parts reads 1000 ps
  let dd = abs(v(xdut.rp$n) - v(xdut.rn$n))
  let wr = (time gt tckr)*(time lt tfr)
  let wf = (time gt tckf)*(time lt tff)
  let a = vecmin((dd gt 0.02)*wr*time + (1 - (dd gt 0.02)*wr))
  let b = vecmin((dd gt 0.2)*wr*time + (1 - (dd gt 0.2)*wr))
  let taur = min((b - a)*1e12/ln(10), 1000)
  let a = vecmin((dd gt 0.02)*wf*time + (1 - (dd gt 0.02)*wf))
  let b = vecmin((dd gt 0.2)*wf*time + (1 - (dd gt 0.2)*wf))
  let tauf = min((b - a)*1e12/ln(10), 1000)
  let tau = max(taur, tauf)
  echo "tau{$n}_rise_ps = $&taur"
  echo "tau{$n}_fall_ps = $&tauf"
  echo "tau{$n}_ps = $&tau"
  let tworst = max(tworst, tau)
  * first time after each edge that q is past vdd/2 (no meas, so that a missing transition cannot
  * void the run: it reads as 1000 ps, the end of the window)
  let hiq = v(q$n) gt vh
  let tqr = vecmin(hiq*(time gt tckr)*time + (1 - hiq*(time gt tckr)))
  let tqf = vecmin((1 - hiq)*(time gt tckf)*time + (1 - (1 - hiq)*(time gt tckf)))
  meas tran qr find v(q$n) at=$&tckr
  meas tran qf find v(q$n) at=$&tckf
  let dr = min((tqr - tckr)*1e12, 1000) + 1000*(qr gt vh)
  let df = min((tqf - tckf)*1e12, 1000) + 1000*(qf lt vh)
  let dr = min(dr, 1000)
  let df = min(df, 1000)
  let c2q = max(dr, df)
  echo "clk_to_q{$n}_rise_ps = $&dr"
  echo "clk_to_q{$n}_fall_ps = $&df"
  echo "clk_to_q{$n}_ps = $&c2q"
  let worst = max(worst, c2q)
  * 1 when q has switched on both edges before the clock's falling edge that resets the sampler
  let ok = (tqr lt tfr)*(tqf lt tff)*(dr lt 1000)*(df lt 1000)
  echo "decided{$n} = $&ok"
  let allok = allok*ok
end
echo "clk_to_q_ps = $&worst"
echo "tau_ps = $&tworst"
echo "decided = $&allok"
.endc
.end
