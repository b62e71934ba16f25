v {xschem version=3.4.8RC file_version=1.3
* Ocapick term: pad ESD, 2 x 50 ohm rppd termination to a floating centre tap, 3-bit trim.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=padp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=padn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vcmt}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=tc0}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=tc1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=tc2}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {Ocapick term. Each leg: base rppd RB (always on) in parallel with binary trim branches} -400 -520 0 0 0.3 0.3 {}
T {(unit rppd + transmission gate; bit k = 2^k units) from the pad to the centre tap vcmt.} -400 -495 0 0 0.3 0.3 {}
T {R_leg = 1 / (1/R_B + code / (R_U + R_on)). Step about 4 % of 1/R_B, code 0..7 covers about +-14 %.} -400 -470 0 0 0.3 0.3 {}
T {Switches sit at the vcmt end: they see the line CM, not the pad swing; PMOS n-well tied to vcmt (no body effect).} -400 -445 0 0 0.3 0.3 {}
T {leg p: padp to vcmt} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RBp w=20u l=4.14u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l14 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l15 sig_type=std_logic lab=vcmt}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RUp0 w=1u l=3.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l17 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l18 sig_type=std_logic lab=sp0}
T {trim unit: 950 ohm; with its switch 1.33 k = 4.3 %
of 1/R_B a unit (bit k = 2^k units); 1 um wide for
little pad-side cap} 380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -50 0 0 {name=MPp0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 360 -20 0 1 {name=l21 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l22 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l23 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l24 sig_type=std_logic lab=vcmt}
T {unit PMOS 10 um: R_on 380 ohm at CM 0.8 V tt, 30 %
of the branch; n-well on vcmt (no body effect: R_on
/ 1.3); drain shared, on the branch side} 420 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=MNp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 360 70 0 1 {name=l27 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 320 100 0 0 {name=l28 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 360 130 0 1 {name=l29 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 360 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {unit NMOS 2 um: conducts only at CM 0.7 V and below
(Vgs - Vth small at 1.2 V); kept small, its drain
adds pad cap} 420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RUp1 w=1u l=3.4u m=2 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l33 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l34 sig_type=std_logic lab=sp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -50 0 0 {name=MPp1 l=0.13u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 760 -20 0 1 {name=l36 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l37 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l38 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l39 sig_type=std_logic lab=vcmt}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MNp1 l=0.13u w=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 760 70 0 1 {name=l41 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 720 100 0 0 {name=l42 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 760 130 0 1 {name=l43 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 760 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RUp2 w=1u l=3.4u m=4 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l46 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l47 sig_type=std_logic lab=sp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -50 0 0 {name=MPp2 l=0.13u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 1160 -20 0 1 {name=l49 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l50 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=l51 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l52 sig_type=std_logic lab=vcmt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MNp2 l=0.13u w=2u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l54 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l55 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l56 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1600 -200 0 0 {name=DUp model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l60 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 1570 -200 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1600 0 0 0 {name=DDp model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l64 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l65 sig_type=std_logic lab=vss}
T {kit ESD pair (2 kV): 52 fF together at 0.8 V, tt (AC
run)} 1680 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=CPp model=cparasitic C=43.7f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l68 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l69 sig_type=std_logic lab=vss}
T {estimate: 80 um bond pad 31 fF + wire 12.7 fF; sized
so the pad node is 200 fF at the tt best code (3)} 2080 -220 0 0 0.2 0.2 {}
T {with the ESD pair, the legs (off trim drains) and 65
fF of CTLE input (outside this cell: its level-shift divider, estimated)} 2080 -150 0 0 0.2 0.2 {}
T {leg n: padn to vcmt} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RBn w=20u l=4.14u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l74 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 0 530 0 0 {name=l75 sig_type=std_logic lab=vcmt}
T {base, always on: 57 ohm at tt (= the leg at code 0);
20 um wide so the contacts (70 ohm um / w) are 3.5
ohm, l = 4.14 um sets R_B} 80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=RUn0 w=1u l=3.4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l78 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 300 530 0 0 {name=l79 sig_type=std_logic lab=sn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 650 0 0 {name=MPn0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 360 680 0 1 {name=l81 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 320 650 0 0 {name=l82 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 360 620 0 1 {name=l83 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 360 650 0 1 {name=l84 sig_type=std_logic lab=vcmt}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=MNn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 360 770 0 1 {name=l86 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 320 800 0 0 {name=l87 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 360 830 0 1 {name=l88 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 360 800 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=RUn1 w=1u l=3.4u m=2 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 0 {name=l91 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 700 530 0 0 {name=l92 sig_type=std_logic lab=sn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 650 0 0 {name=MPn1 l=0.13u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 760 680 0 1 {name=l94 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 720 650 0 0 {name=l95 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 760 620 0 1 {name=l96 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 760 650 0 1 {name=l97 sig_type=std_logic lab=vcmt}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=MNn1 l=0.13u w=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 760 770 0 1 {name=l99 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 720 800 0 0 {name=l100 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 760 830 0 1 {name=l101 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 760 800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=RUn2 w=1u l=3.4u m=4 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l104 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l105 sig_type=std_logic lab=sn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 650 0 0 {name=MPn2 l=0.13u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 1160 680 0 1 {name=l107 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l108 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 1160 620 0 1 {name=l109 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 1160 650 0 1 {name=l110 sig_type=std_logic lab=vcmt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 800 0 0 {name=MNn2 l=0.13u w=2u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l112 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l113 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l114 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1600 500 0 0 {name=DUn model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l118 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 1570 500 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1600 700 0 0 {name=DDn model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1570 700 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l122 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=CPn model=cparasitic C=43.7f spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l125 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l128 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l129 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {PMOS gate drive tcb = not tc: static, small is
enough} 380 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1450 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l134 sig_type=std_logic lab=tcb0}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l135 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 320 1480 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l139 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l140 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1450 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l144 sig_type=std_logic lab=tcb1}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l145 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 720 1480 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1450 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l149 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l150 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1450 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1120 1420 0 1 {name=l154 sig_type=std_logic lab=tcb2}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l155 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 1120 1480 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1450 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1300 0 0 {name=CCM model=cap_cmim w=18.2u l=18.2u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l159 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l160 sig_type=std_logic lab=vss}
T {centre-tap CM cap, 2.00 pF (4 x 18.2 um square): the
tap floats on it (DC-coupled link, CM is the TX's)} 1680 1280 0 0 0.2 0.2 {}
