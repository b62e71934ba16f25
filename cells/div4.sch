v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {div4: ck0 (1 GHz) to ck250 (250 MHz, 50 %) and the load strobe ld (high one ck period in four). Johnson counter a, b on ck rising, reset released synchronously (two-flop synchroniser); ck250 = a, ld = a and b (the state 11; a Gray sequence, so ld has no glitch)} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -180 -200 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} -60 -200 0 0 {name=p3 lab=ck250}
C {devices/opin.sym} 60 -200 0 0 {name=p4 lab=ld}
C {devices/iopin.sym} 180 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 300 -200 0 0 {name=p6 lab=vss}
T {local clock: c follows ck by two inverters, cb by one (ck pin load as before: one 1.5/3 um inverter)} -40 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mckbn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 90 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l3 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1.5 um: 4 flop TGs + cki + wire, ~11 fF; ck pin ~6 fF} -40 105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 60 0 0 {name=Mckbp l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 350 90 0 1 {name=l5 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 350 30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 310 60 0 0 {name=l7 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 350 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 290 105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 60 0 0 {name=Mckin l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 680 30 0 1 {name=l9 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 680 90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 60 0 0 {name=l11 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 680 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 um: 4 flop TGs + wire, ~8 fF} 620 105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 60 0 0 {name=Mckip l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1010 90 0 1 {name=l13 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1010 30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 60 0 0 {name=l15 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1010 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 950 105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 60 0 0 {name=Cwc model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l18 sig_type=std_logic lab=vss}
T {wire estimate, clock spine over 4 flops} 1280 105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1650 60 0 0 {name=Cwcb model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1650 30 0 1 {name=l19 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1650 90 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate, clock spine over 4 flops} 1610 105 0 0 0.15 0.15 {}
T {reset synchroniser S1: rstb -> r1; its master regenerates (weak feedback), so a release that lands on the ck edge resolves within the half period} -40 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MS1tmn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=S1_m1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l23 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {master TG 0.3 um: light load on D} -40 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 320 0 0 {name=MS1tmp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 350 350 0 1 {name=l25 sig_type=std_logic lab=S1_m1}
C {devices/lab_pin.sym} 350 290 0 1 {name=l26 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 310 320 0 0 {name=l27 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 350 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 290 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 320 0 0 {name=MS1imn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 680 290 0 1 {name=l29 sig_type=std_logic lab=S1_m2}
C {devices/lab_pin.sym} 680 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 320 0 0 {name=l31 sig_type=std_logic lab=S1_m1}
C {devices/lab_pin.sym} 680 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {master inv 0.5 um: drives slave TG and s1} 620 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 320 0 0 {name=MS1imp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1010 350 0 1 {name=l33 sig_type=std_logic lab=S1_m2}
C {devices/lab_pin.sym} 1010 290 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 320 0 0 {name=l35 sig_type=std_logic lab=S1_m1}
C {devices/lab_pin.sym} 1010 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 950 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MS1kfn l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l37 sig_type=std_logic lab=S1_m1}
C {devices/lab_pin.sym} 1340 350 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l39 sig_type=std_logic lab=S1_m2}
C {devices/lab_pin.sym} 1340 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak feedback (L 0.26): master regenerates, TG overrides it} 1280 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 320 0 0 {name=MS1kfp l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1670 350 0 1 {name=l41 sig_type=std_logic lab=S1_m1}
C {devices/lab_pin.sym} 1670 290 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1630 320 0 0 {name=l43 sig_type=std_logic lab=S1_m2}
C {devices/lab_pin.sym} 1670 320 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak feedback: minimum} 1610 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 320 0 0 {name=MS1tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l45 sig_type=std_logic lab=S1_s1}
C {devices/lab_pin.sym} 2000 350 0 1 {name=l46 sig_type=std_logic lab=S1_m2}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l47 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l48 sig_type=std_logic lab=vss}
T {slave TG 0.5 um: charges s1 + out inv} 1940 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 320 0 0 {name=MS1tsp l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {devices/lab_pin.sym} 2330 350 0 1 {name=l49 sig_type=std_logic lab=S1_s1}
C {devices/lab_pin.sym} 2330 290 0 1 {name=l50 sig_type=std_logic lab=S1_m2}
C {devices/lab_pin.sym} 2290 320 0 0 {name=l51 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2330 320 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 2270 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MS1iqn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 490 0 1 {name=l53 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l55 sig_type=std_logic lab=S1_s1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {out inv minimum: one TG} -40 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 520 0 0 {name=MS1iqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 350 550 0 1 {name=l57 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 350 490 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 310 520 0 0 {name=l59 sig_type=std_logic lab=S1_s1}
C {devices/lab_pin.sym} 350 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 290 565 0 0 0.15 0.15 {}
T {reset synchroniser S2: r1 -> rsb = S2_s1 (the slave node, not rs); rewritten every cycle} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS2tmn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=S2_m1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l63 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=vss}
T {master TG 0.3 um: light load on D} -40 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 780 0 0 {name=MS2tmp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 350 810 0 1 {name=l65 sig_type=std_logic lab=S2_m1}
C {devices/lab_pin.sym} 350 750 0 1 {name=l66 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 310 780 0 0 {name=l67 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 350 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 290 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 780 0 0 {name=MS2imn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 680 750 0 1 {name=l69 sig_type=std_logic lab=S2_m2}
C {devices/lab_pin.sym} 680 810 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 780 0 0 {name=l71 sig_type=std_logic lab=S2_m1}
C {devices/lab_pin.sym} 680 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {master inv 0.5 um: drives slave TG and s1} 620 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 780 0 0 {name=MS2imp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1010 810 0 1 {name=l73 sig_type=std_logic lab=S2_m2}
C {devices/lab_pin.sym} 1010 750 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 780 0 0 {name=l75 sig_type=std_logic lab=S2_m1}
C {devices/lab_pin.sym} 1010 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 950 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 780 0 0 {name=MS2tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l77 sig_type=std_logic lab=S2_s1}
C {devices/lab_pin.sym} 1340 810 0 1 {name=l78 sig_type=std_logic lab=S2_m2}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l79 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1340 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {slave TG 0.5 um: charges s1 + out inv} 1280 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 780 0 0 {name=MS2tsp l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {devices/lab_pin.sym} 1670 810 0 1 {name=l81 sig_type=std_logic lab=S2_s1}
C {devices/lab_pin.sym} 1670 750 0 1 {name=l82 sig_type=std_logic lab=S2_m2}
C {devices/lab_pin.sym} 1630 780 0 0 {name=l83 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1670 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 1610 825 0 0 0.15 0.15 {}
T {Johnson counter: a <= rs and not b = nor(rsb, b); b <= a (states 00 10 11 01)} -40 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mgapa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l85 sig_type=std_logic lab=ga_x}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l87 sig_type=std_logic lab=S2_s1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {2 p in series: 1.2 um} -40 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 1040 0 0 {name=Mgapb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 350 1070 0 1 {name=l89 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 350 1010 0 1 {name=l90 sig_type=std_logic lab=ga_x}
C {devices/lab_pin.sym} 310 1040 0 0 {name=l91 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 350 1040 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {second of the series pair} 290 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1040 0 0 {name=Mgana l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 680 1010 0 1 {name=l93 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l95 sig_type=std_logic lab=S2_s1}
C {devices/lab_pin.sym} 680 1040 0 1 {name=l96 sig_type=std_logic lab=vss}
T {NOR2 n 0.3 um: one TG load} 620 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 1040 0 0 {name=Mganb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1010 1010 0 1 {name=l97 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1010 1070 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 1040 0 0 {name=l99 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1010 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {n as its pair} 950 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1040 0 0 {name=MAtmn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1340 1010 0 1 {name=l101 sig_type=std_logic lab=A_m1}
C {devices/lab_pin.sym} 1340 1070 0 1 {name=l102 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1300 1040 0 0 {name=l103 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1340 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
T {master TG 0.3 um: light load on D} 1280 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1040 0 0 {name=MAtmp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 1670 1070 0 1 {name=l105 sig_type=std_logic lab=A_m1}
C {devices/lab_pin.sym} 1670 1010 0 1 {name=l106 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1630 1040 0 0 {name=l107 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1670 1040 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 1610 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1040 0 0 {name=MAimn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 2000 1010 0 1 {name=l109 sig_type=std_logic lab=A_m2}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 1040 0 0 {name=l111 sig_type=std_logic lab=A_m1}
C {devices/lab_pin.sym} 2000 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {master inv 1.2 um: drives the 1.6 um slave TG} 1940 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 1040 0 0 {name=MAimp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 2330 1070 0 1 {name=l113 sig_type=std_logic lab=A_m2}
C {devices/lab_pin.sym} 2330 1010 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2290 1040 0 0 {name=l115 sig_type=std_logic lab=A_m1}
C {devices/lab_pin.sym} 2330 1040 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 2270 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=MAtsn l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l117 sig_type=std_logic lab=A_s1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l118 sig_type=std_logic lab=A_m2}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l119 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l120 sig_type=std_logic lab=vss}
T {slave TG 1.6 um: s1 drives ck250's inverter and the ld NOR, within ld's 500 ps hop at slow (doc/notes/div4-ld-slack.md)} -40 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 1240 0 0 {name=MAtsp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 350 1270 0 1 {name=l121 sig_type=std_logic lab=A_s1}
C {devices/lab_pin.sym} 350 1210 0 1 {name=l122 sig_type=std_logic lab=A_m2}
C {devices/lab_pin.sym} 310 1240 0 0 {name=l123 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 350 1240 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 290 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1240 0 0 {name=MAiqn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 680 1210 0 1 {name=l125 sig_type=std_logic lab=ck250}
C {devices/lab_pin.sym} 680 1270 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l127 sig_type=std_logic lab=A_s1}
C {devices/lab_pin.sym} 680 1240 0 1 {name=l128 sig_type=std_logic lab=vss}
T {out inv 1 um: ck250 root 10 fF + wire 10 fF + B} 620 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 1240 0 0 {name=MAiqp l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1010 1270 0 1 {name=l129 sig_type=std_logic lab=ck250}
C {devices/lab_pin.sym} 1010 1210 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 1240 0 0 {name=l131 sig_type=std_logic lab=A_s1}
C {devices/lab_pin.sym} 1010 1240 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 950 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 1240 0 0 {name=Cwk model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1320 1210 0 1 {name=l133 sig_type=std_logic lab=ck250}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire estimate to the logic's clock root} 1280 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1240 0 0 {name=MBtmn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1670 1210 0 1 {name=l135 sig_type=std_logic lab=B_m1}
C {devices/lab_pin.sym} 1670 1270 0 1 {name=l136 sig_type=std_logic lab=ck250}
C {devices/lab_pin.sym} 1630 1240 0 0 {name=l137 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1670 1240 0 1 {name=l138 sig_type=std_logic lab=vss}
T {master TG 0.3 um: light load on D} 1610 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1240 0 0 {name=MBtmp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l139 sig_type=std_logic lab=B_m1}
C {devices/lab_pin.sym} 2000 1210 0 1 {name=l140 sig_type=std_logic lab=ck250}
C {devices/lab_pin.sym} 1960 1240 0 0 {name=l141 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 2000 1240 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 1940 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 1240 0 0 {name=MBimn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 2330 1210 0 1 {name=l143 sig_type=std_logic lab=B_m2}
C {devices/lab_pin.sym} 2330 1270 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2290 1240 0 0 {name=l145 sig_type=std_logic lab=B_m1}
C {devices/lab_pin.sym} 2330 1240 0 1 {name=l146 sig_type=std_logic lab=vss}
T {master inv 1.2 um: drives the 1.6 um slave TG} 2270 1285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MBimp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l147 sig_type=std_logic lab=B_m2}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l149 sig_type=std_logic lab=B_m1}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} -40 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 1440 0 0 {name=MBtsn l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 350 1410 0 1 {name=l151 sig_type=std_logic lab=B_s1}
C {devices/lab_pin.sym} 350 1470 0 1 {name=l152 sig_type=std_logic lab=B_m2}
C {devices/lab_pin.sym} 310 1440 0 0 {name=l153 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 350 1440 0 1 {name=l154 sig_type=std_logic lab=vss}
T {slave TG 1.6 um: s1 drives the ld NOR, as A} 290 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1440 0 0 {name=MBtsp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 680 1470 0 1 {name=l155 sig_type=std_logic lab=B_s1}
C {devices/lab_pin.sym} 680 1410 0 1 {name=l156 sig_type=std_logic lab=B_m2}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l157 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 680 1440 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {p = 1.5 x n: passes the high level} 620 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 1440 0 0 {name=MBiqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1010 1410 0 1 {name=l159 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1010 1470 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 1440 0 0 {name=l161 sig_type=std_logic lab=B_s1}
C {devices/lab_pin.sym} 1010 1440 0 1 {name=l162 sig_type=std_logic lab=vss}
T {out inv 0.3 um: the NOR and its wire} 950 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1440 0 0 {name=MBiqp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1340 1470 0 1 {name=l163 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1340 1410 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1440 0 0 {name=l165 sig_type=std_logic lab=B_s1}
C {devices/lab_pin.sym} 1340 1440 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {p = 2 x n: pmos mobility} 1280 1485 0 0 0.15 0.15 {}
T {load strobe: ld = a and b = nor(A_s1, B_s1), high in state 11, one ck period in four} -40 1630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=Mglpa l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l167 sig_type=std_logic lab=gl_x}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l169 sig_type=std_logic lab=A_s1}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {2 p in series: 4.8 um, ld's rise within the 500 ps hop at slow} -40 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 1700 0 0 {name=Mglpb l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.632p ad=1.632p ps=10.28u pd=10.28u}
C {devices/lab_pin.sym} 350 1730 0 1 {name=l171 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 350 1670 0 1 {name=l172 sig_type=std_logic lab=gl_x}
C {devices/lab_pin.sym} 310 1700 0 0 {name=l173 sig_type=std_logic lab=B_s1}
C {devices/lab_pin.sym} 350 1700 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {second of the series pair} 290 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1700 0 0 {name=Mglna l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 680 1670 0 1 {name=l175 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 680 1730 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1700 0 0 {name=l177 sig_type=std_logic lab=A_s1}
C {devices/lab_pin.sym} 680 1700 0 1 {name=l178 sig_type=std_logic lab=vss}
T {NOR2 n 2.0 um: 3 deser ld pins + 22 fF wire, ld's fall within the hop} 620 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 1700 0 0 {name=Mglnb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1010 1670 0 1 {name=l179 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 1010 1730 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 1700 0 0 {name=l181 sig_type=std_logic lab=B_s1}
C {devices/lab_pin.sym} 1010 1700 0 1 {name=l182 sig_type=std_logic lab=vss}
T {n as its pair} 950 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 1700 0 0 {name=Cwld model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l183 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l184 sig_type=std_logic lab=vss}
T {wire estimate to the three deser4 ld pins} 1280 1745 0 0 0.15 0.15 {}
