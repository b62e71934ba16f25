Ocapick ctle bench: output CM, tail headroom, boost per code, DC gain, poles, supply current
* ================================================================================================
* ctle.sp: CTLE block figures at one corner
* ================================================================================================
.include ../cells/ctle.spice

.param cm=0.8 vid=0 b0=0 b1=0 b2=0
Vsup vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vgnd vss 0 0
* pads: ideal sources at the TX's CM and differential
Vip inp 0 DC {cm+vid/2} AC 0.5
Vin inn 0 DC {cm-vid/2} AC -0.5
Vcb0 cb0 0 {b0*vdd}
Vcb1 cb1 0 {b1*vdd}
Vcb2 cb2 0 {b2*vdd}
xdut inp inn outp outn cb0 cb1 cb2 vdd vss ctle
* four sampler inputs of 15 fF at most and the wire to the quad, each output, as in rx_afe
xcsp outp vss cparasitic C=60f
xcsn outn vss cparasitic C=60f
xcwp outp vss cparasitic C=15f
xcwn outn vss cparasitic C=15f
* the bias alone on its own supply, for its power
Vsb vddb 0 {vdd}
xb vbnb vss vddb vss bias
* output-pole probe: the same chain as cells/ctle.spice (bias, pre-lift, stage, 6 fF wire, stage,
* sampler load) at code 0 with no input signal, on its own supply; a differential AC current into
* one stage's output gives that node's admittance Y = G + jwC at 1 GHz, and the output pole with
* its real load is G / (2 pi C)
.param zs1=0 zs2=0
Vqs vddq 0 {vdd}
Vqp qp 0 {cm}
Vqn qn 0 {cm}
xqb qbn vss vddq vss bias
xql qp qn qlp qln vddq vss ctle_lift
xq1 qlp qln q1p q1n vss vss vss qbn vddq vss ctle_stage
xqw1p q1p vss cparasitic C=6f
xqw1n q1n vss cparasitic C=6f
xq2 q1p q1n q2p q2n vss vss vss qbn vddq vss ctle_stage
xqlp q2p vss cparasitic C=75f
xqln q2n vss cparasitic C=75f
Iq1p 0 q1p DC 0 AC {zs1*0.5}
Iq1n 0 q1n DC 0 AC {-zs1*0.5}
Iq2p 0 q2p DC 0 AC {zs2*0.5}
Iq2n 0 q2n DC 0 AC {-zs2*0.5}

.control
set num_threads=1
* --- operating point at CM 0.8 V: output CM, stage 1 CM, supply current, bias power ---
op
let out_cm = (v(outp) + v(outn)) / 2
let s1_cm = (v(xdut.m1p) + v(xdut.m1n)) / 2
let idd = -i(vsup) * 1000
let pbias = -i(vsb) * v(vddb) * 1000
echo "out_cm_v = $&out_cm"
echo "stage1_cm_v = $&s1_cm"
echo "idd_ma = $&idd"
echo "bias_mw = $&pbias"
let vbn_v = v(xdut.vbn)
echo "vbn_v = $&vbn_v"
set cm_ref = $&out_cm
* --- tail headroom at the lowest pad CM, 0.7 V ---
alterparam cm=0.7
reset
op
let t1 = min(v(xdut.xs1.sp), v(xdut.xs1.sn))
let t2 = min(v(xdut.xs2.sp), v(xdut.xs2.sn))
let tmin = min(t1, t2)
let lo_cm = (v(outp) + v(outn)) / 2
echo "tail_vds_s1_v = $&t1"
echo "tail_vds_s2_v = $&t2"
echo "tail_vds_min_v = $&tmin"
echo "out_cm_lo_v = $&lo_cm"
alterparam cm=1.0
reset
op
let hi_cm = (v(outp) + v(outn)) / 2
echo "out_cm_hi_v = $&hi_cm"
* --- idle: the TX's steady logic 0, +-0.39 V on the pads at CM 0.7 V, codes 0 and 7 ---
* The codes only switch capacitors, so both give the same operating point; the lowest tail Vds
* of both stages is kept with the output's DC differential at that point.
set idle_min = 9
set idle_s1 = 9
set idle_s2 = 9
set idle_vod = 0
alterparam cm=0.7
foreach vi 0.39 -0.39
  foreach code 0 7
    let bq = $code / 7
    alterparam vid = $vi
    alterparam b0 = $&bq
    alterparam b1 = $&bq
    alterparam b2 = $&bq
    reset
    op
    let t1 = min(v(xdut.xs1.sp), v(xdut.xs1.sn))
    let t2 = min(v(xdut.xs2.sp), v(xdut.xs2.sn))
    let tq = min(t1, t2)
    let vq = abs(v(outp) - v(outn)) * 1000
    if t1 < $idle_s1
      set idle_s1 = $&t1
    end
    if t2 < $idle_s2
      set idle_s2 = $&t2
    end
    if tq < $idle_min
      set idle_min = $&tq
      set idle_vod = $&vq
    end
  end
end
echo "tail_vds_idle_s1_v = $idle_s1"
echo "tail_vds_idle_s2_v = $idle_s2"
echo "tail_vds_idle_min_v = $idle_min"
echo "vod_idle_mv = $idle_vod"
* --- input pairs' own Vds with the idle's differential at the highest pad CM, 1.0 V, code 0 ---
set pair_min = 9
alterparam cm=1.0
alterparam b0=0
alterparam b1=0
alterparam b2=0
foreach vi 0.39 -0.39
  alterparam vid = $vi
  reset
  op
  let p1 = min(v(xdut.m1n) - v(xdut.xs1.sp), v(xdut.m1p) - v(xdut.xs1.sn))
  let p2 = min(v(outn) - v(xdut.xs2.sp), v(outp) - v(xdut.xs2.sn))
  let pq = min(p1, p2)
  if pq < $pair_min
    set pair_min = $&pq
  end
end
echo "pair_vds_idle_cm10_v = $pair_min"
alterparam cm=0.8
alterparam vid=0
reset
* --- AC per code ---
foreach code 0 1 2 3 4 5 6 7
  let c0 = $code % 2
  let c1 = floor($code / 2) % 2
  let c2 = floor($code / 4)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  reset
  ac dec 50 1e6 20e9
  let h = db(v(outp) - v(outn))
  meas ac hdc find h at=1e6
  meas ac h1g find h at=1e9
  meas ac hpk max h
  let bst = h1g - hdc
  echo "boost_c{$code}_db = $&bst"
  echo "dc_gain_c{$code}_db = $&hdc"
  echo "peak_c{$code}_db = $&hpk"
  if $code = 0
    let h3 = hdc - 3
    meas ac f3 when h=h3 fall=last
    let bw = f3 / 1e9
    echo "bw_ghz = $&bw"
  end
end
* --- output poles at code 0 (admittance at 1 GHz) ---
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam zs1=1
reset
ac lin 1 1e9 1e9
let y = 1 / (v(q1p) - v(q1n))
let pole = real(y) / imag(y)
echo "pole_s1_ghz = $&pole"
alterparam zs1=0
alterparam zs2=1
reset
ac lin 1 1e9 1e9
let y = 1 / (v(q2p) - v(q2n))
let pole = real(y) / imag(y)
echo "pole_s2_ghz = $&pole"
alterparam zs2=0
* --- DC linearity at code 0: differential input +-400 mV ---
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam vid=0.02
reset
op
let g0 = (v(outp) - v(outn)) / 0.02
set g0v = $&g0
alterparam vid=0.4
reset
op
let vod = (v(outp) - v(outn)) * 1000
let lerr = 100 * (1 - vod / ($g0v * 400))
echo "vod_dc_mv = $&vod"
echo "lin_err_pct = $&lerr"
alterparam vid=0
reset
* --- start-up: supply ramp 0 to vdd in 1 us, CM settled by 5 us ---
tran 2n 5u
let cmt = (v(outp) + v(outn)) / 2
meas tran cm_end avg cmt from=4.5u to=5u
let err = abs(cm_end - $cm_ref) * 1000
echo "startup_err_mv = $&err"
if err < 10
  echo "startup_ok = 1"
else
  echo "startup_ok = 0"
end
.endc
.end
