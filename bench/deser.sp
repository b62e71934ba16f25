Ocapick deser bench: div4 and four deser4 on the clock buffers, q swept over the quad's clock to q
* ================================================================================================
* deser.sp: deserialiser timing through the clock buffers, bit order, ck250 window
* ================================================================================================

* div4 and deser4 hold state on dynamic nodes (no keepers where a node is rewritten every cycle):
* with the clocks stopped those nodes have no DC path, and at slow_cold the operating point does not
* converge without one. The runs now start from zero (below); 10 Tohm from every node to ground
* (0.1 pA at 1.2 V; a 2 fF node moves 0.03 mV in its 0.5 ns hold) is kept, so that an operating
* point can still be found, and it leaves the transient as it is.
.option rshunt=1e13

* KLU in place of the default sparse solver: the same steps and iterations, 10 % less CPU time
.option klu

* Each run starts from zero (uic) with the supplies ramped in 50 ps, before the first clock edge at
* 1 ns: the operating point took 18 of the 44 CPU s of a short run at tt (gmin stepping).
Vsup  vdd  0 PWL(0 0 50p {vdd})
Vgnd  vss  0 0
* div4 and the four deser4 on their own supply, for their power figure; the clock buffers on vddk
Vsupc vddc 0 PWL(0 0 50p {vdd})
Vsupk vddk 0 PWL(0 0 50p {vdd})

* ================================================================================================
* Clocks: bench phases, clock buffers and the loads rx_afe puts on k0-k270
* ================================================================================================
* rise midpoints at 1.00, 1.25, 1.50, 1.75 ns, period 1 ns, 50 % duty, 50 ohm
Vc0   cs0   0 PULSE(0 {vdd} 0.985n 30p 30p 470p 1n)
Vc90  cs90  0 PULSE(0 {vdd} 1.235n 30p 30p 470p 1n)
Vc180 cs180 0 PULSE(0 {vdd} 1.485n 30p 30p 470p 1n)
Vc270 cs270 0 PULSE(0 {vdd} 1.735n 30p 30p 470p 1n)
Rc0   cs0   ck0   50
Rc90  cs90  ck90  50
Rc180 cs180 ck180 50
Rc270 cs270 ck270 50

* clock buffers, as rx_afe's xcb0-xcb270
xcb0   ck0   k0   vddk vss clkbuf
xcb90  ck90  k90  vddk vss clkbuf
xcb180 ck180 k180 vddk vss clkbuf
xcb270 ck270 k270 vddk vss clkbuf

* k90-k270 each drive a div4 held in reset as a dummy, as rx_afe's xdm90-xdm270; on vddk, so that
* power_mw stays the figure of div4 and the four deser4
xdm90  k90  vss dmck250_90  dmld90  vddk vss div4
xdm180 k180 vss dmck250_180 dmld180 vddk vss div4
xdm270 k270 vss dmck250_270 dmld270 vddk vss div4

* clock wires to the quad and the deserialisers, as rx_afe's xcwk0-xcwk270
xcwk0   k0   vss cparasitic C=25f
xcwk90  k90  vss cparasitic C=25f
xcwk180 k180 vss cparasitic C=25f
xcwk270 k270 vss cparasitic C=25f

* The quad's clock pin, an estimate in place of the extraction (which would double the run time):
* the charge the extracted compact quad's clock pins draw on a rising edge, driven as in
* bench/clkbuf.sp, reads 46.5-47.6, 46.5-47.1, 46.8-48.2 and 46.1-46.7 fF x vdd over the four
* phases at tt, slow, fast and slow_cold; the largest, rounded up, at every corner, so the edge at
* the deserialiser's clock pin is never faster than in the lane.
Cqk0   k0   vss 50f
Cqk90  k90  vss 50f
Cqk180 k180 vss 50f
Cqk270 k270 vss 50f

* ================================================================================================
* Sampler outputs: q driven as the quad's output stage drives it
* ================================================================================================
* Each q is a copy of the sampler's output stage (cells/sampler.sch) from sp and sn on: their
* inverters, spb and snb, the separate pull-up and pull-down drivers of q and qb, the weak keeper,
* and the extraction's wiring on each of these nets (sampler 0 of the compact quad). gp stands for
* rp and gn for the complement of rn; each pulses for 240 ps at each change of the phase's pattern,
* timed so that q crosses vdd/2 at its set arrival after the buffered clock edge at the
* deserialiser's pin.
.subckt qstage gp gn q vdd vss
Ern  rn  vss vdd gn 1
* sp and sn inverters: as the sampler's, 3.0/0.6 um
XMI1 sp  gp  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2 m=1 as=1.02p  ad=0.51p  ps=7.36u pd=0.68u
XMI2 sp  gp  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI3 sn  rn  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2 m=1 as=1.02p  ad=0.51p  ps=7.36u pd=0.68u
XMI4 sn  rn  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* spb and snb inverters: as the sampler's, 0.6/2.4 um
XMJ1 spb sp  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJ2 spb sp  vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1 as=0.816p ad=0.408p ps=6.16u pd=0.68u
XMJ3 snb sn  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJ4 snb sn  vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1 as=0.816p ad=0.408p ps=6.16u pd=0.68u
* q and qb drivers: as the sampler's, 4.0/1.6 um
XMQP  q  spb vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 m=1 as=1.36p  ad=0.68p  ps=9.36u pd=0.68u
XMQN  q  sn  vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMQBP qb snb vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 m=1 as=1.36p  ad=0.68p  ps=9.36u pd=0.68u
XMQBN qb sp  vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* keeper: as the sampler's, 0.15/0.5 um
XMK1 q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2 q  qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3 qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4 qb q  vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the extraction's wiring on sampler 0's output stage
xcsp  sp  vss cparasitic C=5.56f
xcsn  sn  vss cparasitic C=5.74f
xcspb spb vss cparasitic C=3.72f
xcsnb snb vss cparasitic C=3.54f
xcq   q   vss cparasitic C=8.67f
xcqb  qb  vss cparasitic C=9.04f
.ends qstage

xqs0   gp0   gn0   s0   vddk vss qstage
xqs90  gp90  gn90  s90  vddk vss qstage
xqs180 gp180 gn180 s180 vddk vss qstage
xqs270 gp270 gn270 s270 vddk vss qstage
* the quad's outputs to the deserialisers, as rx_afe's xcws0-xcws270
xcws0   s0   vss cparasitic C=10f
xcws90  s90  vss cparasitic C=10f
xcws180 s180 vss cparasitic C=10f
xcws270 s270 vss cparasitic C=10f

* Each change of q from bit 7 on is launched at 100, 600, 200, 500, 300, 400, 600, 100, 500, 200,
* 400 and 300 ps after its edge by turns (a phase starts 3 places on from the one before), so every
* arrival meets every phase rising and falling, and a 100 ps bit follows a 600 ps one. The .control
* script writes gp and gn before each run from the patterns and the arrivals set there.
Vgp0   gp0   0 PWL(0 {vdd} 1u {vdd})
Vgn0   gn0   0 PWL(0 {vdd} 1u {vdd})
Vgp90  gp90  0 PWL(0 {vdd} 1u {vdd})
Vgn90  gn90  0 PWL(0 {vdd} 1u {vdd})
Vgp180 gp180 0 PWL(0 {vdd} 1u {vdd})
Vgn180 gn180 0 PWL(0 {vdd} 1u {vdd})
Vgp270 gp270 0 PWL(0 {vdd} 1u {vdd})
Vgn270 gn270 0 PWL(0 {vdd} 1u {vdd})

* ================================================================================================
* Divider and deserialisers, as in rx_afe
* ================================================================================================
* reset low for the first 2.3 ns, released between ck0 edges (div4 synchronises it)
Vrst rstb 0 PWL(0 0 2.285n 0 2.315n {vdd})

* The strobe hops by 500 ps or more (doc/design_review.rst, row R10): div4's ld feeds the ck0,
* ck180 and ck270 deserialisers, and the ck180 one's ldo the ck90 one. d[4i+j] is deser i's qj.
xdiv   k0 rstb ck250 ld vddc vss div4
xds0   s0   k0   ld    dat0  dat1  dat2  dat3  ld0   vddc vss deser4
xds90  s90  k90  ld180 dat4  dat5  dat6  dat7  ld90  vddc vss deser4
xds180 s180 k180 ld    dat8  dat9  dat10 dat11 ld180 vddc vss deser4
xds270 s270 k270 ld    dat12 dat13 dat14 dat15 ld270 vddc vss deser4
* strobe wires, as rx_afe's xcwld and xcwld180
xcwld    ld    vss cparasitic C=12f
xcwld180 ld180 vss cparasitic C=8f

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

* ---- vectors kept across the analyses (made here, before the first one: the const plot) ----
let vh = 0
let vlo = 0
let vhi = 0
let x = 0
let step = 0
let nstep = 2
let probe_ok = 1
* the supply, for the q stages' gate pulses
let vs = @vsup[pwl]
let vgate = vs[3]
* the patterns the q stages carry, index k = clock edge k of the phase (from 1 ns + ph/360 ns):
* bits 0-6 the probe bits, bits 7-41 seeded
compose pat0 values 1 1 0 1 1 0 0 1 1 1 0 0 1 1 1 1 0 1 1 1 1 0 0 1 0 1 1 1 1 0 1 0 1 1 0 1 1 0 1 1 0 0
compose pat90 values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 0 1 1 0 0 1 0 1 0 1 0 0 1 1 0 1 0 0 1 0 1 0 0 0 0 1 0 1
compose pat180 values 1 1 0 1 1 0 0 0 1 1 0 1 0 1 0 0 1 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1 1 1 1 0 1 0 1 1 1
compose pat270 values 1 1 0 1 1 0 0 0 0 0 1 1 1 0 1 0 0 0 1 0 1 1 1 0 0 1 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0 1

* launches of the changes from bit 7 on, by turns
compose launch values 100 600 200 500 300 400 600 100 500 200 400 300
let launch = launch * 1e-12
* Only the nodes read below are kept: with every node kept (about 2000 vectors) each let took
* 4 ms, and the sweep's margins 25 CPU s.
save k0 k90 k180 k270 s0 s90 s180 s270 vdd i(vsupc) ld ld180 ck250
save xds0.sr0 xds90.sr0 xds180.sr0 xds270.sr0 xds0.di xds90.di xds180.di xds270.di
save dat0 dat1 dat2 dat3 dat4 dat5 dat6 dat7 dat8 dat9 dat10 dat11 dat12 dat13 dat14 dat15
* search brackets in measured arrival after the edge, shared by the four phases: hold (the late
* end passes), setup (the early end). A limit outside its bracket ends the search at the bracket's
* passing end, so the margin reads low, or at its failing end, where the check in the sweep run
* voids the margins.
let hlr = -80e-12
let hhr = 20e-12
let hlf = -80e-12
let hhf = 20e-12
let slr = 800e-12
let shr = 1000e-12
let slf = 800e-12
let shf = 1000e-12
foreach ph 0 90 180 270
* offsets from bench edge to arrival, rising and falling q (first guess: about 85 ps of q stage
* less 75 ps of clock buffer; set by run 0), and the arrivals set in the run
  let calr$ph = 10e-12
  let calf$ph = 0
  let nhr$ph = 0
  let nhf$ph = 0
  let nsr$ph = 0
  let nsf$ph = 0
* the hold requirement and setup limit found, as measured in the last run at the pin and at di,
* and each phase's edge
  let hqr$ph = 0
  let hqf$ph = 0
  let sqr$ph = 0
  let sqf$ph = 0
  let hir$ph = 0
  let hif$ph = 0
  let sir$ph = 0
  let sif$ph = 0
  let ek$ph = 0
end

* ================================================================================================
* Hold and setup of each deserialiser's first flop, then the sweep
* ================================================================================================
* Bit 0 rises hr after edge 0, and edge 0 must still take 0 (hold, rising q); bit 2 falls hf after
* edge 2, and edge 2 must take 1 (hold, falling); bit 3 rises sr after edge 3, and edge 4 must take
* it (setup, rising); bit 5 falls sf after edge 5, and edge 6 must take it (setup, falling). Bits 1,
* 4 and 6 repeat the bit before, so each probe's capture follows a clean one whatever the other
* probes gave. The flop's output sr0 is read 700 ps after each edge and must be within 20 % of the
* right rail: the master is dynamic, and a change at its closing leaves a level in between.
* The four deserialisers' first flops are the same deser4 on the same clock buffer and loads, and
* their limits agree within 0.6 ps at the four corners, so the search spreads its probes over them:
* in runs 0 and 1 (8.6 ns each) phase i probes at (i + 1)/5 of the shared bracket, and each run
* moves the bracket's ends to the arrivals measured at the pins, leaving a fifth of it (about
* 4 ps of hold and 8 ps of setup). Run 0 sets the probes through the first guess of the offsets
* from bench edge to arrival, then sets each phase's offsets from its hold probes, and they are held
* from run 1 on. The last run, the whole sweep (43 ns), sets every phase's probe bits 5 ps (hold)
* and 10 ps (setup) inside the passing ends, since at the limit itself the in-between level the
* master keeps turns on a picosecond; it checks each phase there, so a phase whose limit differs
* is voided and never passed, and measures the arrivals at the pin and at F0's own input di,
* behind the deserialiser's input buffer.
while step <= nstep
  foreach ph 0 90 180 270
    let x = ($ph / 90 + 1) / 5
    let nhr$ph = hlr + x * (hhr - hlr)
    let nhf$ph = hlf + x * (hhf - hlf)
    let nsr$ph = slr + x * (shr - slr)
    let nsf$ph = slf + x * (shf - slf)
    if step = nstep
      let nhr$ph = hhr + 5e-12
      let nhf$ph = hhf + 5e-12
      let nsr$ph = slr - 10e-12
      let nsf$ph = slf - 10e-12
    end
* gate pulses: gp falls for each rise of q, gn rises for each fall, 240 ps wide with 40 ps edges,
* timed so that q crosses vdd/2 at its set arrival after the buffered edge (a first gn pulse to
* 0.24 ns sets q low). The probe bits change after edges 0 and 3 (rising) and 2 and 5 (falling).
* The sources are rewritten with alter: alterparam needs a reset, which reads and expands the deck
* again (3 CPU s a run).
    let tb0 = 1e-9 + $ph / 360 * 1e-9
    let tup = vector(20)
    let tdn = vector(20)
    let tup[0] = tb0 + nhr$ph
    let tup[1] = tb0 + 3e-9 + nsr$ph
    let tdn[0] = tb0 + 2e-9 + nhf$ph
    let tdn[1] = tb0 + 5e-9 + nsf$ph
    let nr = 2
    let nf = 2
    let pat = pat$ph
    let j = 3 * $ph / 90
    let k = 7
    while k < 42
      if pat[k] <> pat[k - 1]
        let x = tb0 + k * 1e-9 + launch[j - 12 * floor(j / 12)]
        if pat[k] = 1
          let tup[nr] = x
          let nr = nr + 1
        else
          let tdn[nf] = x
          let nf = nf + 1
        end
        let j = j + 1
      end
      let k = k + 1
    end
    let pw = 0 * vector(2 + 8 * nr)
    let pw[1] = vgate
    let i = 0
    while i < nr
      let x = tup[i] - calr$ph
      let pw[2 + 8 * i] = x - 2e-11
      let pw[3 + 8 * i] = vgate
      let pw[4 + 8 * i] = x + 2e-11
      let pw[6 + 8 * i] = x + 2.2e-10
      let pw[8 + 8 * i] = x + 2.6e-10
      let pw[9 + 8 * i] = vgate
      let i = i + 1
    end
    alter @vgp{$ph}[pwl] = pw
    let pw = 0 * vector(6 + 8 * nf)
    let pw[1] = vgate
    let pw[2] = 0.2e-9
    let pw[3] = vgate
    let pw[4] = 0.24e-9
    let i = 0
    while i < nf
      let x = tdn[i] - calf$ph
      let pw[6 + 8 * i] = x - 2e-11
      let pw[8 + 8 * i] = x + 2e-11
      let pw[9 + 8 * i] = vgate
      let pw[10 + 8 * i] = x + 2.2e-10
      let pw[11 + 8 * i] = vgate
      let pw[12 + 8 * i] = x + 2.6e-10
      let i = i + 1
    end
    alter @vgn{$ph}[pwl] = pw
  end
  if step < nstep
    tran 5p 8.6n 0 10p uic
  else
    tran 5p 43n 0 10p uic
  end
* crossings counted from 0.5 ns: the nodes move while the supplies ramp
  let vh = v(vdd)[length(time) - 1] / 2
  let vlo = 0.4 * vh
  let vhi = 1.6 * vh
  foreach ph 0 90 180 270
    meas tran e0 when v(k$ph)=$&vh rise=1 from=0.5n
    meas tran e1 when v(k$ph)=$&vh rise=2 from=0.5n
    meas tran e2 when v(k$ph)=$&vh rise=3 from=0.5n
    meas tran e3 when v(k$ph)=$&vh rise=4 from=0.5n
    meas tran e4 when v(k$ph)=$&vh rise=5 from=0.5n
    meas tran e5 when v(k$ph)=$&vh rise=6 from=0.5n
    meas tran e6 when v(k$ph)=$&vh rise=7 from=0.5n
    meas tran t1 when v(s$ph)=$&vh rise=1 from=0.5n
    meas tran t2 when v(s$ph)=$&vh fall=1 from=0.5n
    meas tran t3 when v(s$ph)=$&vh rise=2 from=0.5n
    meas tran t4 when v(s$ph)=$&vh fall=2 from=0.5n
    let x = e0 + 700e-12
    meas tran c0 find v(xds{$ph}.sr0) at=$&x
    let x = e1 + 700e-12
    meas tran c1 find v(xds{$ph}.sr0) at=$&x
    let x = e2 + 700e-12
    meas tran c2 find v(xds{$ph}.sr0) at=$&x
    let x = e3 + 700e-12
    meas tran c3 find v(xds{$ph}.sr0) at=$&x
    let x = e4 + 700e-12
    meas tran c4 find v(xds{$ph}.sr0) at=$&x
    let x = e5 + 700e-12
    meas tran c5 find v(xds{$ph}.sr0) at=$&x
    let x = e6 + 700e-12
    meas tran c6 find v(xds{$ph}.sr0) at=$&x
    let a1 = t1 - e0
    let a2 = t2 - e2
    let a3 = t3 - e3
    let a4 = t4 - e5
    if step = 0
      let x = calr$ph + a1 - nhr$ph
      let calr$ph = x
      let x = calf$ph + a2 - nhf$ph
      let calf$ph = x
    end
    let ahr$ph = a1
    let ahf$ph = a2
    let asr$ph = a3
    let asf$ph = a4
    let phr$ph = c0 lt vlo
    let phf$ph = c2 gt vhi
    let psr$ph = c4 gt vhi
    let psf$ph = c6 lt vlo
    if step = nstep
      meas tran t1i when v(xds{$ph}.di)=$&vh rise=1 from=0.5n
      meas tran t2i when v(xds{$ph}.di)=$&vh fall=1 from=0.5n
      meas tran t3i when v(xds{$ph}.di)=$&vh rise=2 from=0.5n
      meas tran t4i when v(xds{$ph}.di)=$&vh fall=2 from=0.5n
      let hir$ph = t1i - e0
      let hif$ph = t2i - e2
      let sir$ph = t3i - e3
      let sif$ph = t4i - e5
      let x = (c0 lt vlo) * (c1 gt vhi) * (c2 gt vhi) * (c3 lt vlo) * (c4 gt vhi)
      let x = x * (c5 gt vhi) * (c6 lt vlo)
      let probe_ok = probe_ok * x
      let hqr$ph = a1
      let hqf$ph = a2
      let sqr$ph = a3
      let sqf$ph = a4
      let ek$ph = e0
    end
  end
* The passing end moves first, then the failing end to the nearest failing arrival beyond it, so
* a phase whose limit differs from the others' by more than their spacing cannot cross the ends.
  if step < nstep
    foreach ph 0 90 180 270
      if phr$ph
        let hhr = min(hhr, ahr$ph)
      end
      if phf$ph
        let hhf = min(hhf, ahf$ph)
      end
      if psr$ph
        let slr = max(slr, asr$ph)
      end
      if psf$ph
        let slf = max(slf, asf$ph)
      end
    end
    foreach ph 0 90 180 270
      let x = (1 - phr$ph) * (ahr$ph lt hhr)
      if x
        let hlr = max(hlr, ahr$ph)
      end
      let x = (1 - phf$ph) * (ahf$ph lt hhf)
      if x
        let hlf = max(hlf, ahf$ph)
      end
      let x = (1 - psr$ph) * (asr$ph gt slr)
      if x
        let shr = min(shr, asr$ph)
      end
      let x = (1 - psf$ph) * (asf$ph gt slf)
      if x
        let shf = min(shf, asf$ph)
      end
    end
  end
  let step = step + 1
end

* ================================================================================================
* Sweep: arrivals, hold and setup margins, q's edges
* ================================================================================================
let n = length(time)
let tnext = time[1,n-1]
let tprev = time[0,n-2]
let v2 = 0.4 * vh
let v8 = 1.6 * vh
let hold_margin = 1
let setup_margin = 1
let amin = 1
let amax = 0
let hold_req = -1
let setup_lim = 1
let qrise = 0
let qfall = 0
foreach ph 0 90 180 270
* each change of q from bit 7 on, at its vdd/2 crossing (interpolated), after its clock edge
  let x = v(s$ph)
  let xp = x[0,n-2]
  let xn = x[1,n-1]
  let tx = tprev + (vh - xp) / (xn - xp + 1e-9) * (tnext - tprev)
  let win = tnext gt (ek$ph + 6.5e-9)
  let up = (xp lt vh) * (xn ge vh) * win
  let dn = (xp ge vh) * (xn lt vh) * win
  let ta = tx - ek$ph
  let a = ta - 1e-9 * floor(ta / 1e-9)
  let m = up + dn
  let x = vecmin(up * (a - hqr$ph) + dn * (a - hqf$ph) + (1 - m))
  let hold_margin = min(hold_margin, x)
  let x = vecmin(up * (sqr$ph - a) + dn * (sqf$ph - a) + (1 - m))
  let setup_margin = min(setup_margin, x)
  let x = vecmin(m * a + (1 - m))
  let amin = min(amin, x)
  let x = vecmax(m * a)
  let amax = max(amax, x)
  let x = max(hqr$ph, hqf$ph)
  let hold_req = max(hold_req, x)
  let x = min(sqr$ph, sqf$ph)
  let setup_lim = min(setup_lim, x)
* q's 20-80 % edges on the first sweep bits
  meas tran r2 when v(s$ph)=$&v2 rise=3 from=0.5n
  meas tran r8 when v(s$ph)=$&v8 rise=3 from=0.5n
  meas tran f8 when v(s$ph)=$&v8 fall=3 from=0.5n
  meas tran f2 when v(s$ph)=$&v2 fall=3 from=0.5n
  let qrise = max(qrise, r8 - r2)
  let qfall = max(qfall, f2 - f8)
end
* the clock at the deserialisers' pins: k0's delay from its bench edge and its 20-80 % rise
meas tran k2 when v(k0)=$&v2 rise=2 from=0.5n
meas tran k8 when v(k0)=$&v8 rise=2 from=0.5n
let tbuf_ps = (ek0 - 1e-9) * 1e12
let k_rise_ps = (k8 - k2) * 1e12

* ================================================================================================
* Strobes: ld (ck0 domain) into the ck180, ck270 and ck0 deserialisers, ldo180 into the ck90 one
* ================================================================================================
* Each change is taken at the edge its hop intends (ck180 500 ps and ck270 750 ps after the k0 edge
* that launched it, ck90 750 ps after the k180 edge) and needs the strobe flop's setup there. That
* flop is F0 without the input buffer, so its limit is F0's found at di (1 ns less it before the
* edge); deser0 takes ld on the launching edge itself, so there it is a hold, against F0's hold
* requirement at di. Changes from 7 ns on, after the reset.
let x = v(ld)
let xp = x[0,n-2]
let xn = x[1,n-1]
let tx = tprev + (vh - xp) / (xn - xp + 1e-9) * (tnext - tprev)
let win = tnext gt 7e-9
let up = (xp lt vh) * (xn ge vh) * win
let dn = (xp ge vh) * (xn lt vh) * win
let m = up + dn
let ta = tx - ek0
let dl = ta - 1e-9 * floor(ta / 1e-9)
let x = (ek180 - ek0) - dl - 1e-9 + up * sir180 + dn * sif180
let ld_ck180_slack_ps = vecmin(m * x + (1 - m)) * 1e12
let x = (ek270 - ek0) - dl - 1e-9 + up * sir270 + dn * sif270
let ld_ck270_slack_ps = vecmin(m * x + (1 - m)) * 1e12
let x = dl - up * hir0 - dn * hif0
let ld_ck0_hold_ps = vecmin(m * x + (1 - m)) * 1e12
let x = v(ld180)
let xp = x[0,n-2]
let xn = x[1,n-1]
let tx = tprev + (vh - xp) / (xn - xp + 1e-9) * (tnext - tprev)
let up = (xp lt vh) * (xn ge vh) * win
let dn = (xp ge vh) * (xn lt vh) * win
let m = up + dn
let ta = tx - ek180
let dl = ta - 1e-9 * floor(ta / 1e-9)
let x = (ek90 - ek180) - dl + up * sir90 + dn * sif90
let ldo_ck90_slack_ps = vecmin(m * x + (1 - m)) * 1e12

* ---- ck250 capture edges: 8 words from the first rising edge after 11 ns (the first whole word
* past the probe bits; edges before 7 ns come from the reset, whose dynamic nodes start from no set
* state) ----
let vh = v(vdd)[length(time) - 1] / 2
let nw = 8
let tc = vector(nw)
let kc = vector(nw)
let w = 0
while w < nw
  let rr = w + 1
  meas tran tcx when v(ck250)=$&vh rise=$&rr from=11n
  let tc[w] = tcx
* index of the last ck0 sampler edge at or before the capture
  let kc[w] = floor((tcx - 1e-9) / 1e-9 + 1e-6)
  let w = w + 1
end

* first rising edge of each buffered phase (the deser's ck pin), and first falling edge of ck0
meas tran te0 when v(k0)=$&vh rise=1 from=0.5n
meas tran te90 when v(k90)=$&vh rise=1 from=0.5n
meas tran te180 when v(k180)=$&vh rise=1 from=0.5n
meas tran te270 when v(k270)=$&vh rise=1 from=0.5n
meas tran tf0 when v(k0)=$&vh fall=1 from=0.5n
meas tran tf90 when v(k90)=$&vh fall=1 from=0.5n
meas tran tf180 when v(k180)=$&vh fall=1 from=0.5n
meas tran tf270 when v(k270)=$&vh fall=1 from=0.5n
let tcq = 0
let tfirst = tc[0]
let tlast = tc[7]
let dmin = 1
let dmax = 0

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
    let seq = pat0
    let te = te0
    let tf = tf0
  end
  if i = 1
    let seq = pat90
    let te = te90
    let tf = tf90
  end
  if i = 2
    let seq = pat180
    let te = te180
    let tf = tf180
  end
  if i = 3
    let seq = pat270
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
* each change after the last ck250 rise before it (interpolated), for the logic's input delays
  let x = v(dat$pp)
  let xp = x[0,n-2]
  let xn = x[1,n-1]
  let tx = tprev + (vh - xp) / (xn - xp + 1e-9) * (tnext - tprev)
  let m = tr * (tx gt tfirst) * (tx lt tlast)
  let tq = tx - tfirst
  let off = tq - 4e-9 * floor(tq / 4e-9)
  let x = vecmin(m * off + (1 - m))
  let dmin = min(dmin, x)
  let x = vecmax(m * off)
  let dmax = max(dmax, x)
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
let b = v(ld180) gt vh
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
* power of div4 and the deser4s over the 8 captured words (28 ns)
let t7 = tc[7]
meas tran iavg avg i(vsupc) from=$&t0 to=$&t7
let power_mw = -iavg * v(vdd)[length(time) - 1] * 1e3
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
let d_change_min_ns = dmin * 1e9
let d_change_max_ns = dmax * 1e9

* ---- the sweep's margins, void if a probe bit was taken wrongly in the sweep run ----
if probe_ok < 1
  echo "a probe bit at its found limit was taken wrongly in the sweep run: margins voided"
  let hold_margin = -1e-9
  let setup_margin = -1e-9
end
let probes_ok = probe_ok * 1
let hold_margin_ps = hold_margin * 1e12
let setup_margin_ps = setup_margin * 1e12
let hold_req_ps = hold_req * 1e12
let setup_limit_ps = setup_lim * 1e12
let q_arrival_min_ps = amin * 1e12
let q_arrival_max_ps = amax * 1e12
let q_rise_ps = qrise * 1e12
let q_fall_ps = qfall * 1e12

set numdgt=16
print order_ok order_code
set numdgt=4
print setup_ns hold_ns window_ns
print setup_tree_ns hold_tree_ns capture_margin_ns
print tcq_q_ns tcq_ld_ns tcq_ldo_ns tcq_ck250_ns ck250_duty power_mw
print tbuf_ps k_rise_ps q_rise_ps q_fall_ps q_arrival_min_ps q_arrival_max_ps
print probes_ok hold_req_ps setup_limit_ps hold_margin_ps setup_margin_ps
print ld_ck180_slack_ps ld_ck270_slack_ps ldo_ck90_slack_ps ld_ck0_hold_ps
print d_change_min_ns d_change_max_ns
.endc
.end
