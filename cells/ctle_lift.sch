v {xschem version=3.4.5 file_version=1.2
* ================================================================================================
* ctle_lift.sch: stage-1 input pre-lift, compensated series divider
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
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {ctle_lift: R_A || C_A in series with stage 1's own divider (40 k || 67 fF to vdd)} -400 -520 0 0 0.2 0.2 {}
T {out = in + 0.22 (vdd - in): with the stage's 0.35, stage 1's gates sit at in + 0.49 (vdd - in)} -400 -490 0 0 0.2 0.2 {}
T {leg p} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RAp w=0.5u l=21.70u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {11.3 k: 0.22 of the 51.3 k to vdd; idle tail Vds 0.16 V at slow_cold} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CAp w=14.74u l=14.74u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=outp}
T {326 fF: C_A / (C_A + C_B + 3 fF + 77 fF) = 0.78, the R ratio, with the stage input at code 3 and 1 GHz} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CBp w=2.94u l=2.94u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {13 fF: pad load back to 65 fF, as the term cell assumes} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wire} 920 -10 0 0 0.2 0.2 {}
T {leg n} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RAn w=0.5u l=21.70u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=outn}
T {11.3 k: as leg p} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CAn w=14.74u l=14.74u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 330 0 0 {name=l12 sig_type=std_logic lab=outn}
T {326 fF} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CBn w=2.94u l=2.94u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {13 fF} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CWn model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 330 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wire} 920 290 0 0 0.2 0.2 {}
