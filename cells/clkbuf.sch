v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=ckin}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=ckout}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
T {clkbuf: one clock phase, two inverters (non-inverting)} -300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.55p ad=1.7p ps=12.04u pd=1.36u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {stage 1: fanout 4 into stage 2; 24 fF on the 50 ohm source (1.2 ps); P/N 2.5 for duty} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=0.68u}
C {devices/lab_pin.sym} 20 90 0 0 {name=l9 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=ckin}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.65p ad=6.8p ps=16.12u pd=5.44u}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {stage 2: 20-80 % edges 26 ps at tt, 36 ps at slow into 95 fF (quad pin 45, wire 25, deser4 12, div4 9)} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=2.72p ps=11.4u pd=2.72u}
C {devices/lab_pin.sym} 420 90 0 0 {name=l17 sig_type=std_logic lab=ckout}
C {devices/lab_pin.sym} 380 120 0 0 {name=l18 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 420 150 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l20 sig_type=std_logic lab=vss}
