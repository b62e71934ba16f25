v {xschem version=3.4.5 file_version=1.2
* ================================================================================================
* ctle_stage.sch: one CTLE stage, degenerated pair with switched C_S boost
* ================================================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=cb0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=cb1}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=cb2}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
T {ctle_stage: source-degenerated NMOS pair, switched C_S boost, input level shift} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1p w=0.5u l=26.98u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=gp}
T {level shift, 14 k: gate CM = vin + 0.35 (vdd - vin); stage 1 also has ctle_lift ahead of it} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2p w=0.5u l=50.33u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {26 k to vdd: 10 uA a leg} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1p w=11.14u l=11.14u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=gp}
T {186 fF: C1/(C1 + C2 + Cgate) = R2/(R1 + R2) = 0.65, flat shift} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2p w=4.47u l=4.47u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {30 fF: with the gate about 70 fF} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mp l=0.13u w=4u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {input 12 x W 4: idle tail Vds 0.16 V (stage 1), 0.17 V (stage 2) at a 0.7 V pad, slow_cold; drain cap sets the 2.3-2.9 GHz pole} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MTp l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 170 0 0 {name=l23 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {tail I/2 = 12 x bias unit = 0.9 mA; L 0.5 um for output resistance} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RLp w=1u l=10u b=0 m=6 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 230 0 0 {name=l28 sig_type=std_logic lab=outp}
T {R_L 444 ohm = 6 units in parallel (R_B = 2 in series = 12 R_L): drop = vdd/3 at every corner} 620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CWgp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l29 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 900 230 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=CWsp model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l31 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=CWoutp model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire in the cell} 1320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1n w=0.5u l=26.98u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l35 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 630 0 0 {name=l36 sig_type=std_logic lab=gn}
T {level shift, 14 k: gate CM = vin + 0.35 (vdd - vin); stage 1 also has ctle_lift ahead of it} 20 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R2n w=0.5u l=50.33u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l37 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 300 630 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {26 k to vdd: 10 uA a leg} 320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C1n w=11.14u l=11.14u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 630 0 0 {name=l40 sig_type=std_logic lab=gn}
T {186 fF: C1/(C1 + C2 + Cgate) = R2/(R1 + R2) = 0.65, flat shift} 620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2n w=4.47u l=4.47u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l41 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 900 630 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {30 fF: with the gate about 70 fF} 920 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mn l=0.13u w=4u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l45 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l46 sig_type=std_logic lab=vss}
T {input 12 x W 4: idle tail Vds 0.16 V (stage 1), 0.17 V (stage 2) at a 0.7 V pad, slow_cold; drain cap sets the 2.3-2.9 GHz pole} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MTn l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 320 770 0 0 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 280 800 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 830 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l50 sig_type=std_logic lab=vss}
T {tail I/2 = 12 x bias unit = 0.9 mA; L 0.5 um for output resistance} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RLn w=1u l=10u b=0 m=6 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 830 0 0 {name=l52 sig_type=std_logic lab=outn}
T {R_L 444 ohm = 6 units in parallel (R_B = 2 in series = 12 R_L): drop = vdd/3 at every corner} 620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CWgn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l53 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 900 830 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire} 920 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 800 0 0 {name=CWsn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l55 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire} 1120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=CWoutn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire in the cell} 1320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RS w=1u l=2.83u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l59 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l60 sig_type=std_logic lab=sn}
T {R_S 800 ohm: DC gain about -5.4 dB a stage with the shift; sets the boost ceiling} 20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CS0 w=6.32u l=6.32u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l61 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l62 sig_type=std_logic lab=sn}
T {fixed 60 fF: code 0 about flat to 1 GHz against the output pole} 320 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CA0 w=6.58u l=6.58u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l63 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l64 sig_type=std_logic lab=xa0}
T {bit 0: 65 fF a branch, two branches = 130 fF across the sources} 20 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MSA0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l65 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l66 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l67 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {switch: R_on well below 1/(2 pi 2 GHz C)} 340 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CB0 w=6.58u l=6.58u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l69 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l70 sig_type=std_logic lab=xb0}
T {mirror branch} 620 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MSB0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l71 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l72 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l73 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l74 sig_type=std_logic lab=vss}
T {switch} 940 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CWxa0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l75 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire} 1220 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1300 0 0 {name=CWxb0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l77 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire} 1420 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CA1 w=9.31u l=9.31u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l79 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l80 sig_type=std_logic lab=xa1}
T {bit 1: 130 fF a branch, two branches = 260 fF across the sources} 20 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=MSA1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l81 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l82 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l83 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {switch: R_on well below 1/(2 pi 2 GHz C)} 340 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=CB1 w=9.31u l=9.31u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l85 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l86 sig_type=std_logic lab=xb1}
T {mirror branch} 620 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=MSB1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l87 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l88 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l89 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l90 sig_type=std_logic lab=vss}
T {switch} 940 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=CWxa1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l91 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire} 1220 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1700 0 0 {name=CWxb1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l93 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire} 1420 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CA2 w=13.17u l=13.17u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l95 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l96 sig_type=std_logic lab=xa2}
T {bit 2: 260 fF a branch, two branches = 520 fF across the sources} 20 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MSA2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l97 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l98 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l99 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {switch: R_on well below 1/(2 pi 2 GHz C)} 340 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=CB2 w=13.17u l=13.17u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l101 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l102 sig_type=std_logic lab=xb2}
T {mirror branch} 620 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MSB2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l103 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l104 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l105 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l106 sig_type=std_logic lab=vss}
T {switch} 940 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CWxa2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l107 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire} 1220 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2100 0 0 {name=CWxb2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2070 0 0 {name=l109 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 1400 2130 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire} 1420 2090 0 0 0.2 0.2 {}
