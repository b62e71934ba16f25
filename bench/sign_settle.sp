Ocapick sampler sign settle bench: threshold after a trim sign change
* ================================================================================================
* sign_settle.sp: sampler 0 threshold settling after a trim sign step
* ================================================================================================
* Nominal devices, no mismatch: the settling comes from the trim's bias and sign switches, which
* every sampler shares, and the run reads sampler 0 alone. All four samplers take the same code.

* ---------------------------------------------------------------------------------- supply, clocks
* Four 1 GHz quadrature clocks run throughout, each from an ideal source with 30 ps edges through
* its clkbuf into its load in rx_afe (25 fF of wire, 15 fF of deser4 and div4), as in bench sampler.
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vck0   ckin0   0 PULSE(0 {vdd} 0.10n 30p 30p 470p 1n)
Vck90  ckin90  0 PULSE(0 {vdd} 0.35n 30p 30p 470p 1n)
Vck180 ckin180 0 PULSE(0 {vdd} 0.60n 30p 30p 470p 1n)
Vck270 ckin270 0 PULSE(0 {vdd} 0.85n 30p 30p 470p 1n)
xcb0   ckin0   ck0   vdd vss clkbuf
xcb90  ckin90  ck90  vdd vss clkbuf
xcb180 ckin180 ck180 vdd vss clkbuf
xcb270 ckin270 ck270 vdd vss clkbuf
xcl0   ck0   vss cparasitic C=25f
xcl90  ck90  vss cparasitic C=25f
xcl180 ck180 vss cparasitic C=25f
xcl270 ck270 vss cparasitic C=25f
ccl0   ck0   vss 15f
ccl90  ck90  vss 15f
ccl180 ck180 vss 15f
ccl270 ck270 vss 15f

* ------------------------------------------------------------------------------------------ input
* The differential level is the sum of a reference (vest), a search correction (lv) and a test
* pattern (pa, pb), on the CTLE-like source of bench sampler (500 ohm into 50 fF a leg, CM 0.8 V).
* Every part changes 0.75 ns after a ck0 source edge, half a cycle away from sampler 0's aperture.
Vest lest 0 PWL(0 0 1n 0)
Vpa  pa   0 PULSE(0 0 0.75n 20p 20p 980p 2n)
Vpb  pb   0 PULSE(0 0 0.75n 20p 20p 1980p 4n)
Bpat pat  0 V = v(pa) + v(pb)
Blev lev  0 V = v(lest) + v(lv) + v(pat)
Bsp  sp   0 V = 0.8 + v(lev)/2
Bsn  sn   0 V = 0.8 - v(lev)/2
Rsp  sp inp 500
Rsn  sn inn 500
xcp  inp vss cparasitic C=50f
xcn  inn vss cparasitic C=50f

* -------------------------------------------------------------------------------- threshold search
* A bisection in time: 0.75 ns after each ck0 source edge, lv steps down after a decision q0 = 1
* and up after q0 = 0. The step restarts at 16 mV in every 30 ns window, halves every two
* decisions and stays at 0.1 mV from the 16th, so the search reaches 60 mV from its reference and
* then brackets the threshold. Window boundaries lie 20 ps after the code edges at 0.70 ns + 30k ns,
* and the first update of a window (its decision still at the old code) has no step.
.param s0 = 16m smin = 0.1m tw0 = 0.72n twin = 30n
Vgate gate 0 PULSE(0 1 0.75n 10p 10p 90p 1n)
Ven   en   0 1
Bstep step 0 V = (v(cyc) > 0.5)*max({smin}, {s0}*pow(0.5, floor((v(cyc) - 1)/2)))
Bcyc  cyc  0 V = floor((time - {tw0} - {twin}*floor((time - {tw0})/{twin}))/1n)
* The 100 ps gate times 1e10 A/V into 1 F moves lv by exactly one step.
Bdm   0 lv I = v(en)*v(gate)*1e10*v(step)*(v(qb0) - v(q0))/{vdd}
Cdm   lv 0 1
Rdm   lv 0 1e12

* ----------------------------------------------------------------------------------------- samplers
xsq inp inn ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6
+ t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6 vdd vss sampler_quad
xcq0  q0  vss cparasitic C=10f
xcqb0 qb0 vss cparasitic C=10f
xcq1  q1  vss cparasitic C=10f
xcqb1 qb1 vss cparasitic C=10f
xcq2  q2  vss cparasitic C=10f
xcqb2 qb2 vss cparasitic C=10f
xcq3  q3  vss cparasitic C=10f
xcqb3 qb3 vss cparasitic C=10f

* ------------------------------------------------------------------------------- trim: step chain
* Trim bits t0..t5 (magnitude) and t6 (sign), 50 ps edges at 0.70 ns + whole ns. The chain holds
* code 0 for 60 ns, then each window below starts with its code edge (start in ns, code, length):
*    60.7  -32  240   0 -> -32        870.7  -31   30
*   300.7   -1   30                   900.7  +33  240  -31 -> +33
*   330.7   +3   80  -1 -> +3        1140.7  -31  240  +33 -> -31
*   410.7   +1   30                  1380.7  -61   30
*   440.7   -3   80  +1 -> -3        1410.7  +63  260  -61 -> +63
*   520.7   -7   30                  1670.7  -61  260  +63 -> -61
*   550.7   +9  160  -7 -> +9        1930.7  end
*   710.7   -7  160  +9 -> -7
* The 30 ns windows change the magnitude alone, so that each measured step starts from its own c1.
* Window lengths come from the slow_cold node waveforms (doc/notes/sampler-sign-settle-time.md).
Vt0 t0 0 PWL(0 0 300.70n 0 300.75n {vdd})
Vt1 t1 0 PWL(0 0 330.70n 0 330.75n {vdd} 410.70n {vdd} 410.75n 0 440.70n 0 440.75n {vdd}
+ 550.70n {vdd} 550.75n 0 710.70n 0 710.75n {vdd} 900.70n {vdd} 900.75n 0 1140.70n 0
+ 1140.75n {vdd} 1380.70n {vdd} 1380.75n 0 1410.70n 0 1410.75n {vdd} 1670.70n {vdd} 1670.75n 0)
Vt2 t2 0 PWL(0 0 520.70n 0 520.75n {vdd} 550.70n {vdd} 550.75n 0 710.70n 0 710.75n {vdd}
+ 900.70n {vdd} 900.75n 0 1140.70n 0 1140.75n {vdd})
Vt3 t3 0 PWL(0 0 550.70n 0 550.75n {vdd} 710.70n {vdd} 710.75n 0 870.70n 0 870.75n {vdd}
+ 900.70n {vdd} 900.75n 0 1140.70n 0 1140.75n {vdd})
Vt4 t4 0 PWL(0 0 870.70n 0 870.75n {vdd} 900.70n {vdd} 900.75n 0 1140.70n 0 1140.75n {vdd})
Vt5 t5 0 PWL(0 0 60.70n 0 60.75n {vdd} 300.70n {vdd} 300.75n 0 900.70n 0 900.75n {vdd}
+ 1140.70n {vdd} 1140.75n 0 1380.70n 0 1380.75n {vdd})
Vt6 t6 0 PWL(0 0 60.70n 0 60.75n {vdd} 330.70n {vdd} 330.75n 0 440.70n 0 440.75n {vdd}
+ 550.70n {vdd} 550.75n 0 710.70n 0 710.75n {vdd} 900.70n {vdd} 900.75n 0 1140.70n 0
+ 1140.75n {vdd} 1410.70n {vdd} 1410.75n 0 1670.70n 0 1670.75n {vdd})

* The operating point ends in gmin stepping, because the direct Newton attempt fails on the
* output keepers' metastable state (bench sampler).
.option noopiter
.option klu

.control
set num_threads=1
save v(ck0) v(q0) v(qb0) v(lev) v(pat)
save v(xsq.a_n13578_2089) v(xsq.a_n13370_2089) v(xsq.a_n13672_2089)

* vectors made before the first analysis live in the const plot, across analyses
let vdv  = @vsup[dc]
let vh   = vdv/2
let te0  = 0
let tq   = 0
let lv0  = 0
let qa   = 0
let qba  = 0
let pv   = 0
let lo1  = 0
let hi0  = 0
let n    = 0
let nend = 0
let k    = 0
let a    = 0
let und  = 0
let ovl  = 0
let thr  = vector(16)*0
let tv   = vector(16)*0
let refi = vector(9)*0
let tsv  = vector(9)*0
let lenv = vector(9)*0
let lw1  = vector(9)*0
let lw05 = vector(9)*0
let late = vector(9)*0
let lsb  = 0
let b    = 0
let a0   = 0

* ------------------------------------------------------- reference: settled threshold at each c2
* Two transients, positive then negative codes, so that only the magnitude changes within one.
* Each holds its first code for four 30 ns windows, which lets the clocks' start-up charge on the
* gate nodes settle, and then each further code for one window. The search starts each window
* from the last window's result plus 2.6 mV a code. A threshold is the middle of the gap between
* the highest level decided 0 and the lowest decided 1 over the last 12 decisions of its window.
* A window whose last 12 decisions are all alike found no threshold (a decision memory or a drift
* wider than the search's last steps cover): its code keeps its last level and gives no figure.
* thr index: 0 +3 (3rd window), 1 +3, 2 +9, 3 +33, 4 +63, 8 -3 (3rd window), 9 -3, 10 -7, 11 -31,
* 12 -32, 13 -61
alter vt0 pwl = [ 0 $&vdv 1n $&vdv ]
alter vt1 pwl = [ 0 $&vdv 120.70n $&vdv 120.75n 0 180.70n 0 180.75n $&vdv ]
alter vt2 pwl = [ 0 0 180.70n 0 180.75n $&vdv ]
alter vt3 pwl = [ 0 0 120.70n 0 120.75n $&vdv 150.70n $&vdv 150.75n 0 180.70n 0 180.75n $&vdv ]
alter vt4 pwl = [ 0 0 180.70n 0 180.75n $&vdv ]
alter vt5 pwl = [ 0 0 150.70n 0 150.75n $&vdv ]
alter vt6 pwl = [ 0 0 1n 0 ]
alter vest pwl = [ 0 7.8m 120.70n 7.8m 120.75n 23.4m 150.70n 23.4m 150.75n 85.8m 180.70n 85.8m 180.75n 163.8m ]
tran 10p 211n 0 25p
meas tran te0 when v(ck0)=$&vh rise=1
let k = 0
foreach w 2 3 4 5 6
  let lo1 = 1
  let hi0 = -1
  let n = 30*($w + 1) - 11
  let nend = n + 12
  while n < nend
    let a = te0 + n*1e-9
    meas tran lv0 find v(lev) at=$&a
    let tq = a + 0.5e-9
    meas tran qa find v(q0) at=$&tq
    meas tran qba find v(qb0) at=$&tq
    let und = und + (abs(qa - qba) lt vh)
    if qa > qba
      let lo1 = lo1*(lo1 le lv0) + lv0*(lo1 gt lv0)
    else
      let hi0 = hi0*(hi0 ge lv0) + lv0*(hi0 lt lv0)
    end
    let n = n + 1
  end
  let tv[k] = (lo1 lt 0.5)*(hi0 gt -0.5)
  let ovl = ovl + tv[k]*((hi0 - lo1) gt 0.5e-3)
  let thr[k] = tv[k]*(lo1 + hi0)/2 + (1 - tv[k])*lv0
  let k = k + 1
end

alter vt0 pwl = [ 0 $&vdv 180.70n $&vdv 180.75n 0 210.70n 0 210.75n $&vdv ]
alter vt1 pwl = [ 0 $&vdv 180.70n $&vdv 180.75n 0 ]
alter vt2 pwl = [ 0 0 120.70n 0 120.75n $&vdv 180.70n $&vdv 180.75n 0 210.70n 0 210.75n $&vdv ]
alter vt3 pwl = [ 0 0 150.70n 0 150.75n $&vdv 180.70n $&vdv 180.75n 0 210.70n 0 210.75n $&vdv ]
alter vt4 pwl = [ 0 0 150.70n 0 150.75n $&vdv 180.70n $&vdv 180.75n 0 210.70n 0 210.75n $&vdv ]
alter vt5 pwl = [ 0 0 180.70n 0 180.75n $&vdv ]
alter vt6 pwl = [ 0 $&vdv 1n $&vdv ]
alter vest pwl = [ 0 -7.8m 120.70n -7.8m 120.75n -18.2m 150.70n -18.2m 150.75n -80.6m 180.70n -80.6m 180.75n -83.2m 210.70n -83.2m 210.75n -158.6m ]
tran 10p 241n 0 25p
meas tran te0 when v(ck0)=$&vh rise=1
let k = 8
foreach w 2 3 4 5 6 7
  let lo1 = 1
  let hi0 = -1
  let n = 30*($w + 1) - 11
  let nend = n + 12
  while n < nend
    let a = te0 + n*1e-9
    meas tran lv0 find v(lev) at=$&a
    let tq = a + 0.5e-9
    meas tran qa find v(q0) at=$&tq
    meas tran qba find v(qb0) at=$&tq
    let und = und + (abs(qa - qba) lt vh)
    if qa > qba
      let lo1 = lo1*(lo1 le lv0) + lv0*(lo1 gt lv0)
    else
      let hi0 = hi0*(hi0 ge lv0) + lv0*(hi0 lt lv0)
    end
    let n = n + 1
  end
  let tv[k] = (lo1 lt 0.5)*(hi0 gt -0.5)
  let ovl = ovl + tv[k]*((hi0 - lo1) gt 0.5e-3)
  let thr[k] = tv[k]*(lo1 + hi0)/2 + (1 - tv[k])*lv0
  let k = k + 1
end
* One LSB from +9 to +33, where the decision memory is small at every corner
* (doc/notes/sampler-trim-large-codes.md); from +3 to +9 where +33 found no threshold.
let lsb = tv[3]*(thr[3] - thr[2])/24 + (1 - tv[3])*(thr[2] - thr[1])/6

* ---------------------------------------------------------------------------------- step chain
* The netlist's trim sources and the reference levels of the chain's windows. Sampler 0 sees the
* settled threshold at c2 plus +1, -0.5, +0.5 and -1 LSB in turn, one level a cycle.
reset
alter ven dc = 0
let a0 = thr[12]
let a1 = thr[9]/3
let a2 = thr[1]
let a3 = thr[1]/3
let a4 = thr[9]
let a5 = thr[10]
let a6 = thr[2]
let a7 = thr[10]
let a8 = thr[11]
let a9 = thr[3]
let a10 = thr[11]
let a11 = thr[13]
let a12 = thr[4]
let a13 = thr[13]
alter vest pwl = [ 0 0 60.70n 0 60.75n $&a0 300.70n $&a0 300.75n $&a1 330.70n $&a1 330.75n $&a2 410.70n $&a2 410.75n $&a3 440.70n $&a3 440.75n $&a4 520.70n $&a4 520.75n $&a5 550.70n $&a5 550.75n $&a6 710.70n $&a6 710.75n $&a7 870.70n $&a7 870.75n $&a8 900.70n $&a8 900.75n $&a9 1140.70n $&a9 1140.75n $&a10 1380.70n $&a10 1380.75n $&a11 1410.70n $&a11 1410.75n $&a12 1670.70n $&a12 1670.75n $&a13 ]
let a = 0.75*lsb
let a0 = -a
alter vpa pulse = [ $&a0 $&a 0.75n 20p 20p 980p 2n ]
let a = 0.25*lsb
let a0 = -a
alter vpb pulse = [ $&a0 $&a 0.75n 20p 20p 1980p 4n ]
tran 10p 1931n 0 25p

* --------------------------------------------------------------------------- settling times
* The settling time of a criterion is the last decision on the wrong side of its level, from the
* trim edge to that decision's ck0 edge (0 when none is wrong). Each criterion reads 2 of every 4
* decisions, one a side. A wrong decision at 0.5 LSB in the last quarter of a window voids that
* window's figures, since its reference or its length is then in doubt.
compose tsv values 60.7n 330.7n 440.7n 550.7n 710.7n 900.7n 1140.7n 1410.7n 1670.7n
compose lenv values 240 80 80 160 160 240 240 260 260
compose refi values 12 1 9 2 10 3 11 4 13
meas tran te0 when v(ck0)=$&vh rise=1
let k = 0
while k < 9
  let n = floor(tsv[k]*1e9 - te0*1e9) + 1
  let nend = floor(tsv[k]*1e9 + lenv[k] - te0*1e9) + 1
  while n < nend
    let a = te0 + n*1e-9
    meas tran pv find v(pat) at=$&a
    let tq = a + 0.5e-9
    meas tran qa find v(q0) at=$&tq
    meas tran qba find v(qb0) at=$&tq
    let und = und + (abs(qa - qba) lt vh)
    if (qa > qba) ne (pv > 0)
      if abs(pv) > 0.75*lsb
        let lw1[k] = a - tsv[k]
      else
        let lw05[k] = a - tsv[k]
        let late[k] = late[k] + ((a - tsv[k]) gt 0.75e-9*lenv[k])
      end
    end
    let n = n + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------------- figures
let a = 1000*lsb
echo "lsb_mv = $&a"
let a = 1000*thr[1]
echo "thr_p3_mv = $&a"
let a = 1000*thr[9]
echo "thr_m3_mv = $&a"
let a = 1000*thr[2]
echo "thr_p9_mv = $&a"
let a = 1000*thr[10]
echo "thr_m7_mv = $&a"
let a = 1000*thr[3]
echo "thr_p33_mv = $&a"
let a = 1000*thr[11]
echo "thr_m31_mv = $&a"
let a = 1000*thr[12]
echo "thr_m32_mv = $&a"
let a = 1000*thr[4]
echo "thr_p63_mv = $&a"
let a = 1000*thr[13]
echo "thr_m61_mv = $&a"
* the third window against the fourth at the first code: the clocks' start-up drift
let a = abs(thr[1] - thr[0])
let b = abs(thr[9] - thr[8])
let a = 1000*(a*(a ge b) + b*(b gt a))
echo "ref_drift_mv = $&a"
let a = 11 - 16*mean(tv)
echo "ref_void_count = $&a"
echo "ref_overlap_count = $&ovl"
echo "undecided_count = $&und"
let k = 0
foreach step 0_m32 m1_p3 p1_m3 m7_p9 p9_m7 m31_p33 p33_m31 m61_p63 p63_m61
  let b = refi[k]
  if tv[b] < 0.5
    echo "settle_1lsb_{$step}_ns not measured: no settled threshold at c2"
    echo "settle_05lsb_{$step}_ns not measured: no settled threshold at c2"
  end
  if late[k]*tv[b] > 0
    echo "settle_1lsb_{$step}_ns not measured: wrong at 0.5 LSB in the last quarter of the window"
    echo "settle_05lsb_{$step}_ns not measured: wrong at 0.5 LSB in the last quarter of the window"
  end
  if (late[k] < 0.5)*tv[b] > 0.5
    let a = 1e9*lw1[k]
    echo "settle_1lsb_{$step}_ns = $&a"
    let a = 1e9*lw05[k]
    echo "settle_05lsb_{$step}_ns = $&a"
  end
  let k = k + 1
end
.endc
.end
