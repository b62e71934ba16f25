Ocapick ctle bench: output CM, tail headroom, boost per code, DC gain, poles, supply current
* ================================================================================================
* ctle.sp: CTLE block figures at one corner
* ================================================================================================
.include ../cells/ctle.spice

.param cm=0.8 vid=0 b0=0 b1=0 b2=0 t0=0 t1=0 t2=0
Vsup vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vgnd vss 0 0
Vcb0 cb0 0 {b0*vdd}
Vcb1 cb1 0 {b1*vdd}
Vcb2 cb2 0 {b2*vdd}

* TX: Thevenin source, 50 ohm a side, EMF cm +- vid a leg
* vid is the differential that a matched 100 ohm load would see; the AC drive is 1 V on that load.
Vtp txp 0 DC {cm+vid} AC 1
Vtn txn 0 DC {cm-vid} AC -1
Rtp txp padp 50
Rtn txn padn 50

* pads: the termination with its ESD and pad capacitance, centre tap floating on its own 2 pF
* The term has its own supply, so that idd_ma stays the CTLE's current.
Vst vddt 0 {vdd}
Vtc0 tc0 0 {t0*vdd}
Vtc1 tc1 0 {t1*vdd}
Vtc2 tc2 0 {t2*vdd}
xterm padp padn vcmt tc0 tc1 tc2 vddt vss term
xdut padp padn outp outn cb0 cb1 cb2 vdd vss ctle
* four sampler inputs of 15 fF at most and the wire to the quad, each output, as in rx_afe
xcsp outp vss cparasitic C=60f
xcsn outn vss cparasitic C=60f
xcwp outp vss cparasitic C=15f
xcwn outn vss cparasitic C=15f
* the bias alone on its own supply, for its power
Vsb vddb 0 {vdd}
xb vbnb vss vddb vss bias
* output-pole probe: the same chain as cells/ctle.spice (bias, pre-lift, stage, 6 fF wire, stage,
* sampler load) at code 0, behind its own TX and term with no input signal, on its own supply; a
* differential AC current into one stage's output gives that node's admittance Y = G + jwC at
* 1 GHz, and the output pole with its real load is G / (2 pi C)
.param zs1=0 zs2=0
Vqs vddq 0 {vdd}
Vqp qsp 0 {cm}
Vqn qsn 0 {cm}
Rqp qsp qp 50
Rqn qsn qn 50
xqt qp qn qcmt tc0 tc1 tc2 vddq vss term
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
* --- termination code: closest to 100 ohm at CM 0.8 V and 1 kHz, the lower code on a tie ---
* This is the rule by which bench/blocks.py sets the lane's code at the corner, with the CTLE on
* the pads as here. The trim sources are altered in place, which needs no reset; the code found is
* then set as parameters too, so that every later reset keeps it. No code with a positive
* resistance stops the bench.
op
set vddv = $&v(vddt)
set term_code = -1
set term_err = 1e9
set term_rd = 0
foreach code 0 1 2 3 4 5 6 7
  let c0 = ($code % 2) * $vddv
  let c1 = (floor($code / 2) % 2) * $vddv
  let c2 = floor($code / 4) * $vddv
  alter vtc0 dc = c0
  alter vtc1 dc = c1
  alter vtc2 dc = c2
  ac lin 1 1e3 1e3
  let rd = real((v(padp) - v(padn)) / (-i(vtp)))
  let re = abs(rd - 100)
  echo "term_rdiff_c{$code}_ohm = $&rd"
  if rd > 0
    if re < $term_err
      set term_err = $&re
      set term_code = $code
      set term_rd = $&rd
    end
  end
end
if $term_code < 0
  echo "ctle.sp: no termination code reads a positive resistance"
  quit 1
end
let c0 = $term_code % 2
let c1 = floor($term_code / 2) % 2
let c2 = floor($term_code / 4)
alterparam t0 = $&c0
alterparam t1 = $&c1
alterparam t2 = $&c2
echo "term_code = $term_code"
echo "term_rdiff_ohm = $term_rd"
reset
* --- operating point at CM 0.8 V: output CM, stage 1 CM, supply current, bias power ---
* The pads' CM is the TX's only while the centre tap floats: pad_cm_v checks it.
op
let out_cm = (v(outp) + v(outn)) / 2
let s1_cm = (v(xdut.m1p) + v(xdut.m1n)) / 2
let pad_cm = (v(padp) + v(padn)) / 2
let idd = -i(vsup) * 1000
let pbias = -i(vsb) * v(vddb) * 1000
echo "out_cm_v = $&out_cm"
echo "stage1_cm_v = $&s1_cm"
echo "pad_cm_v = $&pad_cm"
echo "idd_ma = $&idd"
echo "bias_mw = $&pbias"
let vbn_v = v(xdut.vbn)
echo "vbn_v = $&vbn_v"
set cm_ref = $&out_cm
* --- tail headroom at the lowest TX CM, 0.7 V ---
alterparam cm=0.7
reset
op
let t1 = min(v(xdut.xs1.sp), v(xdut.xs1.sn))
let t2 = min(v(xdut.xs2.sp), v(xdut.xs2.sn))
let tmin = min(t1, t2)
let lo_cm = (v(outp) + v(outn)) / 2
let pad_cm = (v(padp) + v(padn)) / 2
echo "tail_vds_s1_v = $&t1"
echo "tail_vds_s2_v = $&t2"
echo "tail_vds_min_v = $&tmin"
echo "out_cm_lo_v = $&lo_cm"
echo "pad_cm_lo_v = $&pad_cm"
alterparam cm=1.0
reset
op
let hi_cm = (v(outp) + v(outn)) / 2
let pad_cm = (v(padp) + v(padn)) / 2
echo "out_cm_hi_v = $&hi_cm"
echo "pad_cm_hi_v = $&pad_cm"
* --- idle: the TX's steady logic 0 at CM 0.7 V, codes 0 and 7 ---
* On a matched load, the TX's 0.8 V of differential EMF through the long line's DC resistance
* (2.5 ohm a leg) gives 0.39 V, so vid = 0.39 V; pad_vid_idle_mv is what the term's code makes of it.
* The codes only switch capacitors, so both give the same operating point; the lowest tail Vds
* of both stages is kept with the output's and the pads' DC differential at that point.
set idle_min = 9
set idle_s1 = 9
set idle_s2 = 9
set idle_vod = 0
set idle_vid = 0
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
    let vp = abs(v(padp) - v(padn)) * 1000
    if t1 < $idle_s1
      set idle_s1 = $&t1
    end
    if t2 < $idle_s2
      set idle_s2 = $&t2
    end
    if tq < $idle_min
      set idle_min = $&tq
      set idle_vod = $&vq
      set idle_vid = $&vp
    end
  end
end
echo "tail_vds_idle_s1_v = $idle_s1"
echo "tail_vds_idle_s2_v = $idle_s2"
echo "tail_vds_idle_min_v = $idle_min"
echo "vod_idle_mv = $idle_vod"
echo "pad_vid_idle_mv = $idle_vid"
* --- input pairs' own Vds with the idle at the highest TX CM, 1.0 V, code 0 ---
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
* --- AC per code, from a matched load's voltage to the CTLE output ---
* The drive is 1 V differential on a matched 100 ohm load (half the TX's EMF), so every gain here
* includes the divider of 50 ohm a side into the term, its pad capacitance and the CTLE's input.
* pad_gain_* give that divider alone at code 0 (TX to pads).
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
    let hp = db(v(padp) - v(padn))
    meas ac pdc find hp at=1e6
    meas ac p1g find hp at=1e9
    echo "pad_gain_dc_db = $&pdc"
    echo "pad_gain_1g_db = $&p1g"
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
* --- DC linearity at code 0: 20 mV and 400 mV differential on a matched load ---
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
* --- start-up: CTLE supply ramp 0 to vdd in 1 us, CM settled by 5 us ---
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
