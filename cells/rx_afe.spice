* ================================================================================================
* rx_afe.spice: front end, pad to deserialised bits and ck250
* ================================================================================================
.subckt rx_afe padp padn ck0 ck90 ck180 ck270 rstb tc0 tc1 tc2 cb0 cb1 cb2
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13
+ tr14 tr15 tr16 tr17 tr18 tr19 tr20 tr21 tr22 tr23 tr24 tr25 tr26 tr27
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck250 vdda vddc vss
* vdda feeds the term, CTLE, bias and samplers, vddc the clock buffers, div4 and deserialisers.
* They are separate pins so that the energy figure can be split.

* pad, ESD and trimmed 100 ohm termination; its centre tap floats on the cell's 2 pF
xterm padp padn vcmt tc0 tc1 tc2 vdda vss term

* two-stage CTLE with its bias; both stages take the boost code cb[2:0]
xctle padp padn vp vn cb0 cb1 cb2 vdda vss ctle
* CTLE output to the quad's input pins, outside the quad: about 150 um of M3 pair (estimate)
xcwvp vp vss cparasitic C=15f
xcwvn vn vss cparasitic C=15f

* clock buffers, one a phase, each driving its sampler and its deserialiser (ck0 also div4)
xcb0 ck0 k0 vddc vss clkbuf
xcb90 ck90 k90 vddc vss clkbuf
xcb180 ck180 k180 vddc vss clkbuf
xcb270 ck270 k270 vddc vss clkbuf
* k0 also drives div4, so k90-k270 each drive a div4 held in reset as a dummy: the same clock input
* and local clock tree as the real one, and it follows any change to div4. A 10 fF capacitor in its
* place left k0 early by 3.9 ps at slow (doc/notes/clkbuf-div4-load-skew.md). bench/clkbuf.sp
* carries this clock network load for load.
xdm90 k90 vss dmck250_90 dmld90 vddc vss div4
xdm180 k180 vss dmck250_180 dmld180 vddc vss div4
xdm270 k270 vss dmck250_270 dmld270 vddc vss div4
* clock wires from each buffer to the quad and its deserialiser (floorplan estimate)
xcwk0 k0 vss cparasitic C=25f
xcwk90 k90 vss cparasitic C=25f
xcwk180 k180 vss cparasitic C=25f
xcwk270 k270 vss cparasitic C=25f

* four StrongARM samplers on the one CTLE output: 0 and 180 the even path, 90 and 270 the odd
xsq vp vn k0 k90 k180 k270 s0 s90 s180 s270 sb0 sb90 sb180 sb270
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13
+ tr14 tr15 tr16 tr17 tr18 tr19 tr20 tr21 tr22 tr23 tr24 tr25 tr26 tr27 vdda vss sampler_quad

* divider and load strobe, ck0 domain
xdiv k0 rstb ck250 ld vddc vss div4

* sampler outputs to the deserialisers' d pins (floorplan estimate); sb* end at the quad
xcws0 s0 vss cparasitic C=10f
xcws90 s90 vss cparasitic C=10f
xcws180 s180 vss cparasitic C=10f
xcws270 s270 vss cparasitic C=10f

* 1:4 deserialisers, d[4i+j] = deserialiser i's qj, q0 the oldest sample of the four
* The strobe hops by 500 ps or more (doc/design_review.rst, row R10): div4's ld (ck0 domain)
* feeds the ck0, ck180 and ck270 deserialisers, and the ck180 one's retimed strobe the ck90 one.
xds0 s0 k0 ld d0 d1 d2 d3 ld0 vddc vss deser4
xds90 s90 k90 ld180 d4 d5 d6 d7 ld90 vddc vss deser4
xds180 s180 k180 ld d8 d9 d10 d11 ld180 vddc vss deser4
xds270 s270 k270 ld d12 d13 d14 d15 ld270 vddc vss deser4
* strobe wires from div4 across the deserialiser row (about 100 um of M2 each)
xcwld ld vss cparasitic C=12f
xcwld180 ld180 vss cparasitic C=8f
.ends rx_afe
