Ocapick deser bench: div4 and four deser4 as in the lane, delivered bit order and ck250 capture margins
* ================================================================================================
* deser.sp: div4 and four deser4, bit order and ck250 capture
* ================================================================================================

* div4 and deser4 hold state on dynamic nodes (no keepers where a node is rewritten every cycle):
* with the clocks stopped those nodes have no DC path, and at slow_cold the operating point does not
* converge without one. 10 Tohm from every node to ground (0.1 pA at 1.2 V; a 2 fF node moves
* 0.03 mV in its 0.5 ns hold) gives the OP a solution and leaves the transient as it is.
.option rshunt=1e13

Vsup vdd 0 {vdd}
Vgnd vss 0 0
* div4 and the four deser4 on their own supply (the top's vddc), for their power figure
Vsupc vddc 0 {vdd}

* ---- clock sources (rise midpoints at 1.00, 1.25, 1.50, 1.75 ns, period 1 ns, 50 % duty) ----
Vc0   cs0   0 PULSE(0 {vdd} 0.985n 30p 30p 470p 1n)
Vc90  cs90  0 PULSE(0 {vdd} 1.235n 30p 30p 470p 1n)
Vc180 cs180 0 PULSE(0 {vdd} 1.485n 30p 30p 470p 1n)
Vc270 cs270 0 PULSE(0 {vdd} 1.735n 30p 30p 470p 1n)
Rc0   cs0   ci0   50
Rc90  cs90  ci90  50
Rc180 cs180 ci180 50
Rc270 cs270 ci270 50

* ---- stand-in for clkbuf: inverter pair per phase (bench only) ----
.subckt sbuf in out vdd vss
XN1 mid in  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* the sampler's clock input (estimate) and the clock wire to sampler and deser
XCs out vss cparasitic C=15f
XCw out vss cparasitic C=10f
.ends sbuf
Xb0   ci0   ck0   vdd vss sbuf
Xb90  ci90  ck90  vdd vss sbuf
Xb180 ci180 ck180 vdd vss sbuf
Xb270 ci270 ck270 vdd vss sbuf

* ---- reset: low for the first 2.3 ns, released between ck0 edges (div4 synchronises it) ----
Vrst rstb 0 PWL(0 0 2.285n 0 2.315n {vdd})

* ---- sampler stand-ins: the known pattern of each phase (42 bits, seeded, see compose lines) ----
* Bit k of a phase leaves its source 200 ps after that phase's bench edge k (1 ns + k x 1 ns +
* ph/360 x 1 ns) and passes a copy of the stand-in buffer with the same load, so it reaches d
* 200 ps after the buffered sampler edge at every corner. It holds for one period.
Vd0 sd0 0 PWL(
+ 0 0 1.185n 0 1.215n {vdd} 4.185n {vdd} 4.215n 0 6.185n 0
+ 6.215n {vdd} 10.185n {vdd} 10.215n 0 11.185n 0 11.215n {vdd} 15.185n {vdd}
+ 15.215n 0 17.185n 0 17.215n {vdd} 18.185n {vdd} 18.215n 0 19.185n 0
+ 19.215n {vdd} 23.185n {vdd} 23.215n 0 24.185n 0 24.215n {vdd} 25.185n {vdd}
+ 25.215n 0 26.185n 0 26.215n {vdd} 28.185n {vdd} 28.215n 0 29.185n 0
+ 29.215n {vdd} 31.185n {vdd} 31.215n 0 32.185n 0 32.215n {vdd} 34.185n {vdd}
+ 34.215n 0 37.185n 0 37.215n {vdd} 40.185n {vdd} 40.215n 0 41.185n 0
+ 41.215n {vdd})
Vd90 sd90 0 PWL(
+ 0 0 2.435n 0 2.465n {vdd} 4.435n {vdd} 4.465n 0 5.435n 0
+ 5.465n {vdd} 6.435n {vdd} 6.465n 0 9.435n 0 9.465n {vdd} 11.435n {vdd}
+ 11.465n 0 13.435n 0 13.465n {vdd} 14.435n {vdd} 14.465n 0 15.435n 0
+ 15.465n {vdd} 16.435n {vdd} 16.465n 0 17.435n 0 17.465n {vdd} 18.435n {vdd}
+ 18.465n 0 20.435n 0 20.465n {vdd} 22.435n {vdd} 22.465n 0 23.435n 0
+ 23.465n {vdd} 24.435n {vdd} 24.465n 0 26.435n 0 26.465n {vdd} 27.435n {vdd}
+ 27.465n 0 28.435n 0 28.465n {vdd} 29.435n {vdd} 29.465n 0 33.435n 0
+ 33.465n {vdd} 34.435n {vdd} 34.465n 0 35.435n 0 35.465n {vdd} 36.435n {vdd}
+ 36.465n 0 38.435n 0 38.465n {vdd} 42.435n {vdd} 42.465n 0)
Vd180 sd180 0 PWL(
+ 0 0 2.685n 0 2.715n {vdd} 4.685n {vdd} 4.715n 0 5.685n 0
+ 5.715n {vdd} 6.685n {vdd} 6.715n 0 7.685n 0 7.715n {vdd} 8.685n {vdd}
+ 8.715n 0 10.685n 0 10.715n {vdd} 11.685n {vdd} 11.715n 0 15.685n 0
+ 15.715n {vdd} 16.685n {vdd} 16.715n 0 18.685n 0 18.715n {vdd} 20.685n {vdd}
+ 20.715n 0 21.685n 0 21.715n {vdd} 22.685n {vdd} 22.715n 0 23.685n 0
+ 23.715n {vdd} 30.685n {vdd} 30.715n 0 31.685n 0 31.715n {vdd} 32.685n {vdd}
+ 32.715n 0 33.685n 0 33.715n {vdd} 38.685n {vdd} 38.715n 0 40.685n 0
+ 40.715n {vdd} 41.685n {vdd} 41.715n 0)
Vd270 sd270 0 PWL(
+ 0 0 4.935n 0 4.965n {vdd} 7.935n {vdd} 7.965n 0 8.935n 0
+ 8.965n {vdd} 9.935n {vdd} 9.965n 0 12.935n 0 12.965n {vdd} 13.935n {vdd}
+ 13.965n 0 14.935n 0 14.965n {vdd} 17.935n {vdd} 17.965n 0 19.935n 0
+ 19.965n {vdd} 22.935n {vdd} 22.965n 0 23.935n 0 23.965n {vdd} 25.935n {vdd}
+ 25.965n 0 28.935n 0 28.965n {vdd} 33.935n {vdd} 33.965n 0 35.935n 0
+ 35.965n {vdd} 36.935n {vdd} 36.965n 0 37.935n 0 37.965n {vdd} 38.935n {vdd}
+ 38.965n 0 39.935n 0 39.965n {vdd} 41.935n {vdd} 41.965n 0 42.935n 0
+ 42.965n {vdd})
Rd0   sd0   di0   50
Rd90  sd90  di90  50
Rd180 sd180 di180 50
Rd270 sd270 di270 50
Xbd0   di0   d0   vdd vss sbuf
Xbd90  di90  d90  vdd vss sbuf
Xbd180 di180 d180 vdd vss sbuf
Xbd270 di270 d270 vdd vss sbuf

* ---- the lane's div4 and deser4 chain ----
* The strobe hops by 500 ps or more (doc/design_review.rst, row R10): div4's ld feeds the ck0,
* ck180 and ck270 deserialisers, and the ck180 one's ldo the ck90 one. dat[4i+j] is deser i's qj,
* as rx_afe's d[4i+j].
Xdiv  ck0 rstb ck250 ld vddc vss div4
Xds0   d0   ck0   ld   dat0  dat1  dat2  dat3  ldo0   vddc vss deser4
Xds90  d90  ck90  ldo180 dat4 dat5  dat6  dat7  ldo90  vddc vss deser4
Xds180 d180 ck180 ld   dat8  dat9  dat10 dat11 ldo180 vddc vss deser4
Xds270 d270 ck270 ld   dat12 dat13 dat14 dat15 ldo270 vddc vss deser4
* the logic's input pins (estimates): 5 fF on each data bit, 10 fF at the ck250 clock root
XCl0  dat0  vss cparasitic C=5f
XCl1  dat1  vss cparasitic C=5f
XCl2  dat2  vss cparasitic C=5f
XCl3  dat3  vss cparasitic C=5f
XCl4  dat4  vss cparasitic C=5f
XCl5  dat5  vss cparasitic C=5f
XCl6  dat6  vss cparasitic C=5f
XCl7  dat7  vss cparasitic C=5f
XCl8  dat8  vss cparasitic C=5f
XCl9  dat9  vss cparasitic C=5f
XCl10 dat10 vss cparasitic C=5f
XCl11 dat11 vss cparasitic C=5f
XCl12 dat12 vss cparasitic C=5f
XCl13 dat13 vss cparasitic C=5f
XCl14 dat14 vss cparasitic C=5f
XCl15 dat15 vss cparasitic C=5f
XCk   ck250 vss cparasitic C=10f

.control
set num_threads=1
tran 5p 42n 0 10p

* ---- the patterns the sources carry (index k = sampler edge k) ----
compose s0 values 1 1 1 0 0 1 1 1 1 0 1 1 1 1 0 0 1 0 1 1 1 1 0 1 0 1 1 0 1 1 0 1 1 0 0 0 1 1 1 0 1 1
compose s90 values 0 1 1 0 1 0 0 0 1 1 0 0 1 0 1 0 1 0 0 1 1 0 1 0 0 1 0 1 0 0 0 0 1 0 1 0 0 1 1 1 1 0
compose s180 values 0 1 1 0 1 0 1 0 0 1 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1 1 1 1 0 1 0 1 1 1 1 1 0 0 1 0 0
compose s270 values 0 0 0 1 1 1 0 1 0 0 0 1 0 1 1 1 0 0 1 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0 1 0 1 0 1 1 0 1

* ---- ck250 capture edges: 8 words from the first rising edge after 7 ns (the first full word;
* edges before it come from the reset, whose dynamic nodes start from no set state) ----
let vh = v(vdd)[0] / 2
let nw = 8
let tc = vector(nw)
let kc = vector(nw)
let w = 0
while w < nw
  let rr = w + 1
  meas tran tcx when v(ck250)=$&vh rise=$&rr from=7n
  let tc[w] = tcx
* index of the last ck0 sampler edge at or before the capture
  let kc[w] = floor((tcx - 1e-9) / 1e-9 + 1e-6)
  let w = w + 1
end

* first rising edge of each buffered phase (the deser's ck pin), and first falling edge of ck0
meas tran te0 when v(ck0)=$&vh rise=1
meas tran te90 when v(ck90)=$&vh rise=1
meas tran te180 when v(ck180)=$&vh rise=1
meas tran te270 when v(ck270)=$&vh rise=1
meas tran tf0 when v(ck0)=$&vh fall=1
meas tran tf90 when v(ck90)=$&vh fall=1
meas tran tf180 when v(ck180)=$&vh fall=1
meas tran tf270 when v(ck270)=$&vh fall=1
let tcq = 0

* ---- per bit: value at each capture, which sample it holds, and its margins ----
let rp = vector(16)
let nm = vector(16)
let su = vector(nw) + 1
let ho = vector(nw) + 1
* the same margins with the logic's clock-tree delay (0.6 ns) after each capture edge
let tree = 0.6e-9
let su2 = vector(nw) + 1
let ho2 = vector(nw) + 1
let n = length(time)
let tnext = time[1,n-1]
let tprev = time[0,n-2]
let p = 0
while p < 16
  let i = floor(p / 4)
  set pp = "$&p"
  if i = 0
    let seq = s0
    let te = te0
    let tf = tf0
  end
  if i = 1
    let seq = s90
    let te = te90
    let tf = tf90
  end
  if i = 2
    let seq = s180
    let te = te180
    let tf = tf180
  end
  if i = 3
    let seq = s270
    let te = te270
    let tf = tf270
  end
  let qv = vector(nw)
  let w = 0
  while w < nw
    let tw = tc[w]
    meas tran qx find v(dat$pp) at=$&tw
    let qv[w] = qx gt vh
    let w = w + 1
  end
* candidate offsets r (sample index - kc) from -8 to -1: count the words that agree
  let r = -8
  let nm[p] = 0
  while r < 0
    let agree = 0
    let w = 0
    while w < nw
      let idx = kc[w] + r
      let sv = seq[idx]
      if sv = qv[w]
        let agree = agree + 1
      end
      let w = w + 1
    end
    if agree = nw
      let nm[p] = nm[p] + 1
      let rp[p] = r
    end
    let r = r + 1
  end
* margins: the last change before each capture (setup) and the first after it (hold), within 4 ns
  let b = v(dat$pp) gt vh
  let tr = abs(b[1,n-1] - b[0,n-2])
* clock-to-q: each change, measured from the latest falling edge of its own ck pin (1 ns period):
* the output latches open on the falling edge before the load edge
  let dl = (tnext - tf) - 1e-9 * floor((tnext - tf) / 1e-9)
  let tq1 = vecmax(tr * dl * (tnext gt tf))
  if tq1 > tcq
    let tcq = tq1
  end
  let w = 0
  while w < nw
    let tw = tc[w]
    let ms = tr * (tnext lt tw) * (tnext gt (tw - 4e-9))
    let mh = tr * (tprev gt tw) * (tprev lt (tw + 4e-9))
    let s1 = vecmin(ms * (tw - tnext) + (1 - ms))
    let h1 = vecmin(mh * (tprev - tw) + (1 - mh))
    if s1 < su[w]
      let su[w] = s1
    end
    if h1 < ho[w]
      let ho[w] = h1
    end
    let tw = tc[w] + tree
    let ms = tr * (tnext lt tw) * (tnext gt (tw - 4e-9))
    let mh = tr * (tprev gt tw) * (tprev lt (tw + 4e-9))
    let s1 = vecmin(ms * (tw - tnext) + (1 - ms))
    let h1 = vecmin(mh * (tprev - tw) + (1 - mh))
    if s1 < su2[w]
      let su2[w] = s1
    end
    if h1 < ho2[w]
      let ho2[w] = h1
    end
    let w = w + 1
  end
  let p = p + 1
end

* ---- the order: time slot of each bit relative to the word's oldest sample ----
* phase i of deser i is sampled i/4 ns after ck0; slot = 4 (r - rmin) + i, 250 ps a slot,
* counted from the word's oldest sample
let rmin = vecmin(rp)
let rrel = rp - rmin
let ph = vector(16)
let p = 0
while p < 16
  let ph[p] = floor(p / 4)
  let p = p + 1
end
let slot = 4 * rrel + ph
let slot = slot - vecmin(slot)
* expected: deser0 and deser90 hold s[k+1..k+4], deser180 and deser270 s[k..k+3], q0 oldest
compose rexp values 1 2 3 4 1 2 3 4 0 1 2 3 0 1 2 3
let ok = 1
let p = 0
while p < 16
  if nm[p] <> 1
    let ok = 0
  end
  if rrel[p] <> rexp[p]
    let ok = 0
  end
  let p = p + 1
end
* order_code: one digit a bit, d[15] first, each the ck0 cycle (0..4) of its sample within the word
let code = 0
let p = 15
while p >= 0
  let code = code * 10 + rrel[p]
  let p = p - 1
end
echo "bit order in each ck250 word, oldest first (k = the word's first ck0 cycle):"
let t = 0
while t < 16
  let p = 0
  while p < 16
    if slot[p] = t
      let phd = 90 * ph[p]
      let rk = rrel[p]
      let nmp = nm[p]
      echo "  slot $&t: d[$&p] holds s$&phd (k+$&rk), $&nmp matching offset"
    end
    let p = p + 1
  end
  let t = t + 1
end
* ---- clock-to-output of the strobes and of ck250 (worst over the run), and ck250's duty ----
let b = v(ld) gt vh
let tr = abs(b[1,n-1] - b[0,n-2])
let dl = (tnext - te0) - 1e-9 * floor((tnext - te0) / 1e-9)
let tcq_ld_ns = vecmax(tr * dl) * 1e9
let b = v(ldo180) gt vh
let tr = abs(b[1,n-1] - b[0,n-2])
let dl = (tnext - te180) - 1e-9 * floor((tnext - te180) / 1e-9)
let tcq_ldo_ns = vecmax(tr * dl) * 1e9
let b = v(ck250) gt vh
let tr = abs(b[1,n-1] - b[0,n-2])
let dl = (tnext - te0) - 1e-9 * floor((tnext - te0) / 1e-9)
let tcq_ck250_ns = vecmax(tr * dl) * 1e9
let t0 = tc[0]
let t1 = tc[1]
meas tran tfk when v(ck250)=$&vh fall=1 from=$&t0
let ck250_duty = (tfk - t0) / (t1 - t0)
let tcq_q_ns = tcq * 1e9
* power of div4 and the deser4s over the 8 captured words (32 ns)
let t7 = tc[7]
meas tran iavg avg i(vsupc) from=$&t0 to=$&t7
let power_mw = -iavg * v(vdd)[0] * 1e3
let setup_ns = vecmin(su) * 1e9
let hold_ns = vecmin(ho) * 1e9
let window_ns = vecmin(su + ho) * 1e9
let setup_tree_ns = vecmin(su2) * 1e9
let hold_tree_ns = vecmin(ho2) * 1e9
let capture_margin_ns = setup_ns
if hold_ns < capture_margin_ns
  let capture_margin_ns = hold_ns
end
if setup_tree_ns < capture_margin_ns
  let capture_margin_ns = setup_tree_ns
end
if hold_tree_ns < capture_margin_ns
  let capture_margin_ns = hold_tree_ns
end
let order_ok = ok
let order_code = code
set numdgt=16
print order_ok order_code
set numdgt=4
print setup_ns hold_ns window_ns
print setup_tree_ns hold_tree_ns capture_margin_ns
print tcq_q_ns tcq_ld_ns tcq_ldo_ns tcq_ck250_ns ck250_duty power_mw
.endc
.end
