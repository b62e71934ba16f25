Ocapick clock-buffer bench: four-phase skew and duty at the sampler quad's clock pins
* ================================================================================================
* clkbuf.sp: quadrature skew and duty through the clock buffers
* ================================================================================================
* One run is one mismatch sample.

* KLU in place of the default sparse solver: the same figures, 5-15 % less CPU time a sample
.option klu

* ------------------------------------------------------------------------------------- supplies
* The run starts from zero (uic) with the supplies ramped in 50 ps: the operating point of the
* deserialisers' dynamic nodes took 34 CPU s of gmin and source stepping in one run.
Vsupa vdda 0 PWL(0 0 50p {vdd})
Vsupc vddc 0 PWL(0 0 50p {vdd})

* ------------------------------------------------------------------------------ ideal quadrature
* 1 GHz from 50 ohm, 30 ps edges, exactly 250 ps apart (rise midpoints at 0.115 + k x 0.25 ns)
Vc0   cs0   0 PULSE(0 {vdd} 0.10n 30p 30p 470p 1n)
Vc90  cs90  0 PULSE(0 {vdd} 0.35n 30p 30p 470p 1n)
Vc180 cs180 0 PULSE(0 {vdd} 0.60n 30p 30p 470p 1n)
Vc270 cs270 0 PULSE(0 {vdd} 0.85n 30p 30p 470p 1n)
Rc0   cs0   ck0   50
Rc90  cs90  ck90  50
Rc180 cs180 ck180 50
Rc270 cs270 ck270 50

* div4 leaves reset at once; its count does not move the k0 edge (doc/notes/clkbuf-div4-load-skew.md)
Vrst rstb 0 PWL(0 0 50p {vdd})

* ------------------------------------------------------------------------- clock network (rx_afe)
* rx_afe's clock network, load for load: buffers, div4 on k0 and its dummies, wire estimates
xcb0   ck0   k0   vddc 0 clkbuf
xcb90  ck90  k90  vddc 0 clkbuf
xcb180 ck180 k180 vddc 0 clkbuf
xcb270 ck270 k270 vddc 0 clkbuf
xdiv   k0    rstb ck250 ld vddc 0 div4
xdm90  k90   0    dmck250_90  dmld90  vddc 0 div4
xdm180 k180  0    dmck250_180 dmld180 vddc 0 div4
xdm270 k270  0    dmck250_270 dmld270 vddc 0 div4
xcwk0   k0   0 cparasitic C=25f
xcwk90  k90  0 cparasitic C=25f
xcwk180 k180 0 cparasitic C=25f
xcwk270 k270 0 cparasitic C=25f

* ----------------------------------------------------------------------------- quad and input
* A CTLE-like source drives the quad in place of the pads, term and CTLE, whose bias settles on
* its 750 fF capacitor in microseconds (doc/notes/clkbuf-bench-start.md): 500 ohm into 50 fF a
* leg at the CTLE's output CM, 50 mV of differential, so every sampler decides 1 in every cycle.
Vsp sp 0 PWL(0 0 50p 0.825)
Vsn sn 0 PWL(0 0 50p 0.775)
Rsp sp vp 500
Rsn sn vn 500
xcp vp 0 cparasitic C=50f
xcn vn 0 cparasitic C=50f
Vtr tr 0 0
xsq vp vn k0 k90 k180 k270 s0 s90 s180 s270 sb0 sb90 sb180 sb270
+ tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr tr vdda 0 sampler_quad
xcws0   s0   0 cparasitic C=10f
xcws90  s90  0 cparasitic C=10f
xcws180 s180 0 cparasitic C=10f
xcws270 s270 0 cparasitic C=10f

* ------------------------------------------------------------------------------ deserialisers
xds0   s0   k0   ld    d0  d1  d2  d3  ld0   vddc 0 deser4
xds90  s90  k90  ld180 d4  d5  d6  d7  ld90  vddc 0 deser4
xds180 s180 k180 ld    d8  d9  d10 d11 ld180 vddc 0 deser4
xds270 s270 k270 ld    d12 d13 d14 d15 ld270 vddc 0 deser4
xcwld    ld    0 cparasitic C=12f
xcwld180 ld180 0 cparasitic C=8f

* the logic's input pins, as in the lane
Cld0  d0  0 10f
Cld1  d1  0 10f
Cld2  d2  0 10f
Cld3  d3  0 10f
Cld4  d4  0 10f
Cld5  d5  0 10f
Cld6  d6  0 10f
Cld7  d7  0 10f
Cld8  d8  0 10f
Cld9  d9  0 10f
Cld10 d10 0 10f
Cld11 d11 0 10f
Cld12 d12 0 10f
Cld13 d13 0 10f
Cld14 d14 0 10f
Cld15 d15 0 10f
Cl250 ck250 0 20f

.control
set num_threads=1
* Only the nodes read below are kept, and the run ends 30 ps after the last crossing read (ck90's
* second rise reaches 80 % at 1.488 ns at slow).
save k0 k90 k180 k270 vdda
tran 10p 1.52n 0 10p uic

* ---------------------------------------------------------------------------------- crossings
* Edges from 0.6 ns on, once the first after power-up have settled: ck0's first rise read 2.7 ps
* early and ck90's 0.15 ps, the first falls and ck180's first rise within 0.02 ps of later cycles
* (slow_cold). Each phase's first fall and the next rise that settled are read; each crossing less
* its source's is the phase's delay, and a phase's duty is 50 % plus its fall's delay less its
* rise's over the period. A crossing not found keeps its measure's old value, so each is checked.
* At 10 ps steps skew and duty read within 0.01 ps and 0.01 % of a run at 1 ps steps; at 20 ps
* the four edges took different steps and read 0.3 ps of skew at slow with nominal devices.
let vdv = v(vdda)[length(v(vdda))-1]
let vh  = vdv/2
let vlo = 0.2*vdv
let vhi = 0.8*vdv
let sr  = vector(4)
let sf  = vector(4)
let sr[0] = 1.115e-9
let sr[1] = 1.365e-9
let sr[2] = 0.615e-9
let sr[3] = 0.865e-9
let sf[0] = 0.615e-9
let sf[1] = 0.865e-9
let sf[2] = 1.115e-9
let sf[3] = 1.365e-9
let dr  = vector(4)
let df  = vector(4)
let er  = vector(4)
let ef  = vector(4)
let ok  = 1
let p = 0
foreach ph 0 90 180 270
  let t0 = sr[p] - 15e-12
  let tx = 0
  let ta = 0
  let tb = 0
  meas tran tx when v(k{$ph})=$&vh rise=1 from=$&t0
  meas tran ta when v(k{$ph})=$&vlo rise=1 from=$&t0
  meas tran tb when v(k{$ph})=$&vhi rise=1 from=$&t0
  let ok = ok*(tx gt ta)*(tb gt tx)*(ta gt t0)
  let dr[p] = tx - sr[p]
  let er[p] = tb - ta
  let t0 = sf[p] - 15e-12
  let tx = 0
  let ta = 0
  let tb = 0
  meas tran tx when v(k{$ph})=$&vh fall=1 from=$&t0
  meas tran ta when v(k{$ph})=$&vhi fall=1 from=$&t0
  meas tran tb when v(k{$ph})=$&vlo fall=1 from=$&t0
  let ok = ok*(tx gt ta)*(tb gt tx)*(ta gt t0)
  let df[p] = tx - sf[p]
  let ef[p] = tb - ta
  let p = p + 1
end
let du = 100*(0.5 + (df - dr)/1e-9)

* ------------------------------------------------------------------------------------- figures
if ok = 0
  echo "a clock crossing was not found: no figures"
  quit 1
end
* skew: the largest distance of a phase's delay from the four's mean, rising and falling edges
let xr = abs(dr - mean(dr))
let xf = abs(df - mean(df))
let m1 = vecmax(xr)
let m2 = vecmax(xf)
let a = 1e12*(m1 + (m2 gt m1)*(m2 - m1))
echo "skew_ps = $&a"
let p = 0
foreach ph 0 90 180 270
  let a = 1e12*dr[p]
  echo "delay_rise_k{$ph}_ps = $&a"
  let a = 1e12*df[p]
  echo "delay_fall_k{$ph}_ps = $&a"
  let a = du[p]
  echo "duty_k{$ph}_pct = $&a"
  let p = p + 1
end
let a = vecmin(du)
echo "duty_min_pct = $&a"
let a = vecmax(du)
echo "duty_max_pct = $&a"
* 20-80 % edges, slowest of the four; about 1 ps above a run at 1 ps steps
let a = 1e12*vecmax(er)
echo "edge_rise_ps = $&a"
let a = 1e12*vecmax(ef)
echo "edge_fall_ps = $&a"
.endc
.end
