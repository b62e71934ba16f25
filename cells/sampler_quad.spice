* ================================================================================================
* sampler_quad.spice: four samplers on one input pair, quadrature clocks
* ================================================================================================
.subckt sampler_quad inp inn ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13
+ tr14 tr15 tr16 tr17 tr18 tr19 tr20 tr21 tr22 tr23 tr24 tr25 tr26 tr27 vdd vss

* samplers, 0 and 2 the even path, 1 and 3 the odd
* Sampler i takes tr[7i+5..7i] as its trim magnitude and tr[7i+6] as the sign, which raises the
* threshold at 0 and lowers it at 1. Code 0 is the untrimmed comparator.
XS0 inp inn ck0   q0 qb0 tr0  tr1  tr2  tr3  tr4  tr5  tr6  vdd vss sampler
XS1 inp inn ck90  q1 qb1 tr7  tr8  tr9  tr10 tr11 tr12 tr13 vdd vss sampler
XS2 inp inn ck180 q2 qb2 tr14 tr15 tr16 tr17 tr18 tr19 tr20 vdd vss sampler
XS3 inp inn ck270 q3 qb3 tr21 tr22 tr23 tr24 tr25 tr26 tr27 vdd vss sampler
.ends sampler_quad
