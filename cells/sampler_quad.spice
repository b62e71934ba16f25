* sampler_quad: four samplers on one input pair, clocks at 0/90/180/270 deg (1 GHz).
* Even path = samplers 0 and 2 (ck0, ck180), odd path = samplers 1 and 3 (ck90, ck270).
* Sampler i takes trim bits tr[7i .. 7i+6] (tr[7i+6] the sign) and clock i. Trim code (sign,
* magnitude tr[7i+5..7i]): tr[7i+6] = 0 raises sampler i's threshold by about magnitude x 2.9 mV,
* 1 lowers it; code 0 is the untrimmed comparator; range about +-170 mV (bench/sampler_fn.sp).
* Wire loads are estimates (cparasitic) until the quad is drawn: the shared input pair runs past
* four samplers (~60 um of M2 each side, ~10 fF); each clock net ~20 um inside the quad (~3 fF).
.subckt sampler_quad inp inn ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13
+ tr14 tr15 tr16 tr17 tr18 tr19 tr20 tr21 tr22 tr23 tr24 tr25 tr26 tr27 vdd vss
XS0 inp inn ck0   q0 qb0 tr0  tr1  tr2  tr3  tr4  tr5  tr6  vdd vss sampler
XS1 inp inn ck90  q1 qb1 tr7  tr8  tr9  tr10 tr11 tr12 tr13 vdd vss sampler
XS2 inp inn ck180 q2 qb2 tr14 tr15 tr16 tr17 tr18 tr19 tr20 vdd vss sampler
XS3 inp inn ck270 q3 qb3 tr21 tr22 tr23 tr24 tr25 tr26 tr27 vdd vss sampler
XWP inp vss cparasitic c=10f
XWN inn vss cparasitic c=10f
XW0 ck0 vss cparasitic c=3f
XW1 ck90 vss cparasitic c=3f
XW2 ck180 vss cparasitic c=3f
XW3 ck270 vss cparasitic c=3f
.ends sampler_quad
